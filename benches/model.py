#!/usr/bin/env python3
"""Bench `model`: every block measured at one corner, the loop model's parameter file written from
the results, and the C++ model run on it. A command bench run by signoff."""
import json
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop  # noqa: E402
from loop import BenchError, corner_value, need, run_ngspice, say  # noqa: E402
from meas import fits  # noqa: E402
from meas.cycles import window_frequency  # noqa: E402
from meas.edges import MeasureError, read_wrdata, rising_edges  # noqa: E402

F_REF = 100e6
T_REF = 1 / F_REF
F_LOW, F_MID, F_HIGH = 2.8e9, 2.875e9, 3.0e9
D_OFF = loop.D_OFF
COARSE_BANDS = [0, 21, 42, 63]
# the binary node at seven lines in: units in 0 to 127 share one node, so its frequency is read against
# the count of units and not bit by bit
LINES_IN = 7
COUNTS = [0, 16, 32, 48, 63, 64, 80, 96, 112, 127]
BINARY = [128 * LINES_IN + u for u in COUNTS[1:]]
FINE_CODES = [0, 128 * LINES_IN] + BINARY + [2047]
STEP_TO = 1024
# the lines' weights come from carries read directly (a line's 4.6 MHz step read over a short window
# missed its 40 kHz carry by up to 79 kHz): the lowest, middle and highest line, each pair lo, hi, lo, hi
CARRY_LINES = (1, 8, 15)
# read at tt against the table: two more lines' carries and the binary node's middle at no line
CHECK_STEPS = [(511, 512), (1535, 1536), (63, 64)]
CHECK_SETTLE, CHECK_WINDOW = 6e-9, 3e-9
CHECK_CORNERS = ("tt",)
# a code is read over 1.5 ns (four crossings at 2.75 GHz) from 2.5 ns after its change, a run's last
# code again 4 ns later, and the bits follow a 10 ns pause
SETTLE, WINDOW, LATE, PAUSE = 2.5e-9, 1.5e-9, 4e-9, 10e-9
# a window ends this long before the next change: the lines' 80 ps edges start 40 ps before it, and
# their kick moved the last crossing of a window by up to about 0.1 ps
GUARD = 0.2e-9
MODEL = os.path.join(ROOT, "build", "model", "sprigmodel")
POOL = ThreadPoolExecutor(1)
MODEL_FIGURES = ["fine_step_ratio", "quant_ratio", "sdf_growth_pi", "sdf_growth_pole", "coldstart_us",
                 "relock_us", "relock_from_disturbance_us", "relock_write_us", "bandwidth_mhz",
                 "phase_margin_deg", "jitter_ps", "spur_dbc", "cal_settle_us",
                 "cal_error_rms_ps"]


LAPS = [time.time(), 0.0]


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def lap(stage):
    """Wall and CPU time (this process and its finished ngspice runs) since the last lap."""
    now, cpu = time.time(), cpu_seconds()
    say(f"time: {stage}: {now - LAPS[0]:.0f} s wall, {cpu - LAPS[1]:.0f} s CPU of finished runs")
    LAPS[:] = [now, cpu]


def figure(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}", flush=True)


# instances by port name, so a block that gains a port keeps its wiring

def subckt_ports(netlist, cell):
    with open(netlist) as handle:
        text = handle.read()
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+((?:.*\n\+.*)*.*)$", text)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    words = match.group(1).replace("\n+", " ").split()
    return [w for w in words if "=" not in w and w.lower() != "params:"]


def instance(netlist, name, cell, nets):
    """An instance line of cell with nets given by port name; a port the bench does not know fails,
    except a divider's reset, which is held low."""
    wires = []
    for port in subckt_ports(netlist, cell):
        if port in nets:
            wires.append(nets[port])
        elif cell == "div" and port == "rst":
            wires.append("0")
        else:
            raise BenchError(f"the bench does not wire port {port} of {cell}")
    return f"{name} {' '.join(wires)} {cell}\n"


# the ring

def ring_crossings(work, blocks, name, segments):
    """The ring deck of the loop bench through (band, fine, duration) segments; the ring's rising
    crossings (cubic) and each segment's start."""
    loop.ring_run(work, blocks, name, [(b, f, d, 0.0) for b, f, d in segments])
    waves = read_wrdata(os.path.join(work, name + ".txt"), ["v(o0p)", "v(o0n)"])
    times, high = waves["v(o0p)"]
    low = waves["v(o0n)"][1]
    crossings = fits.rising_crossings(times, [a - b for a, b in zip(high, low)])
    starts, t = [], 0.0
    for _, _, duration in segments:
        starts.append(t)
        t += duration
    return crossings, starts


def coarse_bands(work, blocks):
    """The bands of COARSE_BANDS at fine 0 (up) and 2047 (down); each frequency is the slope of the
    crossings over the last part of its segment."""
    segments, windows = [], []
    # band 0 runs at 1.65 GHz at ss_hot: its windows hold four crossings
    for band in COARSE_BANDS:
        first = band == COARSE_BANDS[0]
        segments.append((band, 0, 10.6e-9 if first else 4.5e-9))
        windows.append(2.6e-9 if first else 2e-9)
    for k, band in enumerate(reversed(COARSE_BANDS)):
        # every fine node switches at once: its bias takes several ns to recover
        segments.append((band, 2047, 8e-9 if k == 0 else (5.1e-9 if band == 0 else 4.5e-9)))
        windows.append(2.6e-9 if band == 0 else 2e-9)
    crossings, starts = ring_crossings(work, blocks, "coarse", segments)
    low, high = {}, {}
    for (band, fine, duration), start, window in zip(segments, starts, windows):
        f = window_frequency(crossings, start + duration - window - GUARD, start + duration - GUARD)
        (low if fine == 0 else high)[band] = f
    return low, high


def pair_segments(band, pair):
    return [(band, code, CHECK_SETTLE + CHECK_WINDOW + GUARD, [(CHECK_SETTLE, CHECK_SETTLE + CHECK_WINDOW)])
            for code in pair + pair]


def pair_step(readings):
    """A step read as lo, hi, lo, hi: the first reading still holds the tail of the step before the
    pair, and the mean of the down and up steps after it cancels a reading's lag."""
    _, high1, low2, high2 = readings
    return ((high1 - low2) + (high2 - low2)) / 2


def fine_segments(bands, middle, check):
    """(band, code, duration, windows) a code. The bands other than the middle one at fine 0 and 2047
    (their ends), then the middle band: fine 0 after the band change, seven lines, a pause, the binary
    units added by COUNTS (each read early, the last again once settled, which gives the share of a
    step still to come at the early window), fine 2047 and its step to STEP_TO (the settling), then the
    carries of CARRY_LINES and, with check, the pairs of CHECK_STEPS."""
    early = (SETTLE, SETTLE + WINDOW)
    late = (SETTLE + LATE, SETTLE + LATE + WINDOW)
    segments = []
    ends = [band for band in bands if band != middle]
    for k, band in enumerate(ends):
        # the ring starts in the first; fine 2047 moves every node at once, whose bias recovers slowly
        start = 10e-9 if k == 0 else 2.5e-9
        segments.append((band, 0, start + 2e-9 + GUARD, [(start, start + 2e-9)]))
        segments.append((band, 2047, 8e-9, [(5.8e-9, 7.8e-9)]))
    for code in FINE_CODES:
        windows = [early]
        if code == 0:
            start = 8e-9 if ends else 10e-9
            windows = [(start, start + WINDOW)]
        elif code == 128 * LINES_IN:
            # the binary steps are small: the lines' slow tails go first
            windows = [(PAUSE, PAUSE + WINDOW)]
        elif code == BINARY[-1]:
            windows = [early, late]
        elif code == 2047:
            windows = [(5.8e-9, 7.8e-9)]
        segments.append((middle, code, windows[-1][1] + GUARD, windows))
    segments.append((middle, STEP_TO, 5e-9, []))
    for k in CARRY_LINES:
        segments += pair_segments(middle, (128 * k - 1, 128 * k))
    for pair in CHECK_STEPS if check else []:
        segments += pair_segments(middle, pair)
    return segments


def fine_tables(work, blocks, bands, middle, check):
    """The middle band's fine table from its binary node and carries, the other bands' ends ({band:
    (fine 0, fine 2047)}), the settling after the step and, with check, the steps of CHECK_STEPS read
    directly ({(lo, hi): Hz})."""
    segments = fine_segments(bands, middle, check)
    crossings, starts = ring_crossings(work, blocks, "fine", [(b, c, d) for b, c, d, _ in segments])
    read, pairs, ends, settle = {}, [], {}, None
    for (band, code, duration, windows), start in zip(segments, starts):
        if not windows:
            settle = fits.step_settling(crossings, start, start - WINDOW - 1e-9, start + duration)
            continue
        readings = [window_frequency(crossings, start + w0, start + w1) for w0, w1 in windows]
        if band != middle:
            ends.setdefault(band, {})[code] = readings[0]
        elif settle is not None:
            pairs.append(readings[0])
        else:
            read[code] = readings
    if settle is None:
        raise BenchError("the settling step was not run")
    steps = [pair_step(pairs[4 * k:4 * k + 4]) for k in range(len(pairs) // 4)]
    carries = dict(zip(CARRY_LINES, steps))
    direct = dict(zip(CHECK_STEPS if check else [], steps[len(CARRY_LINES):]))
    f_in = read[128 * LINES_IN][-1]
    run, share = fits.settled_run(f_in, [read[c][0] for c in BINARY], read[BINARY[-1]][-1])
    say(f"fine band {middle}: share of a binary step still to come after {SETTLE * 1e9:g} ns: {share:.4f}; "
        "carries " + ", ".join(f"line {k}: {c / 1e3:.1f} kHz" for k, c in carries.items()))
    df = [0.0] + [f - f_in for f in run]
    table = {"band": middle, **fits.carry_table(f_in, LINES_IN, COUNTS, df, carries),
             "f0_measured_hz": read[0][0], "f2047_hz": read[2047][0]}
    ends = {band: (pair[0], pair[2047]) for band, pair in ends.items()}
    return table, ends, settle, direct


# the DTC

def dtc_table(work, blocks, netlist):
    """Delay of each code 0 to 255 from the DTC's input to its output (vdd/2 to vdd/2), driven by the
    divider's output stage and loaded as in the top: the method of benches/dtc.sp, one code a reference
    period, the code written 7 ns after the previous edge. Steps of 20 ps at most (10 in dtc.sp): the
    table moved 0.17 ps at most at 25 ps, at half the run time."""
    vdd = corner_value("vdd")
    t0, tcode = 25e-9, 7e-9
    lines = "".join(f"vd{k} d{k} 0 pulse(0 {{vdd}} {t0 + ((1 << k) - 1) * T_REF + tcode + k * 1e-12:.6e} 80p 80p "
                    f"{(1 << k) * T_REF - 80e-12:.6e} {(2 << k) * T_REF:.6e})\n" for k in range(8))
    text = (f"model: DTC table\n.include {need('SIGNOFF_HEADER')}\n.include {blocks}\n"
            "vdd vdd 0 {vdd}\n"
            f"vsrc src 0 pulse(0 {{vdd}} {t0 - 2 * T_REF:.6e} 100p 100p 2.67n {T_REF:.6e})\n"
            "xf1n f1 src 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u\n"
            "xf1p f1 src vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u\n"
            "xf2n in f1 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u\n"
            "xf2p in f1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u\n"
            "cwin in 0 5f\n" + lines
            + instance(netlist, "xdtc", "dtc", {"out": "out", "in": "in", "vdd": "vdd", "vss": "0",
                                                 **{f"d{k}": f"d{k}" for k in range(8)}})
            + "cload out 0 20f\n"
            + f".options method=trap reltol=1e-4\n.tran 1p {t0 + 256.5 * T_REF:.6e} 0 20p\n.control\nrun\n"
            + loop.WRITE + "wrdata dtc.txt v(in) v(out)\n.endc\n.end\n")
    run_ngspice(work, "dtc", text)
    waves = read_wrdata(os.path.join(work, "dtc.txt"), ["v(in)", "v(out)"])
    ins = rising_edges(*waves["v(in)"], vdd / 2, 0.1 * vdd)
    outs = rising_edges(*waves["v(out)"], vdd / 2, 0.1 * vdd)
    return fits.code_delays(ins, outs, t0, T_REF, 256)


# the divider

# the divider's reset falls here (its 50% point); the first div_out edge after it comes nine ring
# edges after the edge that restarts the cells
RELEASE, RELEASE_EDGES = 6.1e-9, 9


def ring_current(name, node, edges, half, amps=0.85e-3, ramp=100e-12):
    """A fixture ring node's switched current: on for the half period from each of `edges`."""
    points = ["0 0"]
    for t, h in zip(edges, half):
        points += [f"{t:.6e} 0", f"{t + ramp:.6e} {amps:.4g}", f"{t + h:.6e} {amps:.4g}", f"{t + h + ramp:.6e} 0"]
    return f"{name} {node} 0 pwl(" + " ".join(points) + ")\n"


def divider_timing(work, blocks, netlist):
    """The divider at N = 28 on fixture ring nodes, first at 2.875 GHz, then at 2.5 GHz: the delay from
    the ring's edge to div_out rising (its whole cycles fixed by the two frequencies, since the
    delay after the latest ring edge moves with the period) and div_out's high time at 2.875 GHz."""
    periods = (1 / F_MID, 1 / 2.5e9)
    switch, end = 33e-9, 58e-9
    starts, t = [], 2e-9
    while t < end:
        period = periods[0] if t < switch else periods[1]
        starts.append((t, period))
        t += period
    reset = "rst" in subckt_ports(netlist, "div")
    p_edges = [t for t, _ in starts]
    n_edges = [t + period / 2 for t, period in starts]
    halves = [period / 2 for _, period in starts]
    text = (f"model: divider delay\n.include {need('SIGNOFF_HEADER')}\n.include {blocks}\n"
            "* every supply but the bias's rises from 0: the latches and TSPC nodes need the ramp\n"
            "Vring vring 0 pwl(0 0 2n {vddh})\nVh vh 0 pwl(0 0 2n {vddh})\nVd vd 0 pwl(0 0 2n {vdd})\n"
            "Vbh vbh 0 {vddh}\nVbd vbd 0 {vdd}\n"
            + instance(netlist, "xbias", "bias", {
                "ib_dco": "u0", "ib_div": "ibdiv", "ib_pd": "u1", "ib_divbuf0": "ibdb",
                **{f"ib_divbuf{k}": f"u{k + 1}" for k in range(1, 4)},
                **{f"ib_buf{k}": f"u{k + 5}" for k in range(8)}, "vddh": "vbh", "vdd": "vbd", "vss": "0"})
            + loop.ib_diodes([f"u{k}" for k in range(13)])
            + "* a ring node pair: a DCO stage's loads, 0.85 mA switched with 100 ps ramps\n"
            + "XRrp vring rp 0 rppd w=2u l=2.76u\nXRrn vring rn 0 rppd w=2u l=2.76u\n"
            + ring_current("Iswp", "rp", p_edges, halves) + ring_current("Iswn", "rn", n_edges, halves)
            + instance(netlist, "xdb", "divbuf", {"outp": "ckp", "outn": "ckn", "inp": "rp", "inn": "rn",
                                                  "ib": "ibdb", "vddh": "vh", "vss": "0"})
            + "Cwp ckp 0 6f\nCwn ckn 0 6f\n"
            + instance(netlist, "xdiv", "div", {"div_out": "do", "ck8": "ck8", "ckp": "ckp", "ckn": "ckn",
                                                 "p3": "vd", "p2": "vd", "p1": "0", "p0": "0", "ib": "ibdiv",
                                                 "rst": "rst", "vddh": "vh", "vdd": "vd", "vss": "0"})
            + (f"* reset held through the supply ramp, released between two ring edges\n"
               f"Vrst rst 0 pwl(0 0 2n {{vdd}} {RELEASE - 40e-12:.6e} {{vdd}} {RELEASE + 40e-12:.6e} 0)\n"
               if reset else "")
            + "Cdo do 0 15f\nCck8 ck8 0 30f\n"
            + f".options method=trap reltol=1e-4\n.tran 5p {end:.6e} 0 7p\n.control\nrun\n" + loop.WRITE
            + "wrdata div.txt v(rp) v(rn) v(do)\n.endc\n.end\n")
    run_ngspice(work, "div", text)
    waves = read_wrdata(os.path.join(work, "div.txt"), ["v(rp)", "v(rn)", "v(do)"])
    vdd = corner_value("vdd")
    times, p = waves["v(rp)"]
    ring = rising_edges(times, [a - b for a, b in zip(p, waves["v(rn)"][1])], 0.0, 0.05)
    div_t, div_v = waves["v(do)"]
    rises = rising_edges(div_t, div_v, vdd / 2, 0.1 * vdd)
    falls = rising_edges(div_t, [-v for v in div_v], -vdd / 2, 0.1 * vdd)
    results = []
    for (t0, t1), period in zip(((12e-9, switch), (switch + 3e-9, end)), periods):
        results.append(fits.divider_edges(ring, [t for t in rises if t0 < t < t1],
                                          [t for t in falls if t0 < t < t1 + 5e-9], period, 28))
    delay = fits.whole_delay(results[0]["residue"], periods[0], results[1]["residue"], periods[1])
    release = fits.release_time(ring, rises, RELEASE, delay, periods[0], RELEASE_EDGES) if reset else None
    return delay, results[0]["high"], release


# the detector

def detector_deck(blocks, netlist, pulses, high, cycles, code, initial, steps=""):
    """Reference receiver and detector with the DTC at `code` driven by the divider's output stage,
    whose input rises at each of `pulses` and stays high for `high`, started from `initial` (the loop
    bench's operating point of the same part: at ss_hot the deck finds none on its own)."""
    vdd = corner_value("vdd")
    points = ["0 0"]
    for t in pulses:
        points += [f"{t - 25e-12:.6e} 0", f"{t + 25e-12:.6e} {vdd:.4g}",
                   f"{t + high - 25e-12:.6e} {vdd:.4g}", f"{t + high + 25e-12:.6e} 0"]
    codes = loop.code_map(0, 0, 12, code)
    return (f"model: detector sweep\n.include {need('SIGNOFF_HEADER')}\n.include {blocks}\n"
            "Vh vddh 0 {vddh}\nVd vdd 0 {vdd}\n" + loop.ref_source(0.5e-9)
            + instance(netlist, "xref", "refbuf", {"ref_ck": "ref_ck", "ref_in": "ref_in", "vdd": "vdd", "vss": "0"})
            + "Cw_ref_ck ref_ck 0 20f\n"
            + "Vsrc src 0 pwl(" + " ".join(points) + ")\n"
            + "xsn a src 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u\n"
            "xsp a src vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u\n"
            "xon div_out a 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u\n"
            "xop div_out a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u\n"
            "Cw_div_out div_out 0 4f\n"
            + loop.code_sources(codes, [f"d{i}" for i in range(8)])
            + instance(netlist, "xdtc", "dtc", {"out": "dtc_out", "in": "div_out", "vdd": "vdd", "vss": "0",
                                                 **{f"d{k}": f"d{k}" for k in range(8)}})
            + "Cw_dtc_out dtc_out 0 4f\n"
            + instance(netlist, "xpd", "bbpd", {"bb": "bb", "ref_ck": "ref_ck", "dtc_out": "dtc_out", "ib": "ib_pd",
                                                 "vddh": "vddh", "vdd": "vdd", "vss": "0"})
            + "Cw_bb bb 0 22f\n"
            + "* ib_pd's wiring as in the top and in R5: without it the bias diode stalled trap at tt\n"
            + "Cw_ib_pd ib_pd 0 40f\n"

            + instance(netlist, "xbias", "bias", {
                "ib_dco": "u0", "ib_div": "u1", "ib_pd": "ib_pd", **{f"ib_divbuf{k}": f"u{k + 2}" for k in range(4)},
                **{f"ib_buf{k}": f"u{k + 6}" for k in range(8)}, "vddh": "vddh", "vdd": "vdd", "vss": "0"})
            + loop.ib_diodes([f"u{k}" for k in range(14)])
            + f".include {initial}\n"
            + "* 0.01 fF on every node: without it a latch deciding on a dtc_out edge stalled the step (tt at\n"
            + "* reltol 1e-4, ss_hot at the default reltol from the part's operating point)\n"
            + f".options method=trap rshunt=1e12 cshunt=1e-17 reltol=1e-4{steps}\n"
            + f".control\n{loop.OPTRAN}tran 2p {0.5e-9 + (cycles + 0.5) * T_REF:.6e} 0 20p\n" + loop.WRITE
            + "wrdata pd.txt v(ref_ck) v(dtc_out) v(bb)\n.endc\n.end\n")


def detector_run(work, blocks, netlist, name, leads, high, shift, initial, warm=6):
    """One run: warm-up cycles, then cycle k (k >= warm) planned with the dtc_out lead leads[k - warm]
    (shift: the pins' lead less the planned one, from an earlier run). Returns [(lead, bb)] as read at
    the pins, bb taken 2 ns after each reference edge."""
    vdd = corner_value("vdd")
    # the source's edge reaches dtc_out about the DTC's delay later; the receiver's own is in shift
    base = 0.5e-9 + 62.5e-12
    plan = [2e-9] * warm + list(leads)
    pulses = [base + (k + 1) * T_REF - lead - shift for k, lead in enumerate(plan)]
    for a, b in zip(pulses, pulses[1:]):
        if b - a < high + 0.5e-9:
            raise BenchError("the detector sweep's pulses overlap")
    text = detector_deck(blocks, netlist, pulses, high, len(plan) + 1, D_OFF, initial)
    try:
        run_ngspice(work, name, text)
    except BenchError as error:
        # ff at 125 C: the bias diode stalled trap at 81 ns; shorter steps and more iterations ran
        if "timestep too small" not in str(error).lower():
            raise
        say(f"{name}: time step too small, run again with trtol=1 and itl4=200")
        run_ngspice(work, name + "_short", detector_deck(blocks, netlist, pulses, high, len(plan) + 1, D_OFF,
                                                          initial, " trtol=1 itl4=200"))
    waves = read_wrdata(os.path.join(work, "pd.txt"), ["v(ref_ck)", "v(dtc_out)", "v(bb)"])
    os.replace(os.path.join(work, "pd.txt"), os.path.join(work, name + ".txt"))
    ref = rising_edges(*waves["v(ref_ck)"], vdd / 2, 0.1 * vdd)
    dtc = rising_edges(*waves["v(dtc_out)"], vdd / 2, 0.1 * vdd)
    times, bb = waves["v(bb)"]
    targets = [base + (k + 1) * T_REF for k in range(warm, len(plan))]
    return fits.detector_decisions(targets, leads, ref, dtc, times, bb, vdd / 2, 2e-9, T_REF)


def detector(work, blocks, netlist, high, dtc_delay, initial):
    """Offset (the lead at which bb changes from 0 to 1) and lead window (the largest lead still read as
    a lead). A coarse run over the whole period, then a fine run around both changes."""
    shift = dtc_delay
    coarse = [0.25e-9 + 0.5e-9 * k for k in range(19)]
    pairs = detector_run(work, blocks, netlist, "pd_coarse", coarse, high, shift, initial)
    # the pins' lead against the plan: the receiver's delay, the stage's and the DTC's
    shift -= sum(lead - plan for (lead, _), plan in zip(pairs, coarse)) / len(coarse)
    edge = fits.lead_window([lead for lead, _ in pairs], [bit for _, bit in pairs])
    zero = [1e-12 * k for k in range(-8, 9)]
    window = [edge + 40e-12 * k for k in range(-7, 8)]
    pairs = detector_run(work, blocks, netlist, "pd_fine", zero + window, high, shift, initial)
    near = pairs[:len(zero)]
    far = pairs[len(zero):]
    offset, mixed = fits.detector_offset([lead for lead, _ in near], [bit for _, bit in near])
    window = fits.lead_window([lead for lead, _ in far], [bit for _, bit in far])
    return offset, mixed, window


# noise and the model

def noise(work, band, fine):
    """The noise section of benches/model_noise.py at the band and fine code used for 2.875 GHz."""
    path = os.path.join(ROOT, "benches", "model_noise.py")
    if not os.path.exists(path):
        raise BenchError("benches/model_noise.py is missing: the DCO, reference, DTC and detector noise are "
                         "not measured, so no parameter file is written")
    import model_noise
    return model_noise.measure(work, band, fine)


def run_model(params):
    if not os.access(MODEL, os.X_OK):
        raise BenchError(f"{os.path.relpath(MODEL, ROOT)} is missing: build it with `make model`")
    result = subprocess.run([MODEL, params, "--seed", "1"], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"the model failed (exit {result.returncode}): {result.stderr.strip()[:500]}")
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if not match:
            say(f"model: {line}")
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError as err:
            raise BenchError(f"the model printed {line!r}") from err
    missing = [name for name in MODEL_FIGURES if name not in values]
    if missing:
        raise BenchError("the model printed no " + ", ".join(missing))
    return values


def main():
    began = time.time()
    work = need("SIGNOFF_DIR")
    netlist = need("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    os.makedirs(work, exist_ok=True)
    blocks = loop.blocks_netlist(work, "blocks")
    notes = {}

    # two runs at once in a fixed order: the DTC table and then the fine run in the background, the
    # coarse bands, the divider, the detector and the noise in front
    LAPS[:] = [time.time(), cpu_seconds()]
    table = POOL.submit(dtc_table, work, blocks, netlist)
    low, high = coarse_bands(work, blocks)
    lap("coarse bands")
    curve_low, curve_high = fits.band_curve(low), fits.band_curve(high)
    middle = fits.band_for(curve_low, curve_high, F_MID)
    used = [middle]
    for f, end in ((F_LOW, 0), (F_HIGH, 63)):
        try:
            used.append(fits.band_for(curve_low, curve_high, f))
        except MeasureError:
            # the band curve misses this end of the range: the last band there is measured
            say(f"{corner}: no band holds {f / 1e9:g} GHz, band {end} is measured in its place")
            used.append(end)
    bands = sorted(set(used))
    say(f"{corner}: coarse " + ", ".join(f"{b}: {low[b] / 1e9:.4f}/{high[b] / 1e9:.4f}" for b in COARSE_BANDS)
        + f" GHz; bands {bands} measured, the staircase in {middle} for {F_MID / 1e9} GHz")
    check = corner in CHECK_CORNERS
    ring = POOL.submit(fine_tables, work, blocks, bands, middle, check)

    div_delay, div_high, div_release = divider_timing(work, blocks, netlist)
    lap("divider")
    delays = table.result()
    lap("dtc table (background)")
    inl, lsb, first, last = fits.dtc_inl(delays, D_OFF, F_LOW)
    figure("dtc_lsb_ps", lsb * 1e12)
    figure("dtc_range_ps", (delays[255] - delays[0]) * 1e12)
    figure("dtc_inl_ps", inl * 1e12)
    figure("dtc_inl_last_code", last)
    notes["dtc"] = ("benches/dtc.sp's method: the divider's output stage drives the DTC, 20 fF load, one code a "
                    f"reference period; dtc_inl_ps is the gain-offset fit's largest error over codes {first} to {last}")

    figure("div_delay_ps", div_delay * 1e12)
    figure("div_high_ns", div_high * 1e9)
    if div_release is not None:
        figure("div_release_ps", div_release * 1e12)
    notes["div"] = ("the divider at N = 28 on a fixture ring node pair (a DCO stage's loads, 0.85 mA switched), at "
                    "2.875 GHz and then at 2.5 GHz: the delay from the ring's crossing to div_out rising, its whole "
                    "cycles fixed by the two periods; the high time at 2.875 GHz; with a reset port, the release: "
                    f"from the reset's fall to the middle of the ring period that ends at the edge {RELEASE_EDGES} "
                    "ring edges before the one that the first div_out edge follows")

    share = (F_MID - curve_low[middle]) / (curve_high[middle] - curve_low[middle])
    # the detector's start needs the timing part alone
    fine = int(round(2047 * share))
    initial = loop.initial_conditions(work, blocks, middle, fine, divider=False)["timing_part"]
    offset, mixed, window = detector(work, blocks, netlist, div_high, delays[D_OFF], initial)
    lap("detector")
    figure("bbpd_offset_ps", offset * 1e12)
    figure("bbpd_mixed_ps", mixed * 1e12)
    figure("bbpd_lead_window_ns", window * 1e9)
    notes["bbpd"] = ("reference receiver, the divider's output stage at div_out's high time, the DTC at code "
                     f"{D_OFF} and the detector: dtc_out's lead swept in 1 ps steps through zero (offset: the lead "
                     "where bb turns 1, the middle of the span where it reads either way with the previous "
                     "decision) and across the period (lead window: the largest lead still read as one)")

    missing = None
    try:
        measured = noise(work, middle, fine)
    except BenchError as err:
        if os.path.exists(os.path.join(ROOT, "benches", "model_noise.py")):
            raise
        missing = err
    lap("noise")

    mid, ends, settle, direct = ring.result()
    lap("fine run (background)")
    ends[middle] = (mid["f0_measured_hz"], mid["f2047_hz"])
    for band, (f0, f2047) in ends.items():
        low[band], high[band] = f0, f2047
    curve_low, curve_high = fits.band_curve(low), fits.band_curve(high)
    delay, tau, step_hz, _ = settle
    figure("band_2875", middle)
    figure("fine_range_mhz", (mid["f2047_hz"] - mid["f0_measured_hz"]) / 1e6)
    figure("therm_step_mhz", sum(mid["therm_hz"]) / 15 / 1e6)
    figure("fine_step_max_khz", fits.largest_step(mid) / 1e3)
    curve = fits.fine_curve(mid)
    for k in CARRY_LINES:
        figure(f"fine_carry_{k}_khz", (curve[128 * k] - curve[128 * k - 1]) / 1e3)
    # the table's ends, built from the binary node and the carries, against the ends read
    figure("fine_f0_error_khz", (curve[0] - mid["f0_measured_hz"]) / 1e3)
    figure("fine_f2047_error_khz", (curve[2047] - mid["f2047_hz"]) / 1e3)
    errors = []
    for low_code, high_code in CHECK_STEPS if check else []:
        fitted = curve[high_code] - curve[low_code]
        errors.append(abs(fitted - direct[(low_code, high_code)]))
        figure(f"fine_step_{low_code}_khz", direct[(low_code, high_code)] / 1e3)
        figure(f"fine_step_{low_code}_fit_khz", fitted / 1e3)
    if errors:
        figure("fine_check_error_khz", max(errors) / 1e3)
    # other bands take the middle band's steps scaled by the square of the mid frequencies
    spans = []
    for band, (f0, f2047) in ends.items():
        if band == middle:
            continue
        ratio = (f0 + f2047) / (curve[0] + curve[2047])
        spans.append((ratio ** 2 * (curve[2047] - curve[0])) / (f2047 - f0) - 1)
    if spans:
        figure("fine_span_scaled_error_pct", 100 * max(spans, key=abs))
    figure("dco_settle_delay_ps", delay * 1e12)
    figure("dco_settle_tau_ps", tau * 1e12)
    notes["dco"] = (f"ring deck of the loop bench (every load the ring sees), trap at {loop.TRAN_STEP}, crossings "
                    f"by inverse cubic; bands {COARSE_BANDS} and {bands} at fine 0 and 2047 measured, "
                    f"the period a cubic in band between them; in band {middle} the binary node read at "
                    f"{LINES_IN} lines in at {COUNTS} units after a pause, each read over {WINDOW * 1e9:g} ns from "
                    f"{SETTLE * 1e9:g} ns after its change and corrected for the share of a step still to come there "
                    "(the share that brings the run to a settled reading of its last code), a polynomial of degree "
                    f"{fits.DEGREE} in the units, scaled by (f / f_measured)^2 at other lines; the carries from "
                    f"127 x k to 128 x k at lines {list(CARRY_LINES)} read directly (lo, hi, lo, hi, "
                    f"{CHECK_WINDOW * 1e9:g} ns windows from {CHECK_SETTLE * 1e9:g} ns), a quadratic in the line, "
                    "every line's weight its carry plus the binary span below it (every line is the same cell); "
                    "other bands scaled from it; settling from a step "
                    f"of fine 2047 to {STEP_TO} in band {middle} ({step_hz / 1e6:.1f} MHz), a delay then first order "
                    "with a free phase jump")

    params = {
        "corner": corner, "source": "schematic", "f_ref_hz": F_REF,
        "dco": {
            "band_f0_hz": curve_low, "band_f2047_hz": curve_high,
            "band_measured": sorted(low),
            "fine": [{k: mid[k] for k in ("band", "f0_hz", "therm_hz", "binary")}],
            "settle_delay_s": delay, "settle_tau_s": tau,
        },
        "div": {"delay_s": div_delay, "high_s": div_high,
                **({"release_s": div_release} if div_release is not None else {})},
        "dtc": {"delay_s": delays},
        "bbpd": {"offset_s": offset, "noise_rms_s": None, "lead_window_s": window},
        "noise": None,
        "notes": notes,
    }
    partial = os.path.join(work, "model_params.partial.json")
    with open(partial, "w") as handle:
        json.dump(params, handle, indent=1)
    if missing:
        raise missing
    params["bbpd"]["noise_rms_s"] = measured["bbpd_noise_rms_s"]
    params["noise"] = {k: measured["noise"][k] for k in ("dco_l1mhz_dbc", "dco_flicker_corner_hz",
                                                          "ref_jitter_rms_s", "dtc_noise_rms_s")}
    notes.update({f"noise {k}": v for k, v in measured.get("notes", {}).items()})
    path = os.path.join(work, "model_params.json")
    with open(path, "w") as handle:
        json.dump(params, handle, indent=1)
    os.remove(partial)
    figure("measure_minutes", (time.time() - began) / 60, 3)
    figure("measure_cpu_minutes", cpu_seconds() / 60, 3)

    for name, value in run_model(path).items():
        figure(name, value, 8)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, OSError, KeyError) as err:
        print(f"model bench failed: {err}", file=sys.stderr)
        for running in list(loop.Ngspice.running):
            running.process.kill()
        POOL.shutdown(wait=False)
        sys.exit(1)
