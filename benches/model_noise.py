#!/usr/bin/env python3
"""Bench `model`'s noise figures, also run alone as bench `noise`: estimates from sensitivities and device noise."""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop  # noqa: E402
from loop import BenchError  # noqa: E402
from meas.edges import MeasureError, read_wrdata  # noqa: E402
from meas.noise import (crossings_of, flicker_coefficient, flicker_corner, isf_at, isf_stats,  # noqa: E402
                        kick_shifts, noise_elements, phase_noise_dbc, read_raw, read_table, read_values,
                        ring_drive, ring_slow, ring_white, source_group, time_noise)

RING_NODES = ["o0p", "o0n", "o1p", "o1n", "o2p", "o2n", "o3p", "o3n"]
KICKS = 48                 # charge kicks on o0p, one run
KICK_CYCLES = 3            # cycles between kicks (the phase settles within one)
KICK_CHARGE = 2e-15        # about 6% of the node's charge swing; signs alternate
KICK_WIDTH = 5e-12         # half width of the triangular pulse
KICK_START = 4e-9          # the kicked ring's amplitude has settled by then
SKIP = 1                   # crossings left out of the fit after each kick
POINTS = 32                # bias points over one cycle
CHECK_POINTS = 16          # every other point: the convergence check
CHECK_DB = 0.5             # L(1 MHz) from the two within this
BIAS_NODE = "xdco.tb"      # the tail mirror line of all four stages
BIAS_STEP = 2e-6           # the bias check's DC current into it, each way
OFFSET = 1e6               # L(f) is given at 1 MHz
BAND = (1e4, 50e6)         # time noise band of the jitter figure
F_TOP = 1e11               # upper end of the integrals: past every node's own pole
TIMING_CODE = 128          # DTC code of the timing runs (mid range)
SIDES = (("p", "v(s_o0p)"), ("n", "v(s_o0n)"), ("d", "v(s_o0p,s_o0n)"))

# the DCO's noise sources: group, block, the device's own name in its subcircuit path, and whether
# the device moves all four stages at once
SOURCES = [
    ("pairs", "xdco", r"xq[ab]", False),
    ("loads", "xdco", r"xrl[pn]", False),
    ("tails", "xdco", r"x[qr]t", False),
    ("bias", "xdco", r"xqd|xqr|xrer|xrf|xcf|xqf|xrcf|xrb|xct|xqx|xrcx|xrv\d|xcv", True),
    ("bias", "xbias", r".*", True),
    ("fine", "xdco", r"xcc|xce|xrx|xmn|xmp|xmf|xcn|xmfb7", False),
    ("fine", "xdco", r"xrdf|xcdf", True),
    ("band", "xdco", r"xca|xcb|xms|xmh[ab]", False),
    ("band", "xdco", r"xmc[np]\d|xqg|xrcg|xrgd|xcg", True),
]
GROUPS = ["pairs", "loads", "tails", "bias", "fine", "band", "rest"]


def say(text):
    print(text, file=sys.stderr, flush=True)


def run_deck(work, name, text):
    """ngspice on one deck with its printed values (stdout, NAME.log) apart from its notes (stderr,
    NAME.notes), so that a note can't split a value's line; returns the values, then the notes. A
    non-zero exit or any error fails."""
    deck = os.path.join(work, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    paths = [os.path.join(work, name + ext) for ext in (".log", ".notes")]
    with open(paths[0], "w") as out, open(paths[1], "w") as err:
        code = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=out, stderr=err).returncode
    texts = []
    for path in paths:
        with open(path) as handle:
            texts.append(handle.read())
    fatal = [line for line in "\n".join(texts).splitlines()
             if re.search(r"(?i)\berror\b|singular matrix|timestep too small|simulation interrupted", line)
             and "warning" not in line.lower()]
    if code != 0 or fatal:
        raise BenchError(f"ngspice failed on {name} (exit {code}): " + "; ".join(fatal[:3]) + f" -- see {paths[0]}")
    return texts[0] + "\n" + texts[1]


def ring_codes(band, fine):
    codes = loop.code_map(band, fine, 12, loop.D_OFF)
    return loop.code_sources(codes, [n for n in loop.CODE_LINES if n[0] in "cf"])


# the ring's ISF

def ring_isf(work, blocks, band, fine, f_guess):
    """Two transients of the loaded ring from the same start: one with KICKS charge kicks on o0p, one
    with the same source at zero (the same time points), so the crossings' differences hold the kicks'
    shifts alone, free of the ring's slow creep and of the step's own phase error. The kicks' signs
    alternate. Returns the ISF points [(x, rad per coulomb)], the period, the reference crossings and
    the reference run's waves."""
    period = 1 / f_guess
    kicks = [KICK_START + k * (KICK_CYCLES * period + period / KICKS) for k in range(KICKS)]
    stop = kicks[-1] + (KICK_CYCLES + 0.5) * period
    peak = KICK_CHARGE / KICK_WIDTH
    vddh = loop.corner_value("vddh")
    vectors = [f"v({n})" for n in RING_NODES]
    runs = {}
    for name, size in (("ring_kicks", peak), ("ring_reference", 0.0)):
        points = " ".join(f"{t - KICK_WIDTH:.6e} 0 {t:.6e} {size * (-1) ** k:.6g} {t + KICK_WIDTH:.6e} 0"
                          for k, t in enumerate(kicks))
        text = (loop.supplies("noise: ring kicks", blocks, ("lane_rc", "divck_load")) + loop.RING
                + ring_codes(band, fine) + f"Ikick 0 o0p pwl(0 0 {points})\n"
                + loop.ring_ic(vddh)
                + ".options method=trap reltol=1e-4 rshunt=1e12\n"
                + f".tran {loop.TRAN_STEP} {stop:.6e}\n.control\nsave {' '.join(RING_NODES)}\nrun\n"
                + loop.WRITE + f"wrdata {name}.txt {' '.join(vectors)}\n.endc\n.end\n")
        loop.run_ring(work, name, text, run_deck)
        waves = read_wrdata(os.path.join(work, name + ".txt"), vectors)
        times = np.array(waves["v(o0p)"][0])
        values = {n: np.array(waves[f"v({n})"][1]) for n in RING_NODES}
        # the kicked-off ring's amplitude is still growing before then
        found = [t for t in crossings_of(times, values["o0p"] - values["o0n"]) if t > KICK_START / 2]
        runs[name] = (found, times, values)
    kicked, reference = runs["ring_kicks"][0], runs["ring_reference"][0]
    count = min(len(kicked), len(reference))
    shifts, period = kick_shifts(kicked[:count], kicks, SKIP, reference=reference[:count])
    isf = [(x, (-1) ** k * dphi / KICK_CHARGE) for k, (x, dphi) in enumerate(shifts)]
    return isf, period, reference, runs["ring_reference"][1], runs["ring_reference"][2]


def bias_cycle(crossings, times, values, period, points):
    """The eight ring nodes at `points` even bias points of the last whole cycle before the first kick,
    the phase taken from the o0 rising crossing. Returns the points and their phases.

    The points start half a step after the crossing. The stages cross every eighth of a cycle, and at a
    crossing a pair is balanced and its noise peaks within a few degrees: a grid from the crossing puts
    every other point of the 16-point check on one."""
    starts = [t for t in crossings if t + period < KICK_START - 0.2 * period]
    if not starts:
        raise MeasureError("no whole ring cycle before the first kick")
    start = starts[-1]
    phases = (np.arange(points) + 0.5) * 2 * math.pi / points
    cycle = [{n: float(np.interp(start + period * x / (2 * math.pi), times, values[n])) for n in RING_NODES}
             for x in phases]
    return cycle, phases


# the ring's device noise at the cycle's bias points

def pinned_deck(title, blocks, band, fine, cycle):
    pins = "".join(f"Vpin_{n} {n} 0 dc {cycle[0][n]:.6f}{' ac 1' if n == 'o0p' else ''}\n"
                   f"Hs_{n} s_{n} 0 Vpin_{n} 1\n" for n in RING_NODES)
    return (loop.supplies(title, blocks, ("lane_rc", "divck_load")) + loop.RING + ring_codes(band, fine)
            + "* ring nodes held at a bias point of the cycle; each H source reads its pin's current\n"
            + pins + "Vdum dum 0 dc 0 ac 1\nRdum dum 0 1k\n.options rshunt=1e12\n")


def ring_noise(work, blocks, band, fine, cycle, f0):
    """Short-circuit noise currents into o0p, into o0n and into o0p less o0n at each bias point, every
    element's own part apart: one .noise sweep each, four points a decade from f0/1e6 to f0, so the
    white part (f0), the flicker part (f0/1e6 and f0/1e4) and the slow part at every offset come from
    one operating point. Also o0p's capacitance at the first point. The rest start from the first
    operating point's node voltages where a probe shows that they solve without gmin stepping (an op
    from scratch takes gmin stepping at ss_hot and ff_cold; at ss_hot the node sets make it worse).
    Returns ({side: {element: array of points x frequencies}}, {side: array of 1 x points x
    frequencies} of the totals, the frequencies, the capacitance, the bias block's node sets)."""
    base = pinned_deck("noise: ring bias point", blocks, band, fine, cycle)
    out = run_deck(work, "ring_op", base + ".control\nop\nprint all\n.endc\n.end\n")
    nodes = {}
    for line in out.splitlines():
        match = re.match(r"^(\S+) = (\S+)$", line.strip())
        if match and "#" not in match.group(1) and not match.group(1).startswith(("i(", "v(")):
            nodes[match.group(1)] = match.group(2)
    if len(nodes) < 50:
        raise BenchError("the ring's bias point gave no node voltages")
    hints = "".join(f".nodeset v({n})={v}\n" for n, v in nodes.items()
                    if n not in RING_NODES and not n.startswith("s_"))
    # the probe holds the ring a quarter cycle on, as far as any point is from the first
    probe = pinned_deck("noise: ring bias point, node sets", blocks, band, fine, cycle[len(cycle) // 4:])
    if "gmin stepping" in run_deck(work, "ring_op_hints", probe + hints + ".control\nop\n.endc\n.end\n"):
        hints = ""

    lines = ["set filetype=binary", f"ac lin 1 {f0:.6e} {f0:.6e}",
             "let cnode = abs(imag(i(vpin_o0p)))/(2*pi*real(frequency))", 'echo "cnode = $&cnode"']
    for j, point in enumerate(cycle):
        lines += [f"alter Vpin_{n} dc = {point[n]:.6f}" for n in RING_NODES]
        for key, vector in SIDES:
            lines += ["destroy all", f"noise {vector} Vdum dec 4 {f0 / 1e6:.6e} {f0:.6e} 1", "setplot noise1",
                      f"write ring_noise_{j}{key}.raw"]
    out = run_deck(work, "ring_noise", base + hints + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    c_node = read_values(out, ["cnode"])["cnode"]

    table = {key: {} for key, _ in SIDES}
    totals = {key: [] for key, _ in SIDES}
    freqs = names = None
    for j in range(len(cycle)):
        for key, _ in SIDES:
            # each file holds every element's spectrum (0.4 MB), so it is read and removed
            path = os.path.join(work, f"ring_noise_{j}{key}.raw")
            f, total, elements = noise_elements(*read_raw(path))
            os.remove(path)
            if freqs is None:
                freqs, names = f, sorted(elements)
            if len(f) != len(freqs) or not np.allclose(f, freqs, rtol=1e-9) or sorted(elements) != names:
                raise MeasureError(f"bias point {j} ({key}): other frequencies or elements than the first point's")
            totals[key].append(total)
            for name, density in elements.items():
                table[key].setdefault(name, []).append(density)
    table = {key: {name: np.array(rows) for name, rows in parts.items()} for key, parts in table.items()}
    totals = {key: np.array([rows]) for key, rows in totals.items()}
    bias = "".join(f".nodeset v({n})={v}\n" for n, v in nodes.items() if n.startswith("xbias."))
    return table, totals, freqs, c_node, bias


def source_rows(densities, freqs, f0):
    """{side: (density at f0, 1/f coefficient from f0/1e6 and f0/1e4, slow density at each frequency
    less its 1/f part)}, each rows x bias points (x frequencies), from {side: array of rows x bias
    points x frequencies} (V^2/Hz; the H sources' 1 ohm makes them A^2/Hz)."""
    lo, hi, white = (int(np.argmin(abs(freqs - f))) for f in (f0 / 1e6, f0 / 1e4, f0))
    if not np.allclose(freqs[[lo, hi, white]], [f0 / 1e6, f0 / 1e4, f0], rtol=1e-6):
        raise MeasureError("the ring's .noise sweep misses f0/1e6, f0/1e4 or f0")
    rows = {}
    for key, density in densities.items():
        density = np.asarray(density, dtype=float)
        coefficient = flicker_coefficient(freqs[lo], density[:, :, lo], freqs[hi], density[:, :, hi])
        slow = np.maximum(0.0, density - coefficient[:, :, None] / freqs)
        rows[key] = (density[:, :, white], coefficient, slow)
    return rows


def source_table(table, freqs, f0):
    """source_rows of every element, in the order of their names, with each element's group and
    whether it is shared: (rows, [element], [group], [shared]). An element no rule of SOURCES names goes
    into `rest`, and its name is printed."""
    names = sorted(table["p"])
    groups, shared, rest = [], [], []
    for name in names:
        rule = source_group(name, SOURCES)
        if rule is None:
            rest.append(name)
            rule = ("rest", "", "", False)
        groups.append(rule[0])
        shared.append(rule[3])
    if rest:
        say(f"noise: {len(rest)} elements in no source group go into rest: " + " ".join(rest))
    densities = {key: np.array([table[key][name] for name in names]) for key in table}
    return source_rows(densities, freqs, f0), names, groups, shared


def dco_phase_noise(isf, phases, rows, shared, stages=4):
    """From stage 0's node pair, an element a row: the white density of the phase's rate (f0, every
    harmonic alike), the 1/f coefficient and the slow density at each frequency of the sweep (the
    cycle's mean of the low-frequency noise, which white FM at offsets below the bias line's poles
    takes). The other stages are the same circuit an eighth of the cycle apart, so an element of one
    stage adds equal parts; a shared element (the bias line, the band lines) moves all stages at once,
    so its slow parts add in amplitude over the stages."""
    h_p = isf_at(isf, phases)
    h_n = isf_at(isf, np.asarray(phases) - math.pi)
    (w_p, k_p, s_p), (w_n, k_n, s_n), (w_d, k_d, s_d) = rows["p"], rows["n"], rows["d"]
    white = stages * ring_white(h_p, h_n, w_p, w_n, (w_p + w_n - w_d) / 2)
    coherent = np.where(shared, stages ** 2, stages)
    flick = coherent * ring_slow(isf, phases, k_p, k_n, (k_p + k_n - k_d) / 2)
    slow = np.array([coherent * ring_slow(isf, phases, s_p[:, :, k], s_n[:, :, k],
                                          (s_p[:, :, k] + s_n[:, :, k] - s_d[:, :, k]) / 2)
                     for k in range(s_p.shape[2])]).T
    return white, flick, slow


def at_offset(freqs, spectrum, offset):
    """A spectrum at `offset`, linear in log f between the sweep's points, so that parts add up."""
    return float(np.interp(math.log(offset), np.log(freqs), np.asarray(spectrum, dtype=float)))


def bias_check(work, blocks, band, fine, cycle, phases, isf, period):
    """The slow term's weighting against the ring itself: the frequency change for a DC current into
    BIAS_NODE, from two transients with BIAS_STEP each way (o0's crossings from 6 ns, a straight line
    through them), and from ring_drive with each bias point's change of the short-circuit currents into
    o0p and o0n (.ac at 1 kHz), four stages in amplitude. Returns (measured, predicted) in Hz/A."""
    vddh = loop.corner_value("vddh")
    frequency = {}
    for sign in (1, -1):
        name = f"bias_check_{'up' if sign > 0 else 'down'}"
        text = (loop.supplies("noise: bias check", blocks, ("lane_rc", "divck_load")) + loop.RING
                + ring_codes(band, fine) + f"Istep 0 {BIAS_NODE} dc {sign * BIAS_STEP:.6g}\n"
                + loop.ring_ic(vddh) + ".options method=trap reltol=1e-4 rshunt=1e12\n"
                + f".tran {loop.TRAN_STEP} {6e-9 + 24 * period:.6e}\n.control\nsave o0p o0n\nrun\n"
                + loop.WRITE + f"wrdata {name}.txt v(o0p) v(o0n)\n.endc\n.end\n")
        loop.run_ring(work, name, text, run_deck)
        waves = read_wrdata(os.path.join(work, name + ".txt"), ["v(o0p)", "v(o0n)"])
        times = np.array(waves["v(o0p)"][0])
        found = [c for c in crossings_of(times, np.array(waves["v(o0p)"][1]) - np.array(waves["v(o0n)"][1])) if c > 6e-9]
        if len(found) < 16:
            raise MeasureError(f"{name}: {len(found)} crossings after 6 ns")
        frequency[sign] = 1 / np.polyfit(np.arange(len(found)), found, 1)[0]
    measured = (frequency[1] - frequency[-1]) / (2 * BIAS_STEP)

    base = pinned_deck("noise: bias check, currents", blocks, band, fine, cycle).replace(" ac 1\n", "\n")
    lines = []
    for j, point in enumerate(cycle):
        lines += [f"alter Vpin_{n} dc = {point[n]:.6f}" for n in RING_NODES]
        lines += ["destroy all", "ac lin 1 1e3 1e3", "let gp = real(i(vpin_o0p))", "let gn = real(i(vpin_o0n))",
                  f'echo "gp{j} = $&gp"', f'echo "gn{j} = $&gn"']
    out = run_deck(work, "bias_check_currents", base + f"Iprobe 0 {BIAS_NODE} dc 0 ac 1\n.control\n"
                   + "\n".join(lines) + "\n.endc\n.end\n")
    values = read_values(out, [f"g{s}{j}" for j in range(len(cycle)) for s in "pn"])
    a_p = [values[f"gp{j}"] for j in range(len(cycle))]
    a_n = [values[f"gn{j}"] for j in range(len(cycle))]
    predicted = 4 * float(ring_drive(isf, phases, a_p, a_n)[0]) / (2 * math.pi)
    return measured, predicted


def combine(isf, phases, rows, shared, groups, freqs):
    """The estimate from one set of bias points: the white part at OFFSET (f0's white and the slow part
    there), the 1/f coefficient, L(OFFSET), the flicker corner, and the same a group, whose parts add up
    to the whole."""
    white, flick, slow = dco_phase_noise(isf, phases, rows, shared)
    result = {"sources": {}}
    for name, part in [(None, slice(None))] + [(g, [h == g for h in groups]) for g in GROUPS]:
        rates = {"white_rate": float(white[part].sum()), "flicker_rate": float(flick[part].sum()),
                 "slow_rate": [float(v) for v in slow[part].sum(axis=0)]}
        rates["slow_at_offset"] = at_offset(freqs, rates["slow_rate"], OFFSET) if any(rates["slow_rate"]) else 0.0
        level = rates["white_rate"] + rates["slow_at_offset"]
        if name is None:
            result.update(rates, white=level, l1mhz_dbc=phase_noise_dbc(level, OFFSET),
                          flicker_corner_hz=flicker_corner(rates["flicker_rate"], level))
            continue
        rates.update(elements=sum(part), l1mhz_dbc=phase_noise_dbc(level, OFFSET) if level > 0 else None,
                     flicker_corner_hz=rates["flicker_rate"] / result["white"])
        result["sources"][name] = rates
    return result


# time noise of the reference receiver, the DTC and the detector

# two tables, as ngspice numbers its plots across analyses (after other analyses the ac plot is not
# ac1); after a noise analysis its spectra are the plot before the current one
NOISE_WRITE = ("ac dec 10 {lo:.3g} {hi:.3g}\nlet gain = abs({out})/abs({node})\n" + loop.WRITE
               + "wrdata {name}_gain.txt gain\n"
               "noise {out} {src} dec 10 {lo:.3g} {hi:.3g}\nsetplot previous\n"
               "let onoise = onoise_spectrum\nwrdata {name}.txt onoise\n")


def noise_control(name, out, node, src):
    """Control lines that write NAME.txt: the output's noise and the gain from the timing node (one ac
    and one noise run in the deck, so their plots are ac1 and noise1)."""
    return NOISE_WRITE.format(out=out, node=node, src=src, lo=BAND[0], hi=F_TOP, name=name)


def timing_sigma(work, name, slew):
    """(folded, in band) rms time noise of one deck's table: the output noise integrated from 10 kHz up
    to past the output node's own pole, and from 10 kHz to 50 MHz, over the low-frequency gain from the
    timing node and that node's slew."""
    data = read_table(os.path.join(work, name + ".txt"), ["onoise"])
    gain = read_table(os.path.join(work, name + "_gain.txt"), ["gain"])
    if not np.allclose(gain["frequency"], data["frequency"], rtol=1e-6):
        raise MeasureError(f"{name}: the gain and noise tables are not on the same frequencies")
    freqs, density = data["frequency"], data["onoise"] ** 2
    g0 = float(gain["gain"][0])
    if not g0 > 0:
        raise MeasureError(f"{name}: no gain from the timing node to the output")
    flat = np.full(len(freqs), g0)
    return (time_noise(freqs, density, flat, slew, BAND[0], F_TOP),
            time_noise(freqs, density, flat, slew, BAND[0], BAND[1]), g0)


def refbuf_noise(work, blocks):
    """The receiver at its self-biased point: inv1's input a sits at the replica's threshold. Noise at
    inv1's output x1 over the gain from a."""
    text = (loop.supplies("noise: reference receiver", blocks, ())
            + "Vref refsrc 0 dc 0\nRref refsrc ref_in 50\nxref ref_ck ref_in vdd 0 refbuf\nCw_ref_ck ref_ck 0 20f\n"
            + "* a probe current into a: the gain from a to x1\nIinj 0 xref.a dc 0 ac 1\n"
            + ".options rshunt=1e12\n.control\nop\nlet va = v(xref.a)\nlet vx = v(xref.x1)\n"
            + 'echo "vth_a = $&va"\necho "v_x1 = $&vx"\n'
            + noise_control("refbuf_noise", "v(xref.x1)", "v(xref.a)", "Iinj") + ".endc\n.end\n")
    out = run_deck(work, "refbuf_noise", text)
    values = read_values(out, ["vth_a", "v_x1"])
    vdd = loop.corner_value("vdd")
    if not 0.2 * vdd < values["v_x1"] < 0.8 * vdd:
        raise BenchError(f"the receiver's first inverter rests at {values['v_x1']:.3f} V, off its linear region")
    return values["vth_a"]


def dtc_noise(work, blocks):
    """The DTC during its ramp: div_out high (pull-down on), ns held at the comparator's threshold by a
    noiseless current that stands for the ramp's current. Noise at the comparator's output nc over the
    gain from ns."""
    vdd = loop.corner_value("vdd")
    codes = loop.code_map(0, 0, 0, TIMING_CODE)
    text = (loop.supplies("noise: DTC ramp", blocks, ())
            + f"Vin div_out 0 dc {vdd}\n" + loop.code_sources(codes, [f"d{i}" for i in range(8)])
            + "xdtc dtc_out div_out d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 dtc\nCw_dtc_out dtc_out 0 24f\n"
            + "Ins 0 xdtc.ns dc 0 ac 1\n.options rshunt=1e12\n.control\n"
            + f"dc Ins 0 3m 5u\nmeas dc ith when v(xdtc.nc)={vdd / 2:.4f} fall=1\n"
            + 'echo "i_ramp = $&ith"\nalter @ins[dc] = ith\nop\nlet vth = v(xdtc.ns)\nlet vnc = v(xdtc.nc)\n'
            + 'echo "vth_ns = $&vth"\necho "v_nc = $&vnc"\n'
            + noise_control("dtc_noise", "v(xdtc.nc)", "v(xdtc.ns)", "Ins") + ".endc\n.end\n")
    out = run_deck(work, "dtc_noise", text)
    values = read_values(out, ["vth_ns", "v_nc", "i_ramp"])
    if abs(values["v_nc"] - vdd / 2) > 0.05 * vdd:
        raise BenchError(f"the DTC comparator rests at {values['v_nc']:.3f} V, not at its threshold")
    return values["vth_ns"]


def flags_set(text):
    """The netlist with the detector's edge flags held at their set: in a copy of each flag the pulse's
    nand sees its delayed input high (d3, as when the pin has just risen) and the latch's set gate sees
    qn high (the flag clear), so pin, sb and q form a chain of two gates that a small signal passes."""
    def subckt(name):
        match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n", text)
        if not match:
            raise BenchError(f"the netlist has no subcircuit {name}")
        return match.group(0)

    def gate(body, device, old, new):
        pattern = rf"(?im)^({device}\s+\S+\s+){old}(?=\s)"
        body, n = re.subn(pattern, rf"\g<1>{new}", body)
        if n != 1:
            raise BenchError(f"the detector's {device} has no gate {old}")
        return body

    pulse = re.sub(r"(?i)^(\.subckt\s+)bbpd_pulse\b", r"\g<1>bbpd_pulse_set", subckt("bbpd_pulse"))
    for device in ("xns2", "xps2"):
        pulse = gate(pulse, device, "d3", "vdd")
    flag = re.sub(r"(?i)^(\.subckt\s+)bbpd_flag\b", r"\g<1>bbpd_flag_set", subckt("bbpd_flag"))
    flag, n = re.subn(r"(?im)^(xsp\s.*\s)bbpd_pulse\s*$", r"\g<1>bbpd_pulse_set", flag)
    if n != 1:
        raise BenchError("the detector's flag has no pulse instance xsp")
    for device in ("xnq2", "xpq2"):
        flag = gate(flag, device, "qn", "vdd")
    top = subckt("bbpd")
    held, n = re.subn(r"(?im)^(xfl[rd]\s.*\s)bbpd_flag\s*$", r"\g<1>bbpd_flag_set", top)
    if n != 2:
        raise BenchError(f"the detector has {n} edge flags, not 2")
    return text.replace(top, held) + "\n" + pulse + flag


def bbpd_noise(work, blocks, bias):
    """The detector at its decision point with both edge flags held at their set (flags_set): both pins
    at the level that puts the flags' outputs at the converters' vref = vdd/2 (the two flags are one
    circuit), so both converters and the master latch are balanced. Data path: noise between the master
    latch's outputs over the gain from dtc_out; clock path: noise between the master's clock lines over
    the gain from ref_ck. Returns the pins' level."""
    vdd = loop.corner_value("vdd")
    with open(blocks) as handle:
        held = flags_set(handle.read())
    held_blocks = os.path.join(work, "noise_blocks_flags_set.spice")
    with open(held_blocks, "w") as handle:
        handle.write(held)
    fixture = (loop.bias_part() + loop.ib_diodes(["ib_dco", "ib_div"] + [f"ib_db{k}" for k in range(4)]
                                                  + [f"ib_b{k}" for k in range(8)])
               + "xpd bb ref_ck dtc_out ib_pd vddh vdd 0 bbpd\nCw_bb bb 0 20f\n")
    # the level by bisection of operating points on the two flags alone: a flag's q is two CMOS gates
    # from its pin and drives only gates, and with the bias and the HBTs in the deck an op from scratch
    # found no path at some levels (ss_hot); 26 halvings of 0.6 vdd leave under 0.1 mV at q
    search = (loop.supplies("noise: detector, the flags' level", held_blocks, ())
              + f"Vp p 0 dc {vdd / 2:.4f}\nxflD qd p 0 vdd 0 bbpd_flag_set\nxflR qr p 0 vdd 0 bbpd_flag_set\n"
              + ".options rshunt=1e12\n.control\n"
              + f"set lo = {0.2 * vdd:.4f}\nset hi = {0.8 * vdd:.4f}\nrepeat 26\n"
              + "let mid = ($lo + $hi) / 2\nalter Vp dc = $&mid\nop\nlet q = v(qd)\n"
              + f"if q > {vdd / 2:.4f}\nset hi = \"$&mid\"\nelse\nset lo = \"$&mid\"\nend\nend\n"
              + "let vth = ($lo + $hi) / 2\nset vth_s = \"$&vth\"\necho \"vth_pins = $vth_s\"\n.endc\n.end\n")
    level = read_values(run_deck(work, "bbpd_level", search), ["vth_pins"])["vth_pins"]
    if not 0.2 * vdd < level < 0.8 * vdd:
        raise BenchError(f"the flags switch at {level:.3f} V, outside the supply's middle")
    find = ("op\nlet v_qd = v(xpd.qd)\nlet v_qr = v(xpd.qr)\n"
            + "".join(f'echo "{v} = $&{v}"\n' for v in ("v_qd", "v_qr")))
    for name, driven, out in (("bbpd_data", "dtc_out", "v(xpd.mp,xpd.mn)"),
                              ("bbpd_clock", "ref_ck", "v(xpd.ckp,xpd.ckn)")):
        pins = "".join(f"E_{pin} a_{pin} 0 p 0 1\nVac_{pin} {pin} a_{pin} dc 0 ac {1 if pin == driven else 0}\n"
                       for pin in ("dtc_out", "ref_ck"))
        text = (loop.supplies(f"noise: detector, {name}", held_blocks, ()) + fixture
                + f"* both pins from one level\nVp p 0 dc {level:.9g}\n" + pins
                + bias + ".options rshunt=1e12\n.control\n" + loop.OPTRAN + find
                + noise_control(name, out, f"v({driven})", f"Vac_{driven}") + ".endc\n.end\n")
        out, failure = None, None
        for k, gmin in enumerate(loop.GMIN_LADDER):
            options = ".options rshunt=1e12" + (f" gmin={gmin}" if gmin else "")
            try:
                out = run_deck(work, f"{name}_gmin{k}" if gmin else name,
                               text.replace(".options rshunt=1e12\n", options + "\n", 1))
                break
            except BenchError as err:
                failure = failure or err
        if out is None:
            raise failure
        values = read_values(out, ["v_qd", "v_qr"])
        for key in ("v_qd", "v_qr"):
            if abs(values[key] - vdd / 2) > 0.05 * vdd:
                raise BenchError(f"{name}: the flag's output {key[2:]} rests at {values[key]:.3f} V, off vdd/2")
    return {"dtc_out": level, "ref_ck": level}


def timing_slews(work, blocks, vth_a, vth_ns, vth_pins, bias):
    """Slews at the timing points from one transient of the DTC (driven by the divider's output stage),
    the receiver and the detector: a at inv1's threshold, ns at the comparator's, ref_ck and dtc_out at
    the levels where their edge flags switch, each on its second rising (ns: falling) edge. The transient
    starts from the part's operating point at code TIMING_CODE, found from the part's point at code
    D_OFF, itself found with the ring's bias voltages as node sets (at ss_hot neither point solves on its
    own)."""
    vdd = loop.corner_value("vdd")
    driven = {"vddh", "vdd", "vddl", "ref_in", "src", "refsrc"} | {f"d{i}" for i in range(8)}
    hints = bias
    for name, code in (("timing_op_low", loop.D_OFF), ("timing_op", TIMING_CODE)):
        lines = loop.code_sources(loop.code_map(0, 0, 0, code), [f"d{i}" for i in range(8)])
        part = loop.supplies("noise: timing operating point", blocks, ()) + loop.DRIVE + loop.TIMING + lines
        found = loop.operating_point(work, name, part + "Vrefin ref_in 0 0\n" + hints)
        hints = "".join(f".nodeset v({n})={v:.6g}\n" for n, v in sorted(found.items())
                        if n not in driven and n.rsplit(".", 1)[-1] not in ("t", "dt"))
    initial = os.path.join(work, "timing_initial.spice")
    with open(initial, "w") as handle:
        handle.write("".join(f".ic v({n})={v:.6g}\n" for n, v in sorted(found.items())
                             if n not in driven and n.rsplit(".", 1)[-1] not in ("t", "dt")))
    vectors = ["v(xref.a)", "v(xdtc.ns)", "v(ref_ck)", "v(dtc_out)"]
    text = (loop.supplies("noise: timing slews", blocks, ()) + loop.DRIVE + loop.TIMING + lines
            + loop.ref_source(2e-9) + f".include {initial}\n"
            + ".options method=trap reltol=1e-4 rshunt=1e12\n.tran 2p 14n 0 5p\n.control\n" + loop.OPTRAN
            + "run\n" + loop.WRITE + f"wrdata timing.txt {' '.join(vectors)}\n.endc\n.end\n")
    run_deck(work, "timing", text)
    waves = read_wrdata(os.path.join(work, "timing.txt"), vectors)

    def slew(vector, level, rising):
        times, values = waves[vector]
        t = np.array(times)
        v = np.array(values) * (1 if rising else -1)
        level = level * (1 if rising else -1)
        hits = [i for i in range(1, len(v)) if v[i - 1] < level <= v[i] and t[i] > 10e-9]
        if not hits:
            raise MeasureError(f"{vector} does not cross {abs(level):.3f} V after 10 ns")
        i = hits[0]
        return float((v[i] - v[i - 1]) / (t[i] - t[i - 1]))

    return {"a": slew("v(xref.a)", vth_a, True), "ns": slew("v(xdtc.ns)", vth_ns, False),
            "ref_ck": slew("v(ref_ck)", vth_pins["ref_ck"], True),
            "dtc_out": slew("v(dtc_out)", vth_pins["dtc_out"], True)}


# the bench

def measure(work, band=None, fine=None, points=POINTS, check_points=CHECK_POINTS):
    """The noise block of the model's parameters at the corner signoff set: {"noise": {...},
    "bbpd_noise_rms_s": ..., "notes": {...}}. band and fine default to a search for 2.875 GHz. The
    intermediate figures go to noise_details.json in work."""
    result, details = noise_figures(work, band, fine, points, check_points)
    with open(os.path.join(work, "noise_details.json"), "w") as handle:
        json.dump(details, handle, indent=1)
    return result


def noise_figures(work, band, fine, points=POINTS, check_points=CHECK_POINTS, check_bias=False):
    """(the model's noise block, the intermediate figures)."""
    clock = {}
    started = time.time()
    blocks = loop.blocks_netlist(work, "noise_blocks")
    if band is None or fine is None:
        band, fine, _ = loop.band_search(work, blocks)
        clock["band_search_s"] = time.time() - started
    fine = int(round(fine))

    mark = time.time()
    isf, period, crossings, times, values = ring_isf(work, blocks, band, fine, loop.F_TARGET)
    clock["ring_kicks_s"] = time.time() - mark
    f0 = 1 / period
    cycle, phases = bias_cycle(crossings, times, values, period, points)
    mark = time.time()
    table, totals, freqs, c_node, bias = ring_noise(work, blocks, band, fine, cycle, f0)
    clock["ring_noise_s"] = time.time() - mark
    rows, names, groups, shared = source_table(table, freqs, f0)
    full = combine(isf, phases, rows, shared, groups, freqs)
    # the white part again from the .noise totals, which the elements must add up to
    white_total = dco_phase_noise(isf, phases, source_rows(totals, freqs, f0), [False])[0][0]
    if abs(white_total - full["white_rate"]) > 0.01 * full["white_rate"]:
        raise MeasureError(f"the elements' white parts add up to {full['white_rate']:.4g}, the total's is "
                           f"{white_total:.4g}")

    step = points // check_points
    if step * check_points != points or step < 2:
        raise BenchError(f"the check's {check_points} bias points must be every other (or every n-th) point of {points}")
    check = combine(isf, phases[::step], {key: tuple(part[:, ::step] for part in parts) for key, parts in rows.items()},
                    shared, groups, freqs)
    apart = check["l1mhz_dbc"] - full["l1mhz_dbc"]
    say(f"noise: L(1 MHz) {full['l1mhz_dbc']:.2f} dBc/Hz from {points} bias points, {check['l1mhz_dbc']:.2f} from "
        f"{check_points}: {abs(apart):.2f} dB apart, "
        + (f"within the {CHECK_DB} dB required" if abs(apart) <= CHECK_DB else f"over the {CHECK_DB} dB allowed"))
    l_1mhz, corner = full["l1mhz_dbc"], full["flicker_corner_hz"]
    if check_bias:
        mark = time.time()
        measured, predicted = bias_check(work, blocks, band, fine, cycle, phases, isf, period)
        clock["bias_check_s"] = time.time() - mark
        say(f"noise: {BIAS_STEP * 1e6:g} uA into {BIAS_NODE} moves the ring {measured * 1e-12:.3f} MHz/uA, the ISF's "
            f"mean gives {predicted * 1e-12:.3f} MHz/uA")

    h_rms, h_dc = isf_stats(isf)
    swing = max(max(point["o0p"] for point in cycle) - min(point["o0p"] for point in cycle), 1e-3)
    q_max = c_node * swing / 2

    mark = time.time()
    vth_a = refbuf_noise(work, blocks)
    vth_ns = dtc_noise(work, blocks)
    vth_pins = bbpd_noise(work, blocks, bias)
    slews = timing_slews(work, blocks, vth_a, vth_ns, vth_pins, bias)
    ref_full, ref_band, g_ref = timing_sigma(work, "refbuf_noise", slews["a"])
    dtc_full, dtc_band, g_dtc = timing_sigma(work, "dtc_noise", abs(slews["ns"]))
    data_full, data_band, g_data = timing_sigma(work, "bbpd_data", slews["dtc_out"])
    clock_full, clock_band, g_clock = timing_sigma(work, "bbpd_clock", slews["ref_ck"])
    clock["timing_s"] = time.time() - mark
    bbpd_full = math.hypot(data_full, clock_full)
    bbpd_band = math.hypot(data_band, clock_band)
    clock["total_s"] = time.time() - started

    details = {
        "band": band, "fine": fine, "f_ghz": f0 / 1e9, "isf_rms_rad_per_fc": h_rms * 1e-15,
        "isf_dc_rad_per_fc": h_dc * 1e-15, "gamma_rms": h_rms * q_max, "gamma_dc": h_dc * q_max,
        "c_node_ff": c_node * 1e15, "q_max_fc": q_max * 1e15, "dco_white_rate": full["white"],
        "dco_white_f0_rate": full["white_rate"], "dco_slow_rate_at_offset": full["slow_at_offset"],
        "dco_flicker_rate": full["flicker_rate"], "l1mhz_dbc": l_1mhz, "flicker_corner_hz": corner,
        "ref_fs": ref_full * 1e15, "ref_band_fs": ref_band * 1e15, "dtc_fs": dtc_full * 1e15,
        "dtc_band_fs": dtc_band * 1e15, "bbpd_fs": bbpd_full * 1e15, "bbpd_band_fs": bbpd_band * 1e15,
        "bbpd_data_fs": data_full * 1e15, "bbpd_clock_fs": clock_full * 1e15,
        "slew_a_v_per_ns": slews["a"] * 1e-9, "slew_ns_v_per_ns": slews["ns"] * 1e-9,
        "slew_ref_ck_v_per_ns": slews["ref_ck"] * 1e-9, "slew_dtc_out_v_per_ns": slews["dtc_out"] * 1e-9,
        "gain_refbuf": g_ref, "gain_dtc": g_dtc, "gain_bbpd_data": g_data, "gain_bbpd_clock": g_clock,
        "seconds": clock, "points": points, "check_points": check_points,
        "l1mhz_dbc_check": check["l1mhz_dbc"], "flicker_corner_hz_check": check["flicker_corner_hz"],
        "l1mhz_check_less_full_db": apart, "offset_hz": OFFSET, "sweep_hz": [float(f) for f in freqs],
        "isf": [[x, h] for x, h in sorted(isf)], "sources": full["sources"],
        "rest_elements": [n for n, g in zip(names, groups) if g == "rest"],
        **{f"l1mhz_{g}_dbc": full["sources"][g]["l1mhz_dbc"] for g in GROUPS},
    }
    if check_bias:
        details.update(bias_check_measured_mhz_per_ua=measured * 1e-12, bias_check_predicted_mhz_per_ua=predicted * 1e-12)
    notes = {
        "method": "estimates from sensitivities and device noise (schematic): ngspice has no periodic noise "
                  "analysis and its devices are silent in a transient",
        "dco_l1mhz_dbc": (f"white part of L(1 MHz) at {f0 / 1e9:.4f} GHz (band {band}, fine {fine}, lanes as "
                          f"lane_rc): ISF of o0p from {KICKS} alternating 2 fC kicks against an unkicked run (rms "
                          f"{h_rms * 1e-15:.4g}, dc {h_dc * 1e-15:.3g} rad/fC; Gamma_rms {h_rms * q_max:.3f} with "
                          f"q_max {q_max * 1e15:.1f} fC), o0n's half a cycle on, times every element's short-circuit "
                          f"noise currents into o0p, into o0n and into the pair (.noise, 4 points a decade from "
                          f"f0/1e6 to f0) at {points} even bias points of the cycle, the ring nodes held there: "
                          "the density at f0 with the ISF's square, and the low-frequency density at 1 MHz less its "
                          "1/f part with the ISF's mean (the bias line moves all four stages at once, so its part "
                          f"adds in amplitude); four stages; L = S_phi/2; {check_points} points give "
                          f"{check['l1mhz_dbc']:.2f} dBc/Hz"),
        "dco_flicker_corner_hz": ("offset where the 1/f^3 part meets the white part: every element's 1/f "
                                  "coefficients of the currents into o0p and o0n (.noise at f0/1e6 and f0/1e4, bias "
                                  "points as above), each element one slow process sized by the bias along the "
                                  "cycle and weighted by the ISF's mean, the elements independent, the bias line's "
                                  "in amplitude over the stages"),
        "ref_jitter_rms_s": ("refbuf: noise at inv1's output (self-biased point) integrated 10 kHz to 100 GHz "
                             "(every edge samples it, so it folds into 0 to 50 MHz) over the gain from a and a's "
                             f"slew; 10 kHz to 50 MHz unfolded: {ref_band * 1e15:.1f} fs. The later inverters, "
                             "and the reference source's own noise, are left out"),
        "dtc_noise_rms_s": ("DTC at code 128: noise at the comparator output with ns held at its threshold by the "
                            "ramp's current, integrated 10 kHz to 100 GHz over the gain from ns and the ramp's "
                            f"slew; 10 kHz to 50 MHz unfolded: {dtc_band * 1e15:.1f} fs. Input and output buffers "
                            "are left out"),
        "bbpd_noise_rms_s": ("detector input-referred, the edge flags held at their set and both pins at the "
                             "level, found by bisection, that puts the flags' outputs at vdd/2: data path (flag D, "
                             "converter D and master latch, balanced, at the latch outputs) over dtc_out's slew, and "
                             "clock path (flag R, "
                             "converter R, clock buffer, followers) over ref_ck's slew, both slews at the flags' "
                             "switching level, root-sum-square; the chain's low-frequency gain refers its "
                             "output noise to the pin, so a stage's own noise above the chain's bandwidth is "
                             "left out; 10 kHz to 100 GHz folded; "
                             f"10 kHz to 50 MHz unfolded: {bbpd_band * 1e15:.1f} fs"),
    }
    return ({"noise": {"dco_l1mhz_dbc": l_1mhz, "dco_flicker_corner_hz": corner,
                       "ref_jitter_rms_s": ref_full, "dtc_noise_rms_s": dtc_full},
             "bbpd_noise_rms_s": bbpd_full, "notes": notes}, details)


def main():
    parser = argparse.ArgumentParser(description="bench noise: the noise figures of bench model")
    parser.add_argument("--points", type=int, default=POINTS, help="bias points over the ring's cycle")
    parser.add_argument("--check-points", type=int, default=CHECK_POINTS,
                        help="every other (or every fourth) point: the convergence check")
    parser.add_argument("--bias-check", action="store_true",
                        help="also the slow term's weighting against a DC current into the tail mirror line")
    args = parser.parse_args()
    try:
        work = loop.need("SIGNOFF_DIR")
        result, d = noise_figures(work, None, None, args.points, args.check_points, args.bias_check)
    except (BenchError, MeasureError) as err:
        print(f"noise: {err}", file=sys.stderr)
        return 1
    with open(os.path.join(work, "noise.json"), "w") as handle:
        json.dump({**result, "details": d}, handle, indent=1)
    with open(os.path.join(work, "noise_details.json"), "w") as handle:
        json.dump(d, handle, indent=1)
    figures = {
        "dco_l1mhz_dbc": result["noise"]["dco_l1mhz_dbc"],
        "dco_flicker_corner_khz": result["noise"]["dco_flicker_corner_hz"] / 1e3,
        "l1mhz_check_dbc": d["l1mhz_dbc_check"], "l1mhz_check_less_full_db": d["l1mhz_check_less_full_db"],
        "flicker_corner_check_khz": d["flicker_corner_hz_check"] / 1e3,
        "l1mhz_white_f0_dbc": phase_noise_dbc(d["dco_white_f0_rate"], OFFSET),
        "ref_jitter_fs": result["noise"]["ref_jitter_rms_s"] * 1e15,
        "dtc_noise_fs": result["noise"]["dtc_noise_rms_s"] * 1e15,
        "bbpd_noise_fs": result["bbpd_noise_rms_s"] * 1e15,
        "ref_band_fs": d["ref_band_fs"], "dtc_band_fs": d["dtc_band_fs"], "bbpd_band_fs": d["bbpd_band_fs"],
        "bbpd_data_fs": d["bbpd_data_fs"], "bbpd_clock_fs": d["bbpd_clock_fs"],
        "f_ghz": d["f_ghz"], "band": d["band"], "fine": d["fine"],
        "isf_rms_rad_per_fc": d["isf_rms_rad_per_fc"], "isf_dc_rad_per_fc": d["isf_dc_rad_per_fc"],
        "gamma_rms": d["gamma_rms"], "gamma_dc": d["gamma_dc"], "q_max_fc": d["q_max_fc"],
    }
    for key in ("bias_check_measured_mhz_per_ua", "bias_check_predicted_mhz_per_ua"):
        if key in d:
            figures[key] = d[key]
    for group, part in d["sources"].items():
        if part["l1mhz_dbc"] is None:
            say(f"noise: group {group} holds no element with noise, so it has no L(1 MHz)")
            continue
        figures[f"l1mhz_{group}_dbc"] = part["l1mhz_dbc"]
        figures[f"flicker_corner_{group}_khz"] = part["flicker_corner_hz"] / 1e3
    figures.update({key: value for key, value in d["seconds"].items()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
