import math
import re

import numpy as np

from meas.edges import MeasureError

BANDS = 64
THERM = 15
BITS = 7


def band_curve(measured, bands=BANDS):
    """Frequency of every band from the bands measured ({band: Hz}): a cubic in band fitted to 1/f,
    with its residuals at the measured bands interpolated between them, so each measured band keeps its
    own value. Fewer than four bands, a frequency that is not positive and finite, or one that does not
    rise with the band raise MeasureError."""
    if len(measured) < 4:
        raise MeasureError(f"{len(measured)} bands measured, the band curve needs four or more")
    order = sorted(measured)
    if order[0] < 0 or order[-1] >= bands:
        raise MeasureError(f"band {order[0] if order[0] < 0 else order[-1]} is outside 0 to {bands - 1}")
    freqs = [measured[b] for b in order]
    if not all(math.isfinite(f) and f > 0 for f in freqs):
        raise MeasureError("a band frequency is not a positive finite number")
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise MeasureError("the measured band frequencies do not rise with the band")
    x = np.array(order, dtype=float)
    y = 1 / np.array(freqs)
    poly = np.polyfit(x, y, 3)
    every = np.arange(bands, dtype=float)
    inverse = np.polyval(poly, every) + np.interp(every, x, y - np.polyval(poly, x))
    curve = 1 / inverse
    if np.any(np.diff(curve) <= 0):
        raise MeasureError("the fitted band curve does not rise with the band")
    return [float(f) for f in curve]


def band_for(low, high, target):
    """The band whose fine range (low[b] to high[b]) holds target with the most room on both sides."""
    if len(low) != len(high) or not low:
        raise MeasureError("band tables of unequal or zero length")
    best, room = None, None
    for band, (f0, f1) in enumerate(zip(low, high)):
        margin = min(target - f0, f1 - target)
        if margin >= 0 and (room is None or margin > room):
            best, room = band, margin
    if best is None:
        raise MeasureError(f"no band's fine range holds {target / 1e9:.4f} GHz")
    return best


UNITS = 127
DEGREE = 2


def binary_curve(units, df):
    """The binary node's frequency against units in: a polynomial of DEGREE in the units fitted to the
    measured counts, less its value at 0 units, at every count 0 to UNITS. Fewer counts than the
    polynomial needs, a count outside 0 to UNITS or a value that is not finite raise MeasureError."""
    if len(units) != len(df) or len(set(units)) <= DEGREE:
        raise MeasureError(f"the binary node needs {DEGREE + 1} or more distinct counts")
    if any(not 0 <= u <= UNITS or int(u) != u for u in units):
        raise MeasureError(f"a binary count is outside 0 to {UNITS}")
    if not all(math.isfinite(v) for v in df):
        raise MeasureError("a binary node reading is not finite")
    poly = np.polyfit(np.array(units, dtype=float), np.array(df, dtype=float), DEGREE)
    curve = np.polyval(poly, np.arange(UNITS + 1, dtype=float))
    return [float(v) for v in curve - curve[0]]


def fine_curve(table):
    """Frequency at every fine code of a band's fine table: f0, the thermometer weights summed over
    the lines in, and the binary node's curve scaled by (f / f_measured)^2, f being the frequency at
    the code's lines with no binary unit in and f_measured the same at the table's lines_in."""
    therm, binary = table["therm_hz"], table["binary"]
    if len(therm) != THERM:
        raise MeasureError(f"the fine table needs {THERM} thermometer weights")
    curve = binary_curve(binary["units"], binary["df_hz"])
    lines_in = binary["lines_in"]
    if not 0 <= lines_in <= THERM:
        raise MeasureError(f"lines_in {lines_in} is outside 0 to {THERM}")
    base = [table["f0_hz"] + sum(therm[:lines]) for lines in range(THERM + 1)]
    return [base[code >> 7] + curve[code & UNITS] * (base[code >> 7] / base[lines_in]) ** 2
            for code in range(2048)]


def carry_table(f_in, lines_in, units, df, carries):
    """A band's fine table from the binary node read at lines_in lines (units, df: as binary_curve; f_in
    its frequency at 0 units) and carries read directly ({k: Hz}, the step from 128 k - 1 to 128 k, at
    two or more lines k of 1 to THERM). Every line is the same cell, so the carry is taken as a
    quadratic in k (a line through two), and line k's weight as its carry plus the binary span in the
    lines below it, scaled by (f / f_in)^2 as fine_curve does. Lines below lines_in come down from f_in,
    the others go up from it. Returns the table that fine_curve reads."""
    if len(carries) < 2 or any(k != int(k) or not 1 <= k <= THERM for k in carries):
        raise MeasureError(f"the carries need two or more lines of 1 to {THERM}")
    if not all(math.isfinite(v) for v in list(carries.values()) + [f_in]) or not f_in > 0:
        raise MeasureError("a carry or the binary node's frequency is not finite")
    if not 0 <= lines_in <= THERM:
        raise MeasureError(f"lines_in {lines_in} is outside 0 to {THERM}")
    lines = sorted(carries)
    poly = np.polyfit(np.array(lines, dtype=float), np.array([carries[k] for k in lines]), min(2, len(lines) - 1))
    carry = {k: float(np.polyval(poly, k)) for k in range(1, THERM + 1)}
    span = binary_curve(units, df)[UNITS]
    base = {lines_in: f_in}
    for k in range(lines_in + 1, THERM + 1):
        base[k] = base[k - 1] + carry[k] + span * (base[k - 1] / f_in) ** 2
    for k in range(lines_in, 0, -1):
        # base[k - 1] + span (base[k - 1] / f_in)^2 = base[k] - carry[k]
        guess = base[k] - carry[k] - span
        for _ in range(50):
            new = base[k] - carry[k] - span * (guess / f_in) ** 2
            if abs(new - guess) < 1e-6:
                break
            guess = new
        else:
            raise MeasureError("a line below the binary node's did not solve")
        base[k - 1] = guess
    return {"f0_hz": float(base[0]), "therm_hz": [float(base[k] - base[k - 1]) for k in range(1, THERM + 1)],
            "binary": {"lines_in": lines_in, "units": list(units), "df_hz": [float(v) for v in df]}}


def _ramp(x, tau):
    """Phase (in units of the frequency step times seconds) gained by a first-order step at x >= 0."""
    x = np.maximum(x, 0.0)
    return x - tau * (1 - np.exp(-x / tau))


def step_settling(crossings, change, start, end, delays=None, taus=None):
    """The ring's settling after one code change at `change`, as a delay and then a first-order
    approach with tau, fitted to the phase over [start, end] with a free phase jump at the change.
    Returns (delay, tau, step_hz, rms). A best pair on the grid's edge raises MeasureError."""
    delays = np.arange(0, 401e-12, 10e-12) if delays is None else np.asarray(delays)
    taus = np.geomspace(1e-12, 4e-9, 73) if taus is None else np.asarray(taus)
    times = np.array([t for t in crossings if start <= t <= end])
    if not start < change < end:
        raise MeasureError("the code change must lie inside the span fitted")
    if np.count_nonzero(times < change) < 5 or np.count_nonzero(times >= change) < 8:
        raise MeasureError("too few ring crossings around the code change")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("ring crossings are not in increasing order")
    phase = np.arange(len(times), dtype=float)
    local = (times - start) * 1e9
    jump = np.where(times >= change, 1.0, 0.0)
    best = None
    for delay in delays:
        for tau in taus:
            matrix = np.column_stack([np.ones_like(local), local, jump, _ramp(times - change - delay, tau) * 1e9])
            solution, *_ = np.linalg.lstsq(matrix, phase, rcond=None)
            cost = float(np.sum((matrix @ solution - phase) ** 2))
            if best is None or cost < best[0]:
                best = (cost, delay, tau, solution)
    cost, delay, tau, solution = best
    if (delay == delays[-1] and len(delays) > 1) or (len(taus) > 1 and tau in (taus[0], taus[-1])):
        raise MeasureError(f"the settling fit ended on its grid's edge (delay {delay * 1e12:.0f} ps, "
                           f"tau {tau * 1e12:.0f} ps)")
    return float(delay), float(tau), float(solution[3] * 1e9), math.sqrt(cost / len(times))


def rising_crossings(times, values, hysteresis=0.05):
    """Times at which a differential waveform rises through zero, each placed by the cubic through the
    two points on either side of it (the inverse cubic of the tuning decks). A crossing counts once
    the waveform has been below -hysteresis since the last one. Unequal or short lists raise
    MeasureError."""
    if len(times) != len(values) or len(times) < 4:
        raise MeasureError("a waveform needs equal time and value lists of four points or more")
    t = np.asarray(times, dtype=float)
    v = np.asarray(values, dtype=float)
    out = []
    armed = v[0] < -hysteresis
    for i in range(1, len(v) - 2):
        if not armed:
            armed = v[i] < -hysteresis
            continue
        if v[i] < 0 <= v[i + 1] and i >= 1:
            xs = t[i - 1:i + 3]
            ys = v[i - 1:i + 3]
            if len(set(ys.tolist())) < 4:
                root = t[i] + (0 - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
            else:
                # Lagrange form of t as a cubic in v, taken at v = 0
                root = 0.0
                for j in range(4):
                    weight = 1.0
                    for m in range(4):
                        if m != j:
                            weight *= (0 - ys[m]) / (ys[j] - ys[m])
                    root += weight * xs[j]
                if not t[i] <= root <= t[i + 1]:
                    root = t[i] + (0 - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
            out.append(float(root))
            armed = False
    return out


def largest_step(table):
    """The largest 1-LSB step (Hz) of a band's fine table over codes 0 to 2047."""
    freqs = fine_curve(table)
    return max(b - a for a, b in zip(freqs, freqs[1:]))


def code_delays(ins, outs, first, period, count):
    """Delay of each of `count` codes: code j's input edge is the one within a quarter period of
    first + j x period, its output edge the first after it and within half a period. A missing edge
    raises MeasureError."""
    delays = []
    for j in range(count):
        target = first + j * period
        near = [t for t in ins if abs(t - target) < period / 4]
        if len(near) != 1:
            raise MeasureError(f"code {j}: {len(near)} input edges near {target:.6g} s, expected 1")
        after = [t for t in outs if near[0] < t < near[0] + period / 2]
        if not after:
            raise MeasureError(f"code {j}: no output edge within half a period of its input edge")
        delays.append(after[0] - near[0])
    return delays


def dtc_inl(delays, d_off, f_low):
    """Gain-offset fit of the DTC table over the codes the loop uses, d_off - 1 to d_off + T(f_low) /
    LSB + 1 (the LSB from the fit itself, repeated until the range stops moving). Returns (largest
    |error|, LSB, first code, last code)."""
    if len(delays) != 256 or not all(math.isfinite(d) for d in delays):
        raise MeasureError("the DTC table needs 256 finite delays")
    lsb = (delays[255] - delays[0]) / 255
    if not lsb > 0:
        raise MeasureError("the DTC's delay does not rise with the code")
    first = max(0, d_off - 1)
    last = None
    for _ in range(20):
        new = min(255, d_off + math.ceil(1 / f_low / lsb) + 1)
        if new == last:
            break
        last = new
        codes = np.arange(first, last + 1)
        lsb, offset = np.polyfit(codes, np.array(delays[first:last + 1]), 1)
        if not lsb > 0:
            raise MeasureError("the DTC's delay does not rise with the code over the codes used")
    error = np.array(delays[first:last + 1]) - (offset + lsb * codes)
    return float(np.max(np.abs(error))), float(lsb), first, last


def divider_edges(ring, rises, falls, period, modulus):
    """div_out against the ring edges that clock it: the delay of each rising edge after the latest
    ring edge before it (the residue, under one ring period) and the high time. Periods other than
    modulus ring periods, or residues that spread, raise MeasureError."""
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} div_out rising edges, at least 2 are needed")
    for a, b in zip(rises, rises[1:]):
        if abs((b - a) / period - modulus) > 0.1:
            raise MeasureError(f"a divider period of {(b - a) / period:.2f} ring periods, expected {modulus}")
    residues = []
    for t in rises:
        before = [r for r in ring if r < t]
        if not before or t - before[-1] > 1.5 * period:
            raise MeasureError("a div_out edge has no ring edge within a period before it")
        residues.append(t - before[-1])
    if max(residues) - min(residues) > 0.1 * period:
        raise MeasureError("the divider's delay after the ring edge moves from edge to edge")
    highs = []
    for t in rises:
        after = [f for f in falls if f > t]
        if after and after[0] - t < modulus * period:
            highs.append(after[0] - t)
    if not highs:
        raise MeasureError("no falling edge of div_out follows a rising one within a period")
    return {"residue": sum(residues) / len(residues), "high": sum(highs) / len(highs)}


def whole_delay(residue_a, period_a, residue_b, period_b, most=6):
    """The delay D = residue + m x period that two ring periods agree on (the divider's delay does not
    depend on the ring's period, its residue after the latest ring edge does). The two counts of whole
    periods may differ by one, where D passes a whole period of the shorter ring but not of the longer.
    No pair within a quarter of the periods' difference raises MeasureError."""
    if period_a == period_b:
        raise MeasureError("two unequal ring periods are needed")
    mismatch = [(abs((residue_a + m * period_a) - (residue_b + n * period_b)), m, n)
                for m in range(most) for n in (m - 1, m, m + 1) if 0 <= n < most]
    error, m, n = min(mismatch)
    if error > abs(period_a - period_b) / 4:
        raise MeasureError(f"no whole number of ring cycles makes the two delays agree (best {error * 1e12:.1f} ps)")
    return (residue_a + m * period_a + residue_b + n * period_b) / 2


def detector_decisions(targets, plans, ref, dtc, times, bb, threshold, after, period):
    """[(lead, bit)] a planned cycle: the reference edge within a quarter period of its target, the
    dtc_out edge nearest that edge less the planned lead, lead = t_ref - t_dtc (> 0: dtc_out first),
    bit = bb above threshold `after` seconds past the reference edge. A missing edge raises MeasureError."""
    pairs = []
    for target, plan in zip(targets, plans):
        near = [t for t in ref if abs(t - target) < period / 4]
        if len(near) != 1:
            raise MeasureError(f"{len(near)} reference edges near {target:.6g} s, expected 1")
        t_ref = near[0]
        if not dtc:
            raise MeasureError("dtc_out has no rising edge")
        t_dtc = min(dtc, key=lambda t: abs(t - (t_ref - plan)))
        if abs(t_dtc - (t_ref - plan)) > period / 4:
            raise MeasureError(f"no dtc_out edge near its plan at {t_ref - plan:.6g} s")
        level = float(np.interp(t_ref + after, times, bb))
        pairs.append((t_ref - t_dtc, int(level > threshold)))
    return pairs


def _sorted_bits(leads, bits):
    if len(leads) != len(bits) or len(leads) < 2:
        raise MeasureError("a detector sweep needs equal lists of two decisions or more")
    if any(b not in (0, 1) for b in bits):
        raise MeasureError("detector decisions must be 0 or 1")
    order = sorted(range(len(leads)), key=lambda k: leads[k])
    return [leads[k] for k in order], [bits[k] for k in order]


def detector_offset(leads, bits, widest=10e-12):
    """The lead at which bb turns from 0 (lag) to 1 (lead), and the width over which it is mixed. Near
    the turn a noise-free latch can read either way with the previous decision, so the offset is the
    middle of the span from the smallest lead read as 1 to the largest read as 0 (the mean of the two
    leads around the turn when there is one change). A sweep whose largest lag reads 1, whose largest
    lead reads 0, or whose mixed span is wider than `widest`, raises MeasureError. Returns (offset,
    width)."""
    leads, bits = _sorted_bits(leads, bits)
    if bits[0] != 0 or bits[-1] != 1:
        raise MeasureError("the detector's sweep near zero does not read 0 at its largest lag and 1 at its "
                           "largest lead")
    first_one = min(lead for lead, bit in zip(leads, bits) if bit)
    last_zero = max(lead for lead, bit in zip(leads, bits) if not bit)
    if last_zero < first_one:
        k = bits.index(1)
        return (leads[k - 1] + leads[k]) / 2, 0.0
    if last_zero - first_one > widest:
        raise MeasureError(f"the detector's decisions are mixed over {(last_zero - first_one) * 1e12:.1f} ps")
    return (first_one + last_zero) / 2, last_zero - first_one


def lead_window(leads, bits):
    """The largest lead still read as a lead: the mean of the last lead with bb = 1 and the first after
    it with bb = 0. Decisions that are not zeros, ones, zeros in order of lead raise MeasureError."""
    leads, bits = _sorted_bits(leads, bits)
    text = "".join(str(b) for b in bits)
    if not re.fullmatch(r"0*1+0+", text):
        raise MeasureError(f"the detector's decisions over the lead sweep read {text}")
    k = text.rindex("1")
    return (leads[k] + leads[k + 1]) / 2


def settled_run(before, early, end):
    """Settled frequencies of a run of code steps, each read at the same time after its change, when a
    share of each step is still to come there. before is the settled frequency ahead of the run,
    early the run's readings and end a settled reading of its last code. Each reading lacks the share
    of its own step and still holds the share of the step before it:
    e_i - e_(i-1) = d_i (1 - share) + d_(i-1) share, and the share is the one that brings the run to
    end (e_n = end - share d_n). Returns (frequencies, share)."""
    if not early:
        raise MeasureError("a run needs one reading or more")
    values = [before, end] + list(early)
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise MeasureError("a reading is not a positive finite frequency")
    share = 0.0
    for _ in range(50):
        steps = []
        for k, reading in enumerate(early):
            gained = reading - (before if k == 0 else early[k - 1])
            steps.append((gained - share * (steps[-1] if steps else 0.0)) / (1 - share))
        if steps[-1] == 0:
            raise MeasureError("the run's last step is zero")
        new = (end - early[-1]) / steps[-1]
        if not -0.3 < new < 0.6:
            raise MeasureError(f"a share of {new:.3f} of the step still to come is not credible")
        if abs(new - share) < 1e-9:
            break
        share = new
    else:
        raise MeasureError("the share of a step still to come did not settle")
    return [float(f) for f in before + np.cumsum(steps)], float(share)


def release_time(ring, rises, released, delay, period, edges):
    """Time from the reset's fall to the restart of the divider's cells: the first div_out rising edge
    after `released` follows its ring edge by `delay`, and the cells restarted `edges` ring edges
    before that one, on the first edge at least the release time after the fall. The middle of the
    ring period ending at that edge is taken. A first edge too early or none raises MeasureError."""
    after = [t for t in rises if t > released]
    if not after:
        raise MeasureError("no div_out edge follows the reset's release")
    cause = min(range(len(ring)), key=lambda k: abs(ring[k] - (after[0] - delay)))
    if abs(ring[cause] - (after[0] - delay)) > 0.25 * period:
        raise MeasureError("the first div_out edge after the release sits off the ring's edges")
    restart = cause - edges
    if restart < 1 or ring[restart] <= released:
        raise MeasureError("the first div_out edge after the release came too early")
    return ring[restart] - period / 2 - released
