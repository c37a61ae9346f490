import bisect
import math
import statistics

from meas.edges import MeasureError


def _check_edges(edges, name, least):
    if len(edges) < least:
        raise MeasureError(f"{len(edges)} {name} edges given, at least {least} are needed")
    if not all(math.isfinite(t) for t in edges):
        raise MeasureError(f"a {name} edge is not a finite time")
    if any(b <= a for a, b in zip(edges, edges[1:])):
        raise MeasureError(f"{name} edges are not in increasing order")


def _steady_period(edges, name):
    intervals = [b - a for a, b in zip(edges, edges[1:])]
    period = statistics.median(intervals)
    for a, interval in zip(edges, intervals):
        if not 0.5 * period <= interval <= 1.5 * period:
            raise MeasureError(f"{name} interval of {interval:.4g} s at {a:.6g} s against a median of "
                               f"{period:.4g} s: an edge is missing or extra")
    return period


def _wrap(x, period):
    return (x + period / 2) % period - period / 2


def window_frequency(ring_edges, t0, t1):
    """DCO frequency in Hz over [t0, t1], the least-squares slope of edge index against edge time.

    Fewer than four ring edges in the window, or a ring interval outside 0.5 to 1.5 times the median,
    raise MeasureError.
    """
    if not t1 > t0:
        raise MeasureError(f"window [{t0:.6g}, {t1:.6g}] s is empty")
    _check_edges(ring_edges, "ring", 0)
    times = [t for t in ring_edges if t0 <= t <= t1]
    if len(times) < 4:
        raise MeasureError(f"{len(times)} ring edges in [{t0:.6g}, {t1:.6g}] s, at least 4 are needed")
    _steady_period(times, "ring")

    t_mean = math.fsum(times) / len(times)
    k_mean = (len(times) - 1) / 2
    covariance = math.fsum((t - t_mean) * (k - k_mean) for k, t in enumerate(times))
    variance = math.fsum((t - t_mean) ** 2 for t in times)
    return covariance / variance


def cycle_counts(div_edges, ring_edges):
    """DCO cycles in each divider period, one count per consecutive pair of div edges.

    Fewer than two div edges, an unsteady ring or div_out delay, and ring edges that do not cover
    every window raise MeasureError.
    """
    _check_edges(div_edges, "div", 2)
    _check_edges(ring_edges, "ring", 2)
    period = _steady_period(ring_edges, "ring")

    # lag of each div edge behind the ring
    lags = []
    for t in div_edges:
        before = bisect.bisect_right(ring_edges, t) - 1
        if before < 0:
            raise MeasureError(f"div edge at {t:.6g} s has no ring edge before it")
        lags.append(t - ring_edges[before])

    # a delay near a whole ring period gives lags near both 0 and one period, so each lag is taken
    # around their circular mean before the median
    angle = math.atan2(math.fsum(math.sin(2 * math.pi * x / period) for x in lags),
                       math.fsum(math.cos(2 * math.pi * x / period) for x in lags))
    centre = angle / (2 * math.pi) * period
    lags = [centre + _wrap(x - centre, period) for x in lags]
    lag = statistics.median(lags)
    for t, other in zip(div_edges, lags):
        if abs(other - lag) > period / 4:
            raise MeasureError(f"div edge at {t:.6g} s lags the ring by {other:.4g} s against a median of "
                               f"{lag:.4g} s, so the divider delay is not steady")

    # windows half a ring period clear of the ring edges
    shift = lag + period / 2
    bounds = [t - shift for t in div_edges]
    if not ring_edges[0] < bounds[0] or not ring_edges[-1] > bounds[-1]:
        raise MeasureError(f"ring edges span [{ring_edges[0]:.6g}, {ring_edges[-1]:.6g}] s, the windows "
                           f"[{bounds[0]:.6g}, {bounds[-1]:.6g}] s")
    return [bisect.bisect_left(ring_edges, b) - bisect.bisect_left(ring_edges, a)
            for a, b in zip(bounds, bounds[1:])]


def count_errors(counts, moduli):
    """Number of divider periods whose DCO cycle count differs from the modulus set for it."""
    if len(counts) != len(moduli):
        raise MeasureError(f"{len(counts)} counts against {len(moduli)} moduli")
    if not counts:
        raise MeasureError("no divider periods to judge")
    return sum(1 for count, modulus in zip(counts, moduli) if count != modulus)


def sign_errors(records, min_step=4, offset_s=5e-12):
    """(count, reasons) over the logic cycles in `records`, a cycle counting once however many rules
    it breaks. Missing keys, non-finite numbers, a decision other than 0 or 1 or a fractional code
    change raise MeasureError.
    """
    if not records:
        raise MeasureError("no logic cycles to judge")
    count, reasons = 0, []
    for k, record in enumerate(records):
        try:
            error, decision, step, shift = (record[key] for key in ("err_s", "bb", "dfine", "df_hz"))
        except (KeyError, TypeError) as err:
            raise MeasureError(f"cycle {k}: record {record!r} lacks {err}") from err
        try:
            finite = all(math.isfinite(value) for value in (error, decision, step, shift))
        except TypeError as err:
            raise MeasureError(f"cycle {k}: record {record!r} is not numeric") from err
        if not finite:
            raise MeasureError(f"cycle {k}: record {record!r} holds a NaN or an infinity")
        if decision not in (0, 1):
            raise MeasureError(f"cycle {k}: decision {decision!r} is neither 0 nor 1")
        if step != int(step):
            raise MeasureError(f"cycle {k}: code change {step!r} is not a whole number of LSB")
        step = int(step)

        broken = []
        if abs(error) > offset_s and (decision == 1) != (error < 0):
            broken.append(f"cycle {k} (a): bb {decision} with error {error * 1e12:+.2f} ps")
        if (decision == 1 and step > 0) or (decision == 0 and step < 0):
            broken.append(f"cycle {k} (b): bb {decision} with code change {step:+d}")
        # steps of 1 to 3 LSB (36 to 110 kHz) are near the window measurement's resolution, so they
        # are not judged
        if abs(step) >= min_step and not shift * step > 0:
            broken.append(f"cycle {k} (c): code change {step:+d} moved the DCO {shift / 1e3:+.1f} kHz")
        if broken:
            count += 1
            reasons.extend(broken)
    return count, reasons


def _check_table(codes, freqs):
    if len(codes) != len(freqs) or len(codes) < 2:
        raise MeasureError(f"a fine table needs equal lists of two points or more ({len(codes)} codes, "
                           f"{len(freqs)} frequencies)")
    if any(int(c) != c for c in codes) or any(b <= a for a, b in zip(codes, codes[1:])):
        raise MeasureError("the table's codes are not whole numbers in increasing order")
    if not all(math.isfinite(f) and f > 0 for f in freqs):
        raise MeasureError("a table frequency is not a positive finite number")
    if not freqs[-1] > freqs[0]:
        raise MeasureError("the table's frequency does not rise over its codes")


def table_frequency(codes, freqs, fine):
    """Frequency at a fine code inside a table of (codes, freqs), linear between its points."""
    _check_table(codes, freqs)
    if not codes[0] <= fine <= codes[-1]:
        raise MeasureError(f"code {fine} is outside the table's {codes[0]} to {codes[-1]}")
    k = max(j for j in range(len(codes) - 1) if codes[j] <= fine)
    share = (fine - codes[k]) / (codes[k + 1] - codes[k])
    return freqs[k] + share * (freqs[k + 1] - freqs[k])


def standin_offset_codes(codes, freqs, fine, f_top, bend=0.0):
    """How far the DCO stand-in runs from the transistor top, in fine codes: its table's frequency at
    `fine` plus the binary node's bend there (Hz), less the top's at the same code (f_top), over the
    table's mean step. Positive when the stand-in runs high."""
    if not (math.isfinite(f_top) and f_top > 0):
        raise MeasureError("the top's frequency is not a positive finite number")
    if not math.isfinite(bend):
        raise MeasureError("the node's bend is not a finite number")
    f_standin = table_frequency(codes, freqs, fine) + bend
    return (f_standin - f_top) / ((freqs[-1] - freqs[0]) / (codes[-1] - codes[0]))


def code_step(crossings, before, after, settle=4e-9):
    """The ring's settling after the code change between two segments of one run, each segment given
    as (start, window start, window end), the change at after[0]. The count of crossings is a line
    over the window before the change, and after it the line at the frequency read from `settle`
    after the change to the end, less a first-order lag, plus a jump at the change, fitted over the
    crossings from 0.4 ns after it. Returns (tau, jump): seconds, and ring cycles (positive when the
    ring's phase moves ahead)."""
    _check_edges(crossings, "ring", 8)
    _steady_period(crossings, "ring")
    change = after[0]
    if not before[1] < change < change + settle < after[2]:
        raise MeasureError("the segments around the code change are out of order or too short")

    def line(t0, t1):
        points = [(t, k) for k, t in enumerate(crossings) if t0 <= t <= t1]
        if len(points) < 4:
            raise MeasureError(f"{len(points)} ring crossings in [{t0:.6g}, {t1:.6g}] s, at least 4 are needed")
        n = len(points)
        mean_t = math.fsum(t for t, _ in points) / n
        mean_k = math.fsum(k for _, k in points) / n
        slope = (math.fsum((t - mean_t) * (k - mean_k) for t, k in points)
                 / math.fsum((t - mean_t) ** 2 for t, _ in points))
        return slope, mean_k - slope * mean_t

    f_a, k_a = line(before[1], change)
    f_b, _ = line(change + settle, after[2])
    df = f_b - f_a
    points = [(t - change, k - (k_a + f_a * t) - df * (t - change))
              for k, t in enumerate(crossings) if change + 0.4e-9 <= t <= after[2]]
    best = None
    for j in range(1, 301):
        tau = j * 1e-11
        shape = [-df * tau * (1 - math.exp(-x / tau)) for x, _ in points]
        jump = math.fsum(r - g for (_, r), g in zip(points, shape)) / len(points)
        cost = math.fsum((r - g - jump) ** 2 for (_, r), g in zip(points, shape))
        if best is None or cost < best[0]:
            best = (cost, tau, jump)
    if best[1] >= 2.99e-9:
        raise MeasureError("the ring's settling after a code change did not fit within 3 ns")
    return best[1], best[2]


def _finite(values, name):
    try:
        if all(math.isfinite(v) for v in values):
            return
    except TypeError as err:
        raise MeasureError(f"the {name} hold a value that is not a number") from err
    raise MeasureError(f"the {name} hold a NaN or an infinity")


def read_errors(path, count):
    """Errors in seconds from a loop bench table of (t_ref_s, error_s), which must hold exactly `count`
    cycles in time order. A missing file, another header, a short or non-numeric row, a NaN or
    another count raise MeasureError."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as err:
        raise MeasureError(f"can't read {path}: {err}") from err
    if not lines or lines[0] != "t_ref_s,error_s":
        raise MeasureError(f"{path}: header is {lines[0] if lines else 'missing'!r}, expected 't_ref_s,error_s'")
    times, errors = [], []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            t, error = (float(x) for x in fields)
        except ValueError as err:
            raise MeasureError(f"{path}: line {number} is not two numbers: {line!r}") from err
        times.append(t)
        errors.append(error)
    _finite(times + errors, f"rows of {path}")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError(f"{path}: the reference times do not rise")
    if len(errors) != count:
        raise MeasureError(f"{path} holds {len(errors)} cycles, expected {count}")
    return errors


def model_step(text, count):
    """Time errors in seconds from the table of `sprigmodel --step`: its header, then one row a cycle
    numbered from 0 (cycle, time error in ps, bb, fine). Another header, a row out of turn, short or
    not numeric, a NaN, or other than `count` rows raise MeasureError."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["cycle", "time_error_ps", "bb", "fine"]:
        raise MeasureError(f"the model's step table starts with {' '.join(lines[0]) if lines else 'nothing'!r}")
    errors = []
    for k, row in enumerate(lines[1:]):
        if len(row) != 4:
            raise MeasureError(f"the model's row {k} has {len(row)} fields, expected 4: {' '.join(row)!r}")
        try:
            cycle, error, decision, fine = int(row[0]), float(row[1]), int(row[2]), int(row[3])
        except ValueError as err:
            raise MeasureError(f"the model's row {k} is not numeric: {' '.join(row)!r}") from err
        if cycle != k or decision not in (0, 1) or not 0 <= fine <= 2047:
            raise MeasureError(f"the model's row {k} reads {' '.join(row)!r}")
        errors.append(error * 1e-12)
    _finite(errors, "model's time errors")
    if len(errors) != count:
        raise MeasureError(f"the model gave {len(errors)} cycles, expected {count}")
    return errors


def switching_point(errors, leads):
    """The time error at which the detector turns from lag to lead, from pairs of a cycle's error (s) and
    the decision taken on it (1 lead, 0 lag): a lead should come below the point and a lag above it. The
    point is the middle of the thresholds, between neighbouring errors, that leave the fewest decisions
    on the wrong side. Returns (point, decisions on the wrong side)."""
    if not errors or len(errors) != len(leads):
        raise MeasureError(f"{len(errors)} errors against {len(leads)} decisions")
    _finite(list(errors), "errors")
    if any(bit not in (0, 1) for bit in leads):
        raise MeasureError("a decision is neither 0 nor 1")
    if len(set(leads)) < 2:
        raise MeasureError("the decisions hold one sign only, so they place no switching point")
    ordered = sorted(errors)
    points = ([ordered[0] - 1e-15] + [(a + b) / 2 for a, b in zip(ordered, ordered[1:])] + [ordered[-1] + 1e-15])
    wrong = [sum(1 for e, bit in zip(errors, leads) if (bit and e > t) or (not bit and e < t)) for t in points]
    fewest = min(wrong)
    best = [t for t, w in zip(points, wrong) if w == fewest]
    return (best[0] + best[-1]) / 2, fewest


def agreement(measured, model, balance, step):
    """Model against transistors on a phase step, in percent of the step: the largest absolute
    difference over the cycles between measured - balance (the transistor run's errors from the lock
    point) and the model's errors, which start from the same state. Returns (percent, rows), a row
    (cycle, measured - balance, model, difference) in seconds."""
    if not measured or len(measured) != len(model):
        raise MeasureError(f"{len(measured)} measured cycles against {len(model)} of the model")
    _finite(list(measured) + list(model) + [balance, step], "errors, balance and step")
    if not step > 0:
        raise MeasureError(f"a step of {step:.4g} s is not positive")
    rows = [(k, m - balance, x, m - balance - x) for k, (m, x) in enumerate(zip(measured, model))]
    return 100 * max(abs(row[3]) for row in rows) / step, rows
