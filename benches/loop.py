#!/usr/bin/env python3
"""Bench `loop`: the closed loop at one corner in the two-run form, a command bench run by signoff."""
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from meas import fits  # noqa: E402
from meas.cycles import (agreement, code_step, count_errors, cycle_counts, model_step, read_errors,  # noqa: E402
                         sign_errors, standin_offset_codes, switching_point, table_frequency,
                         window_frequency)
from meas.edges import (MeasureError, peak_abs_error, phase_errors, read_wrdata,  # noqa: E402
                        rising_edges, settled_cycle)

F_REF = 100e6
T_REF = 1 / F_REF
F_TARGET = 2.875e9
FCW = 28.75
PHASE0 = 50e-12            # settling run: DTC output 50 ps behind the reference
STEP = 20e-12              # transistor run: phase step on top of the settled phase
LAST = 40                  # cycles judged
TRACK_SETTLE = 16          # tracking cycles before the judged window opens
SPAN_MAX = 300             # bound of the settling run, reference cycles
TEN = 10                   # transistor run, judged cycles
RST_CYCLES = 1
FIRST = RST_CYCLES + 2     # reference edge of the first decision the filter acts on
D_OFF = 4
A_SH = 1
SIGMA_T = 3e-12            # budgeted rms time error at the detector
F_U = 2.03e6               # unity-gain frequency the gains are set for
REF_T0 = 2e-9
TRAN_STEP = "7p"          # 50 steps a DCO cycle; every run with a ring in it takes the same step
BLOCKS = ["bias", "dco", "divbuf", "phbuf", "div", "dtc", "bbpd", "refbuf"]
STANDINS = ["dco", "divbuf", "phbuf", "div"]
CODE_LINES = (["cb%d" % i for i in range(5, -1, -1)] + ["ft%d" % i for i in range(14, -1, -1)]
              + ["fb%d" % i for i in range(6, -1, -1)] + ["p%d" % i for i in range(3, -1, -1)]
              + ["d%d" % i for i in range(7, -1, -1)])
LOOP_VECTORS = ["v(ref_ck)", "v(xtop.dtc_out)", "v(bb)"]


class BenchError(Exception):
    pass


def need(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this bench through signoff")
    return value


def corner_value(name):
    value = os.environ.get("SIGNOFF_" + name.upper())
    if value:
        return float(value)
    with open(need("SIGNOFF_HEADER")) as handle:
        match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*([0-9.eE+-]+)", handle.read())
    if not match:
        raise BenchError(f"the corner gives no {name}")
    return float(match.group(1))


def say(text):
    print(text, file=sys.stderr, flush=True)


# netlists and decks

def blocks_netlist(work, name, standins=None):
    """The corner's block netlist, with the blocks named in standins ({block: {param: value}}) swapped
    for the stand-ins of benches/behav, each parameter given set in its fixture."""
    with open(need("SIGNOFF_NETLIST")) as handle:
        text = handle.read()
    for block, params in (standins or {}).items():
        text = re.sub(rf"(?ims)^\.subckt\s+{block}\b.*?^\.ends\b[^\n]*\n", "", text)
        with open(os.path.join(ROOT, "benches", "behav", block + ".sp")) as handle:
            fixture = handle.read()
        for key, value in params.items():
            fixture, n = re.subn(rf"(?<=[\s+]){key}=\S+", f"{key}={value:.9g}", fixture, count=1)
            if n != 1:
                raise BenchError(f"the {block} stand-in has no parameter {key}")
        text += "\n" + fixture
    path = os.path.join(work, name + ".spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def supplies(title, blocks, fixtures=("lane_rc",), ramp=False):
    lines = [title, f".include {need('SIGNOFF_HEADER')}", f".include {blocks}",
             f".include {os.path.join(ROOT, 'circuits', 'sprigclk_analog.sp')}"]
    lines += [f".include {os.path.join(ROOT, 'benches', name + '.sp')}" for name in fixtures]
    on = (lambda v: f"pwl(0 0 1n {{{v}}})") if ramp else (lambda v: f"{{{v}}}")
    lines += [f"Vvddh vddh 0 {on('vddh')}", f"Vvdd vdd 0 {on('vdd')}",
              "* the lanes' samplers on their own supply, which follows vddh as the receiver's rail does",
              f"Vvddl vddl 0 {on('vddh')}"]
    return "\n".join(lines) + "\n"


TOP = ("xtop ref_in " + " ".join(CODE_LINES) + " bb ref_ck ck8 div_rst "
       + " ".join(f"ph{k}p ph{k}n" for k in range(8)) + " vddh vdd 0 sprigclk_analog\n"
       + "* the divider's reset held low: the runs start from the divider's running state\n"
       + "Vdiv_rst div_rst 0 0\n"
       + "".join(f"xl{k} ph{k}p ph{k}n vddl 0 lane_rc\n" for k in range(8)))


def ref_source(delay):
    """100 MHz square wave 0 to 0.8 V open-circuit, 100 ps 10-90 edges, behind 50 ohm."""
    return (f"Vref refsrc 0 pulse(0 0.8 {delay:.6e} 125p 125p {5e-9 - 125e-12:.6e} {T_REF:.6e})\n"
            "Rref refsrc ref_in 50\n")


def code_map(band, fine, p, d):
    codes = {}
    for i in range(6):
        codes[f"cb{i}"] = (band >> i) & 1
    for i in range(15):
        codes[f"ft{i}"] = int((fine >> 7) > i)
    for i in range(7):
        codes[f"fb{i}"] = (fine >> i) & 1
    for i in range(4):
        codes[f"p{i}"] = (p >> i) & 1
    for i in range(8):
        codes[f"d{i}"] = (d >> i) & 1
    return codes


def code_sources(codes, lines, ramp=False):
    high = "pwl(0 0 1n {vdd})" if ramp else "{vdd}"
    return "".join(f"V{n} {n} 0 {high if codes[n] else 0}\n" for n in lines)


class Ngspice:
    """One ngspice run in the background; finish() waits and fails on any error. stop_on names the
    `stop when` condition a run may end on. A run starts once fewer than AT_ONCE others are running."""
    running = []
    AT_ONCE = 2
    starting = threading.Lock()

    def __init__(self, work, name, text, stop_on=None):
        self.name, self.stop_on = name, stop_on
        deck = os.path.join(work, name + ".sp")
        with open(deck, "w") as handle:
            handle.write(text)
        self.log = os.path.join(work, name + ".log")
        with Ngspice.starting:
            while sum(run.process.poll() is None for run in list(Ngspice.running)) >= Ngspice.AT_ONCE:
                time.sleep(1)
            self.handle = open(self.log, "w")
            self.process = subprocess.Popen(["ngspice", "-b", deck], cwd=work, stdout=self.handle,
                                            stderr=subprocess.STDOUT)
            Ngspice.running.append(self)

    def finish(self):
        progress = os.path.join(os.path.dirname(self.log), self.name + "_progress.txt")
        seen = 0
        while self.process.poll() is None:
            time.sleep(5)
            seen = report_progress(self.name, progress, seen)
        report_progress(self.name, progress, seen)
        code = self.process.wait()
        self.handle.close()
        Ngspice.running.remove(self)
        with open(self.log) as handle:
            out = handle.read()
        stopped = self.stop_on is not None and "condition met" in out
        fatal = [line for line in out.splitlines()
                 if re.search(r"(?i)\berror\b|singular matrix|timestep too small|simulation interrupted", line)
                 and "warning" not in line.lower()
                 and not (stopped and "simulation interrupted" in line)]
        if code != 0 or fatal:
            raise BenchError(f"ngspice failed on {self.name} (exit {code}): "
                             + "; ".join(fatal[:3]) + f" -- see {self.log}")
        return out


def report_progress(name, path, seen):
    """Every tenth logic cycle of a co-simulated run as it goes: count, gear and the error at the
    detector from the bridges' edge times (a rough figure; the judged errors come from the waveforms)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError:
        return seen
    for line in lines[seen:]:
        fields = line.split()
        if len(fields) == 3 and int(fields[0]) % 10 == 0:
            gear = {"0": "x1", "1": "x8", "2": "x32"}.get(fields[1], fields[1])
            say(f"{name}: cycle {fields[0]}, gear {gear}, error {float(fields[2]):.1f} ps")
    return len(lines)


def run_ngspice(work, name, text, stop_on=None):
    return Ngspice(work, name, text, stop_on).finish()


def saved_table(work, name, vectors):
    """The `wrdata` table a deck left, with the header checked."""
    return read_wrdata(os.path.join(work, name + ".txt"), vectors)


WRITE = "set wr_vecnames\nset wr_singlescale\n"
# a transient from ramped supplies as the last way to an operating point (ss_hot's detector bias)
OPTRAN = "optran 1 1 1 1n 3u 1u\n"
# gmin tried in turn where an operating point finds no path (the detector at ss_hot)
GMIN_LADDER = ("", "1e-9", "1e-10", "1e-11", "3e-9", "3e-10", "3e-11")


# the parts of the top, wired and named as circuits/sprigclk_analog.sp wires them

def bias_part():
    return ("xbias ib_dco ib_div ib_pd ib_db0 ib_db1 ib_db2 ib_db3 ib_b0 ib_b1 ib_b2 ib_b3 ib_b4 ib_b5 ib_b6"
            " ib_b7 vddh vdd 0 bias\n")


def ib_diodes(names):
    return "".join(f"xt_{n} {n} {n} 0 0 npn13G2 Nx=1\n" for n in names)


RING_CORE = ("xdco o0p o0n o1p o1n o2p o2n o3p o3n cb5 cb4 cb3 cb2 cb1 cb0\n"
             "+ ft14 ft13 ft12 ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1 ft0\n"
             "+ fb6 fb5 fb4 fb3 fb2 fb1 fb0 ib_dco vddh vdd 0 dco\n"
             + "".join(f"Cw_o{k}{s} o{k}{s} 0 10f\n" for k in range(4) for s in "pn")
             + "".join(f"xdb{k} {o}p {o}n o{k}p o{k}n ib_db{k} vddh 0 divbuf\nCw_{o}p {o}p 0 6f\nCw_{o}n {o}n 0 6f\n"
                       for k, o in enumerate(["ck", "rk1", "rk2", "rk3"])))
PHASES = "".join(f"xpb{k} ph{k}p ph{k}n o{k % 4}{'pn'[k // 4]} o{k % 4}{'np'[k // 4]} ib_b{k} vddh 0 phbuf\n"
                 f"xl{k} ph{k}p ph{k}n vddl 0 lane_rc\n" for k in range(8))

RING = ("* the DCO as the loop sees it: bias, ring, the divider buffer into the divider's clock input\n"
        "* (divck_load) and its replicas into their 6 fF stubs, the phase buffers with the lanes' inputs\n"
        + bias_part() + ib_diodes(["ib_div", "ib_pd"]) + RING_CORE
        + "xdl0 ckp ckn vddh 0 divck_load\n" + PHASES)

# divck_load reads the ring 5 MHz above the top at tt, so the stand-in's fits take the divider itself
TOP_RING = ("* the DCO as the top loads it: bias, ring, the divider buffer into the divider at p = 12 and its\n"
            "* replicas into their 6 fF stubs, the phase buffers with the lanes' inputs\n"
            + bias_part() + ib_diodes(["ib_pd"]) + RING_CORE
            + "xdiv div_out ck8 ckp ckn p3 p2 p1 p0 div_rst ib_div vddh vdd 0 div\n"
            "Cw_div_out div_out 0 4f\nCw_ck8 ck8 0 30f\nVdiv_rst div_rst 0 0\n"
            + code_sources(code_map(0, 0, 12, 0), [f"p{i}" for i in range(4)]) + PHASES)

DRIVE = ("* the divider's output stage: a TSPC output (0.5u/1u) and the 1u/2u div_out inverter\n"
         "Vsrc src 0 pulse(0 {vdd} 2n 100p 100p 2.67n 10n)\n"
         "xsn a src 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u\n"
         "xsp a src vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u\n"
         "xon div_out a 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u\n"
         "xop div_out a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u\n"
         "Cw_div_out div_out 0 4f\n")

TIMING = ("* DTC, detector and reference receiver as in the top\n"
          "xdtc dtc_out div_out d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 dtc\nCw_dtc_out dtc_out 0 4f\n"
          "xref ref_ck ref_in vdd 0 refbuf\nCw_ref_ck ref_ck 0 20f\n"
          "xpd bb ref_ck dtc_out ib_pd vddh vdd 0 bbpd\nCw_bb bb 0 20f\n"
          + bias_part() + ib_diodes(["ib_dco", "ib_div"] + [f"ib_db{k}" for k in range(4)]
                                    + [f"ib_b{k}" for k in range(8)]))

DIVIDER = ("* the divider behind its clock buffer, the ring's nodes held at their two levels, its two\n"
           "* bias currents from fixture sources\n"
           "Vo0p o0p 0 pwl(0 0 1n {vddh})\nVo0n o0n 0 pwl(0 0 1n {vddh-0.35})\n"
           "Iib_div vddh ib_div pwl(0 0 1n 50u)\nIib_db0 vddh ib_db0 pwl(0 0 1n 25u)\n"
           "xdb0 ckp ckn o0p o0n ib_db0 vddh 0 divbuf\nCw_ckp ckp 0 6f\nCw_ckn ckn 0 6f\n"
           "xdiv div_out ck8 ckp ckn p3 p2 p1 p0 0 ib_div vddh vdd 0 div\nCw_div_out div_out 0 4f\n"
           "Cw_ck8 ck8 0 30f\n")


# the ring's tuning near the target

def line_pwl(levels, times):
    """A code line's source: level k from times[k], 80 ps edges centred on each change."""
    vdd = corner_value("vdd")
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            points += [(times[k] - 40e-12, levels[k - 1]), (times[k] + 40e-12, levels[k])]
    return "pwl(" + " ".join(f"{t:.5e} {v * vdd:.4g}" for t, v in points) + ")"


def ring_ic(vddh):
    return f".ic v(o0p)={vddh} v(o0n)={vddh - 0.4:.4f}\n"


# At ss and -40 C the operating point under the ring's .ic meets a NaN in the bias core, while the
# plain operating point converges: the ring is then started by a 120 fC kick into o0p instead.
RING_KICK = "Istart 0 o0p pulse(0 2m 0 20p 20p 60p 1)\n"


def run_ring(work, name, text, run):
    """run(work, name, text) on a ring deck that starts from ring_ic; where its operating point fails, once
    more as NAME_kick with the kick in place of the .ic."""
    try:
        return run(work, name, text)
    except (BenchError, MeasureError) as error:
        start = re.search(r"(?m)^\.ic v\(o0p\)=.*\n", text)
        if "operating point could not" not in str(error) or not start:
            raise
        say(f"{name}: no operating point under the ring's .ic, started by a kick")
        return run(work, name + "_kick", text.replace(start.group(0), RING_KICK))


def ring_run(work, blocks, name, segments, divider=False):
    """One transient of the ring deck through a list of (band, fine, settle, window) segments, with the
    divider itself on its buffer when `divider` is set (TOP_RING). Returns the ring's rising crossings
    and each segment's (start, window start, window end)."""
    spans, t = [], 0.0
    for _, _, settle, window in segments:
        spans.append((t, t + settle, t + settle + window))
        t += settle + window
    codes = [code_map(band, fine, 12, D_OFF) for band, fine, _, _ in segments]
    lines = [n for n in CODE_LINES if n[0] in "cf"]
    sources = "".join(f"V{n} {n} 0 {line_pwl([c[n] for c in codes], [s[0] for s in spans])}\n"
                      for n in lines)
    vddh = corner_value("vddh")
    text = (supplies(f"loop fit: ring run {name}", blocks, ("lane_rc", "divck_load"))
            + (TOP_RING if divider else RING) + sources
            + ring_ic(vddh)
            + ".options method=trap reltol=1e-4 rshunt=1e12\n"
            + f".tran {TRAN_STEP} {t:.6e}\n.control\nrun\n" + WRITE
            + f"wrdata {name}.txt v(o0p) v(o0n)\n.endc\n.end\n")
    run_ring(work, name, text, run_ngspice)
    waves = saved_table(work, name, ["v(o0p)", "v(o0n)"])
    times, high = waves["v(o0p)"]
    low = waves["v(o0n)"][1]
    crossings = rising_edges(times, [a - b for a, b in zip(high, low)], 0.0, 0.05)
    return crossings, spans


def band_search(work, blocks, divider=False):
    """The band whose fine range holds F_TARGET nearest its middle: 1/f interpolated over five bands at
    mid code, then the two bands around the estimate at fine 512 and 1536 (divider: as ring_run).
    Returns the band, its fine code for F_TARGET and the five bands' frequencies ({band: Hz})."""
    bands = [0, 16, 32, 48, 63]
    # band 0 runs at 1.7 GHz at ss_hot: 3 ns windows hold four periods or more
    crossings, spans = ring_run(work, blocks, "fit_bands",
                                [(b, 1024, 4e-9 if b == 0 else 2.5e-9, 3e-9) for b in bands], divider)
    f_mid = [window_frequency(crossings, w0, w1) for _, w0, w1 in spans]
    say("fit: bands " + ", ".join(f"{b}: {f / 1e9:.4f} GHz" for b, f in zip(bands, f_mid)))
    estimate = None
    for k in range(len(bands) - 1):
        if f_mid[k] <= F_TARGET <= f_mid[k + 1]:
            share = (1 / f_mid[k] - 1 / F_TARGET) / (1 / f_mid[k] - 1 / f_mid[k + 1])
            estimate = bands[k] + share * (bands[k + 1] - bands[k])
    if estimate is None:
        raise BenchError(f"no band reaches {F_TARGET / 1e9} GHz at mid code "
                         f"({f_mid[0] / 1e9:.3f} to {f_mid[-1] / 1e9:.3f} GHz)")
    pair = sorted({min(62, int(estimate)), min(63, int(estimate) + 1)})
    segments = [(b, fine, 2.5e-9, 2e-9) for b in pair for fine in (512, 1536)]
    crossings, spans = ring_run(work, blocks, "fit_pair", segments, divider)
    f = [window_frequency(crossings, w0, w1) for _, w0, w1 in spans]
    best = None
    for k, band in enumerate(pair):
        f_lo, f_hi = f[2 * k], f[2 * k + 1]
        fine = 512 + (F_TARGET - f_lo) / (f_hi - f_lo) * 1024
        say(f"fit: band {band} fine 512 {f_lo / 1e9:.5f} GHz, 1536 {f_hi / 1e9:.5f} GHz, target at fine {fine:.0f}")
        if 0 <= fine <= 2047 and (best is None or abs(fine - 1024) < abs(best[1] - 1024)):
            best = (band, fine)
    if best is None:
        raise BenchError(f"neither band {pair} holds {F_TARGET / 1e9} GHz in its fine range")
    return best + (dict(zip(bands, f_mid)),)


NODE_UNITS = [0, 16, 32, 48, 64, 80, 96, 112, 127]


def fine_table(work, blocks, band, fine_estimate):
    """The ring as the top loads it: frequency at six codes over 511 around the estimate, on both sides
    of its nearest carry, the binary node at NODE_UNITS within the segment that ends at that carry, then
    a step back to the first code, which gives the ring's settling after a code change and its phase
    jump (ring cycles per code). Returns codes, frequencies, the node's rise at NODE_UNITS over the
    segment's first code, tau, jump, and the first code's drift between its two readings."""
    m = min(14, max(2, int(round(fine_estimate / 128))))
    codes = [128 * (m - 2), 128 * (m - 1), 128 * m - 1, 128 * m, 128 * (m + 1), 128 * (m + 2) - 1]
    node = [128 * (m - 1) + u for u in NODE_UNITS[1:-1]]
    order = codes[:2] + node + codes[2:]
    # the ring's frequency still creeps by about 0.4 MHz until 15 ns after its start
    # a carry moves a thermometer line and the binary node the opposite way, whose settling tails
    # leave about 0.1 MHz at 4 ns, so every code settles 6 ns
    segments = [(band, order[0], 15e-9, 2.5e-9)] + [(band, c, 6e-9, 2.5e-9) for c in order[1:]]
    segments.append((band, codes[0], 8e-9, 2.5e-9))
    crossings, spans = ring_run(work, blocks, "fit_fine", segments, divider=True)
    read = dict(zip(order, (window_frequency(crossings, w0, w1) for _, w0, w1 in spans[:-1])))
    tau, jump = code_step(crossings, spans[-2], spans[-1])
    freqs = [read[c] for c in codes]
    rise = [read[128 * (m - 1) + u] - read[128 * (m - 1)] for u in NODE_UNITS]
    last = window_frequency(crossings, *spans[-1][1:])
    return codes, freqs, rise, tau, jump / (codes[0] - codes[-1]), last - freqs[0]


def node_curve(rise):
    """The binary node's rise over its 128 unit counts as the loop model reads it (doc/model.md): the
    least-squares quadratic through the readings at NODE_UNITS, less its value at none (Hz)."""
    if len(rise) != len(NODE_UNITS) or not all(math.isfinite(r) for r in rise):
        raise BenchError(f"the binary node needs {len(NODE_UNITS)} finite readings, not {rise}")
    quadratic = np.polyfit(NODE_UNITS, rise, 2)
    return [float(np.polyval(quadratic, u) - np.polyval(quadratic, 0)) for u in range(128)]


def node_bend(curve):
    """The node's curve at 16 to 112 units less its chord from none to 127, the stand-in's d1 to d7 (Hz)."""
    return [curve[u] - curve[127] * u / 127 for u in NODE_UNITS[1:-1]]


def bent_frequency(codes, freqs, curve, fine):
    """The stand-in's frequency at a (fractional) fine code: the table, straight between its points,
    plus the node's bend at the code's units."""
    units = fine - 128 * math.floor(fine / 128)
    low = min(int(units), 126)
    at = curve[low] + (units - low) * (curve[low + 1] - curve[low])
    return table_frequency(codes, freqs, fine) + at - curve[127] * units / 127


def bent_code(codes, freqs, curve, f):
    """The fine code at which bent_frequency reaches f, by bisection over the table's codes."""
    low, high = float(codes[0]), float(codes[-1])
    if not bent_frequency(codes, freqs, curve, low) <= f <= bent_frequency(codes, freqs, curve, high):
        raise BenchError(f"{f / 1e9:.6f} GHz is outside the fine table")
    for _ in range(50):
        mid = 0.5 * (low + high)
        low, high = (mid, high) if bent_frequency(codes, freqs, curve, mid) < f else (low, mid)
    return 0.5 * (low + high)


def preset_dtc(work, blocks, initial):
    """DTC LSB from codes D_OFF and D_OFF + 128, driven by the divider's output stage into the detector,
    started from the timing part's operating point (the bias finds none at ss_hot on its own). Returns
    the LSB and the delay at D_OFF."""
    vdd = corner_value("vdd")
    delays = {}
    for code in (D_OFF, D_OFF + 128):
        codes = code_map(0, 0, 12, code)
        text = (supplies(f"loop preset: DTC at code {code}", blocks, ()) + DRIVE + TIMING
                + code_sources(codes, [f"d{i}" for i in range(8)]) + "Vrefin ref_in 0 0\n"
                + f".include {initial}\n"
                + f".options method=trap reltol=1e-4 rshunt=1e12\n.tran 2p 30n 0 5p\n.control\n{OPTRAN}run\n"
                + f"meas tran ta when v(div_out)={vdd / 2} rise=3\n"
                + f"meas tran tb when v(dtc_out)={vdd / 2} rise=3\n"
                + "let dly_ps = (tb-ta)*1e12\necho \"dly_ps = $&dly_ps\"\n.endc\n.end\n")
        out = run_ngspice(work, f"preset_dtc_{code}", text)
        match = re.search(r"^dly_ps = (\S+)", out, re.M)
        if not match or not re.search(r"^tb\s*=", out, re.M):
            raise BenchError(f"no DTC delay measured at code {code}")
        delays[code] = float(match.group(1)) * 1e-12
    lsb = (delays[D_OFF + 128] - delays[D_OFF]) / 128
    if not 0.3e-12 < lsb < 10e-12:
        raise BenchError(f"DTC LSB of {lsb * 1e12:.3f} ps is not credible")
    return lsb, delays[D_OFF]


# initial conditions of the whole top

def operating_point(work, name, text, settle=0.0):
    """Node voltages of a deck's operating point; with settle > 0 the state after a supply ramp."""
    values = {}
    if settle:
        deck = (text + f".options rshunt=1e12\n.tran 10p {settle:.3e} {settle - 20e-12:.4e} 10p\n"
                f".control\nrun\nset wr_vecnames\nset wr_singlescale\nwrdata {name}.txt all\n.endc\n.end\n")
        run_ngspice(work, name, deck)
        with open(os.path.join(work, name + ".txt")) as handle:
            names = handle.readline().split()
            last = None
            for line in handle:
                last = line
        if last is None or len(last.split()) != len(names):
            raise BenchError(f"the settling run {name} wrote no usable table")
        for vector, number in zip(names[1:], last.split()[1:]):
            node = vector[2:-1] if vector.startswith("v(") else vector
            if "#" not in node and not node.startswith("i("):
                values[node] = float(number)
    else:
        # where stepping finds no path (the detector's timing part at ss_hot), a larger gmin gives one;
        # which value depends on the deck, and these voltages only start the runs that follow
        out, failure = None, None
        for k, gmin in enumerate(GMIN_LADDER):
            options = ".options rshunt=1e12" + (f" gmin={gmin}" if gmin else "")
            deck = text + f"{options}\n.control\n{OPTRAN}op\nprint all\n.endc\n.end\n"
            try:
                out = run_ngspice(work, f"{name}_gmin{k}" if gmin else name, deck)
                break
            except BenchError as err:
                failure = failure or err
        if out is None:
            raise failure
        for line in out.splitlines():
            match = re.match(r"^(\S+) = (\S+)$", line.strip())
            if match and "#" not in match.group(1) and not match.group(1).startswith(("i(", "v(")):
                values[match.group(1)] = float(match.group(2))
    if len(values) < 10:
        raise BenchError(f"the operating point of {name} gave no node voltages")
    return values


def top_ports():
    with open(os.path.join(ROOT, "circuits", "sprigclk_analog.sp")) as handle:
        text = handle.read()
    match = re.search(r"(?ims)^\.subckt\s+sprigclk_analog\s+(.*?)\n(?!\+)", text)
    return set(match.group(1).replace("\n+", " ").split())


def initial_conditions(work, blocks, band, fine, tag="", divider=True):
    """ngspice finds no operating point for the whole top, though each part converges: the parts'
    operating points become .ic lines: one file for the whole top, one for the timing part in the top and
    one for the timing part on its own. Without the divider's part the top's file lacks its nodes."""
    codes = code_map(band, fine, 12, D_OFF)
    # each part, the bias inputs of its own blocks (the others end in fixtures there)
    parts = [
        ("ring", 0.0, supplies("loop part: ring", blocks, ("lane_rc", "divck_load")) + RING
         + code_sources(codes, [n for n in CODE_LINES if n[0] in "cf"]),
         {"ib_dco"} | {f"ib_db{k}" for k in range(4)} | {f"ib_b{k}" for k in range(8)}),
        ("divider", 15e-9, supplies("loop part: divider", blocks, (), ramp=True) + DIVIDER
         + code_sources(codes, [f"p{i}" for i in range(4)], ramp=True), {"ib_div"}) if divider else None,
        ("timing", 0.0, supplies("loop part: DTC, detector, reference receiver", blocks, ()) + DRIVE
         + TIMING + code_sources(codes, [f"d{i}" for i in range(8)]) + "Vrefin ref_in 0 0\n", {"ib_pd"}),
    ]
    ports = top_ports()
    driven = set(CODE_LINES) | {"vddh", "vdd", "vss", "0", "ref_in", "vddl", "src", "a"}
    hints, top, timing, part = "", {}, {}, {}
    for name, settle, text, own in filter(None, parts):
        found = operating_point(work, f"op_{name}{tag}", text + (hints if "xbias" in text else ""), settle)
        # the bandgap has a second, zero-current solution: later parts start from the first one's
        hints = hints or "".join(f".nodeset v({n})={v:.6g}\n" for n, v in found.items()
                                 if n.startswith("xbias."))
        for node, volts in found.items():
            # thermal nodes are left to the top's operating point: a part that settled from a supply
            # ramp holds them cold, and the whole top then creeps 5 MHz over 300 ns as they heat
            if node in driven or node.startswith(("xdl", "xt_")) or node.rsplit(".", 1)[-1] in ("t", "dt"):
                continue
            key = node if node in ports or node.startswith("xl") else "xtop." + node
            if name == "timing":
                timing[key] = volts
                part[node] = volts
            if node.startswith("ib_") and node not in own:
                continue
            # the divider's own output over the timing part's fixture; the ring's buffer over the divider's
            if name == "divider" and node == "div_out":
                top[key] = volts
            top.setdefault(key, volts)
    vddh = corner_value("vddh")
    top["xtop.o0p"], top["xtop.o0n"] = vddh, vddh - 0.4
    files = {}
    for name, values in (("top", top), ("timing", timing), ("timing_part", part)):
        files[name] = os.path.join(work, f"initial_{name}{tag}.spice")
        with open(files[name], "w") as handle:
            handle.write("".join(f".ic v({node})={volts:.6g}\n" for node, volts in sorted(values.items())))
    return files


# the logic

def fcw_word(fcw):
    return int(round(fcw * 65536))


def wrapper_verilog(work, name, fine, g_code, beta, ki, gear_init, fcw, band):
    """The bench's wrapper around sprig_core: presets held as a register write would, the code lines at
    their reset values before the first logic edge (so the DCO runs at the preset from time 0), reset for
    RST_CYCLES cycles, a per-cycle log, and `done` once the gear has tracked for TRACK_SETTLE + LAST."""
    codes = code_map(band, fine, N_RESET - 16, D_OFF)
    preset = "".join(str(codes[n]) for n in CODE_LINES)
    text = f"""`timescale 1ns/1ps
// generated by benches/loop.py for run {name}
module loop_top(input ref_ck, input bb, input dtc, output [5:0] cb, output [14:0] ft, output [6:0] fb,
                output [3:0] p, output [7:0] d, output done);
  wire clk = ~ref_ck;
  reg [4:0] cnt = 5'd0;
  reg started = 1'b0;
  reg [8:0] tracked = 9'd0;
  wire [5:0] cb_c;
  wire [14:0] ft_c;
  wire [6:0] fb_c;
  wire [3:0] p_c;
  wire [7:0] d_c;
  wire [1:0] gear = core.gear;
  integer log;
  // the wire settling at time 0 is no clock edge
  always @(posedge clk) if ($time > 0) begin
    started <= 1'b1;
    if (cnt != 5'd31) cnt <= cnt + 5'd1;
    if (gear == 2'd0 && cnt > 5'd{RST_CYCLES + 1} && tracked != 9'd511) tracked <= tracked + 9'd1;
  end
  wire rst_n = (cnt >= 5'd{RST_CYCLES});
  // presets as the registers' reset values: run, manual, the gear; no search, no divider reset
  sprig_core #(.CTRL_RST(8'd{3 + 4 * gear_init}), .FCW_RST(21'd{fcw_word(fcw)}), .BETA_RST(8'd{beta}),
    .KI_RST(8'd{ki}), .A_RST(2'd{A_SH}), .G_RST(12'd{g_code}), .BAND_RST(6'd{band}), .FINE_RST(11'd{fine}))
  core(.clk(clk), .rst_n(rst_n), .bb(bb), .ck8(1'b0), .pclk(1'b0), .presetn(1'b0), .psel(1'b0),
    .penable(1'b0), .pwrite(1'b0), .paddr(6'd0), .pwdata(32'd0), .prdata(), .pready(), .pslverr(),
    .cb(cb_c), .ft(ft_c), .fb(fb_c), .p(p_c), .d(d_c), .div_rst(), .lock());
  assign {{cb, ft, fb, p, d}} = started ? {{cb_c, ft_c, fb_c, p_c, d_c}} : {len(CODE_LINES)}'b{preset};
  assign done = (tracked >= 9'd{TRACK_SETTLE + LAST});
  initial log = $fopen("{name}_logic.txt", "w");
  // values after the edge's update, bb as taken at it
  always @(posedge clk) if ($time > 0)
    $fstrobe(log, "%0.4f %0d %0d %0d %0d %0d %0d %0d %0d", $realtime, cnt, bb, core.u_lf.fine, p_c, d_c, gear,
             core.integ, core.gear_timeout);
  always @(negedge clk) $fflush(log);
  // progress for a long run: the detector's error as the bridges see it, to a time step or so
  real t_ref = 0.0, error_ps;
  integer progress, cycle = 0;
  always @(posedge clk) if ($time > 0) cycle = cycle + 1;
  initial progress = $fopen("{name}_progress.txt", "w");
  always @(posedge ref_ck) t_ref = $realtime;
  always @(posedge dtc) if ($time > 0 && t_ref > 0) begin
    error_ps = ($realtime - t_ref) * 1000.0;
    if (error_ps > {T_REF * 0.5e12:.1f}) error_ps = error_ps - {T_REF * 1e12:.1f};
    $fdisplay(progress, "%0d %0d %0.1f", cycle, gear, error_ps);
    $fflush(progress);
  end
endmodule
"""
    path = os.path.join(work, name + "_top.v")
    with open(path, "w") as handle:
        handle.write(text)
    rtl_dir = os.path.join(ROOT, "rtl")
    sources = sorted(os.path.join(rtl_dir, f) for f in os.listdir(rtl_dir) if f.endswith(".sv"))
    vvp = os.path.join(work, name + "_top")
    result = subprocess.run(["iverilog", "-g2012", "-s", "loop_top", "-o", vvp, path] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed: " + result.stderr.strip()[:500])
    return vvp, codes


N_RESET = 28
OPEN_SPAN = FIRST + 1.6    # open-loop runs of the whole top, reference cycles
STANDIN_STEP = "50p"       # largest step with no ring node: DTC edges within 0.3 ps of a 5 ps step
# sign-off corners; a corner of another configuration runs the settling run alone
TRANSISTOR_CORNERS = {"tt", "ss_hot", "ff_cold"}


def decision_row(log, t_ref):
    """The logic log's row of the edge that took the decision on the reference edge at t_ref (5 ns on)."""
    row = next((j for j, r in enumerate(log) if abs(r[0] - (t_ref + 5e-9)) < 2e-9), None)
    if row is None:
        raise BenchError(f"no logic edge took the decision on the reference edge at {t_ref * 1e9:.3f} ns")
    return row


def read_logic_log(work, name):
    """Per logic edge, after its update: time (s), count, bb taken, fine, p, d, gear, integral (2^-10 LSB),
    time-out."""
    rows = []
    path = os.path.join(work, name + "_logic.txt")
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if len(fields) != 9:
                    raise BenchError(f"{path}: line {number} has {len(fields)} fields, expected 9")
                t = float(fields[0]) * 1e-9
                rows.append((t,) + tuple(int(x) for x in fields[1:]))
    except (OSError, ValueError) as err:
        raise BenchError(f"can't read the logic log {path}: {err}") from err
    if not rows:
        raise BenchError(f"{path} is empty")
    return rows


def loop_deck(title, blocks, logic, initial, delay, cycles, vectors, stop=False, max_step=None, klu=False):
    """klu for the whole top: its matrix load and solve take about 27% less than with the default solver
    (no gain on the stand-in decks)."""
    vvp, preset = logic
    vdd = corner_value("vdd")
    outs = " ".join(f"dl_{n}" for n in CODE_LINES) + " dl_done"
    bridged = " ".join(f"db_{n}" for n in CODE_LINES) + " done"
    stop_line = f"stop when v(done) > {vdd / 2:.4f}\n" if stop else ""
    return (supplies(title, blocks) + ref_source(delay) + TOP
            + "* the logic: RTL in Icarus through d_cosim, bridges with the threshold at vdd/2 both ways\n"
            + "aadc [ref_ck bb xtop.dtc_out] [dl_ref dl_bb dl_dtc] adcb\n"
            + ".model adcb adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12\n"
            + f"alogic [dl_ref dl_bb dl_dtc] [{outs}] logic\n"
            + f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12\n'
            + f"adac [{outs}] [{bridged}] dacb\n"
            + ".model dacb dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=80e-12 t_fall=80e-12\n"
            + "* the lines hold the logic's reset values in the operating point, where the bridges give 0, and\n"
            + "* through the bridges' first 80 ps edge up from there\n"
            + "".join(f"B{n} {n} 0 V = time > 2e-10 ? v(db_{n}) : {vdd * preset[n]:.4g}\n" for n in CODE_LINES)
            + "Rdone done 0 1meg\n"
            + "".join(f".include {path}\n" for path in initial)
            + f".options {'klu ' if klu else ''}method=trap reltol=1e-4 rshunt=1e12\n"
            + ".save " + " ".join(vectors) + (" v(done)" if stop else "") + "\n"
            + f".control\n{OPTRAN}{stop_line}tran {TRAN_STEP} {delay + cycles * T_REF:.6e}"
            + (f" 0 {max_step}" if max_step else "") + "\n" + WRITE
            + "wrdata waves.txt " + " ".join(vectors) + "\n.endc\n.end\n")


def start_loop(work, name, deck, stop=False):
    return Ngspice(work, name, deck.replace("wrdata waves.txt", f"wrdata {name}.txt"),
                   stop_on="done" if stop else None)


def run_loop(work, name, deck, vectors, stop=False):
    start_loop(work, name, deck, stop).finish()
    return saved_table(work, name, vectors)


def edges(waves, node):
    vdd = corner_value("vdd")
    times, values = waves[node]
    if max(values) < 0.75 * vdd:
        raise MeasureError(f"{node} peaks at {max(values):.3f} V: it is not switching")
    return rising_edges(times, values, vdd / 2, 0.1 * vdd)


def errors_of(waves, delay, first, count):
    return phase_errors(edges(waves, "v(ref_ck)"), edges(waves, "v(xtop.dtc_out)"), T_REF,
                        delay + first * T_REF, count)


def gains(step_hz):
    """beta for a proportional kick of df_p = 2 pi sigma_t f f_u / sqrt(2/pi), ki = beta / 64 (L7)."""
    df_p = 2 * math.pi * SIGMA_T * F_TARGET * F_U / math.sqrt(2 / math.pi)
    beta = int(round(8 * df_p / step_hz))
    if not 1 <= beta <= 127:
        raise BenchError(f"a fine step of {step_hz / 1e3:.1f} kHz needs beta {beta / 8} LSB, out of range")
    return beta, 2 * beta


# the model from the transistor run's state

MODEL = os.path.join(ROOT, "build", "model", "sprigmodel")


def fine_weights(codes, freqs, rise):
    """The model's fine table (f0, line weights, binary node) from fine_table's readings: the three lines
    it crosses as read, and the binary node as read in the segment that ends at the carry. Lines past
    the table take the mean of the three."""
    m = codes[3] // 128
    if list(codes) != [128 * (m - 2), 128 * (m - 1), 128 * m - 1, 128 * m, 128 * (m + 1), 128 * (m + 2) - 1]:
        raise BenchError(f"the fine table's codes {codes} are not those of fine_table")
    if len(rise) != len(NODE_UNITS):
        raise BenchError(f"the binary node has {len(rise)} readings, not {len(NODE_UNITS)}")
    read = {m - 2: freqs[1] - freqs[0], m - 1: freqs[3] - freqs[1], m: freqs[4] - freqs[3]}
    mean = sum(read.values()) / len(read)
    therm = [read.get(i, mean) for i in range(15)]
    binary = {"lines_in": m - 1, "units": NODE_UNITS, "df_hz": list(rise)}
    return freqs[0] - sum(therm[:m - 2]), therm, binary


def model_params(corner, band, codes, freqs, rise, tau, band_freqs, lsb, dtc_delay):
    """The loop model's parameter file from this bench's own readings: the fine table as the settling run
    takes it, the ring's settling, the DTC's LSB. What a noiseless step response in one band does not
    depend on is filled in as noted."""
    f0, therm, binary = fine_weights(codes, freqs, rise)
    top = f0 + sum(therm) + rise[-1]
    # other bands: the table scaled by the five bands' frequencies at fine 1024 (fits.band_curve, as
    # bench model), read only by the model's set-up
    curve = fits.band_curve(band_freqs)
    ratio = [f / curve[band] for f in curve]
    # nominal: the divider's delay and the DTC's fixed delay cancel in the placed first edge; the
    # detector at no offset, because the lock error is taken off the transistor run's errors instead;
    # no noise, because the step response runs without it
    return {
        "corner": corner, "source": "schematic", "f_ref_hz": F_REF,
        "dco": {"band_f0_hz": [f0 * r for r in ratio], "band_f2047_hz": [top * r for r in ratio],
                "band_measured": sorted(set(band_freqs) | {band}),
                "fine": [{"band": band, "f0_hz": f0, "therm_hz": therm, "binary": binary}],
                "settle_delay_s": 0.0, "settle_tau_s": tau},
        "div": {"delay_s": 0.6e-9, "high_s": 4.2e-9},
        "dtc": {"delay_s": [dtc_delay + (d - D_OFF) * lsb for d in range(256)]},
        "bbpd": {"offset_s": 0.0, "noise_rms_s": 0.0, "lead_window_s": T_REF / 2},
        "noise": {"dco_l1mhz_dbc": -100.0, "dco_flicker_corner_hz": 0.0, "ref_jitter_rms_s": 0.0,
                  "dtc_noise_rms_s": 0.0},
        "notes": {"written": "by benches/loop.py for the model's side of agreement_pct; the fine table is "
                             "the settling run's, with the binary node read in one segment, and the DTC a "
                             "straight line"},
    }


def model_response(work, params, band, fine, g_code, step, beta, ki):
    """The model's errors over TEN cycles from a manual start in x8 at the bench's codes, G and gains,
    the first edge step late."""
    if not os.access(MODEL, os.X_OK):
        raise BenchError(f"{os.path.relpath(MODEL, ROOT)} is missing: build it with `make model`")
    path = os.path.join(work, "agreement_params.json")
    with open(path, "w") as handle:
        json.dump(params, handle, indent=1)
    command = [MODEL, "--step", f"{FCW}", str(band), str(fine), str(g_code), f"{step * 1e12:.4f}", str(TEN),
               "--gains", str(beta), str(ki), str(A_SH), path]
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(work, "model_step.txt"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"the model's step response failed (exit {result.returncode}): "
                         + (result.stderr.strip() or result.stdout.strip())[:500])
    say("model: " + " ".join(os.path.relpath(c, ROOT) if c.startswith(ROOT) else c for c in command))
    return model_step(result.stdout, TEN)


# the runs

def main():
    work = need("SIGNOFF_DIR")
    need("SIGNOFF_HEADER")
    os.makedirs(work, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    blocks = blocks_netlist(work, "blocks")

    # The transistor runs set CI's wall time, and the other benches start beside them, so this bench
    # asks for a higher scheduling priority; its figures do not depend on it.
    if corner in TRANSISTOR_CORNERS:
        try:
            os.setpriority(os.PRIO_PROCESS, 0, -5)
        except OSError as err:
            say(f"priority left as it was: {err}")

    # the band on the ring as the top loads it, then the whole top open loop near the target in the
    # background, beside the fine table and the DTC
    band, fine_estimate, band_freqs = band_search(work, blocks, divider=True)
    fine_trim = int(round(fine_estimate))
    initial = initial_conditions(work, blocks, band, fine_trim)
    all_ic = [initial["top"]]
    timing_ic = [initial["timing"]]
    top_vectors = LOOP_VECTORS + ["v(xtop.div_out)"]
    ring_vectors = ["v(xtop.o0p)", "v(xtop.o0n)"]
    transistors = corner in TRANSISTOR_CORNERS or bool(os.environ.get("LOOP_FULL"))

    logic = wrapper_verilog(work, "trim", fine_trim, 0, 0, 0, 0, 28.0, band)
    trim = start_loop(work, "trim", loop_deck("loop: whole top, open loop", blocks, logic, all_ic, REF_T0,
                                              OPEN_SPAN, top_vectors + ring_vectors, klu=True))
    with ThreadPoolExecutor(1) as pool:
        dtc = pool.submit(preset_dtc, work, blocks, initial["timing_part"])
        codes, freqs, rise, tau, jump, drift = fine_table(work, blocks, band, fine_estimate)
        lsb, dtc_delay = dtc.result()
    curve = node_curve(rise)
    step = (freqs[-1] - freqs[0]) / (codes[-1] - codes[0])
    beta, ki = gains(step)
    g = (1 / F_TARGET) / lsb
    g_code = int(round(g * 16))
    if not 0 < g_code < 4096:
        raise BenchError(f"DTC gain {g:.1f} codes per unit residue is outside G's range")
    print(f"band = {band}\nfine_step_khz = {step / 1e3:.3f}")
    print(f"dco_settle_ns = {tau * 1e9:.4f}\ndco_jump_fs_per_code = {jump / F_TARGET * 1e15:.4f}\n"
          f"fine_table_drift_khz = {drift / 1e3:.3f}")
    print(f"beta_lsb = {beta / 8}\nki_lsb = {ki / 1024:.5f}\ndtc_lsb_ps = {lsb * 1e12:.4f}\ng_preset = {g:.3f}")
    sys.stdout.flush()
    say(f"{corner}: fine table " + ", ".join(f"{c}: {f / 1e9:.6f}" for c, f in zip(codes, freqs)))

    def standins(shift=0.0, psi0=0.0, name="standins"):
        dco = {f"x{j}": c for j, c in enumerate(codes)}
        dco.update({f"y{j}": (f + shift) / 1e9 for j, f in enumerate(freqs)})
        dco.update({f"d{j + 1}": d / 1e9 for j, d in enumerate(node_bend(curve))})
        dco["tau"] = tau
        dco["jump"] = jump
        return blocks_netlist(work, name, {"dco": dco, "divbuf": {}, "phbuf": {}, "div": {"psi0": psi0}})

    def open_run(name, blocks_path, fine, delay, fcw, vectors, span):
        logic = wrapper_verilog(work, name, fine, g_code, 0, 0, 0, fcw, band)
        return run_loop(work, name, loop_deck(f"loop: {name}", blocks_path, logic, timing_ic, delay, span,
                                              vectors, max_step=STANDIN_STEP), vectors)

    def align(blocks_path, fine, target, tag):
        delay = REF_T0
        for attempt in range(5):
            waves = open_run(f"align_{tag}_{attempt}", blocks_path, fine, delay, FCW, LOOP_VECTORS, FIRST + 0.6)
            error = errors_of(waves, delay, FIRST, 1)[0][1]
            say(f"align {tag} {attempt}: delay {delay * 1e9:.4f} ns, error {error * 1e12:.2f} ps")
            if abs(error - target) < 0.5e-12:
                return delay
            delay = REF_T0 + (delay + error - target - REF_T0) % T_REF
        raise BenchError(f"alignment {tag} did not converge: {error * 1e12:.2f} ps against {target * 1e12:.1f}")

    # The stand-in takes no bias, but in the whole top the detector's bias pin moves the shared bias and
    # with it the ring (0.6 MHz at ss_hot), and the top's decks take shorter steps (0.4 MHz at ff_cold),
    # so the table is moved onto the top's frequency, measured from its ring's edges, at every corner.
    trim.finish()
    top_waves = saved_table(work, "trim", top_vectors + ring_vectors)
    ring_t, ring_p = top_waves["v(xtop.o0p)"]
    ring = rising_edges(ring_t, [a - b for a, b in zip(ring_p, top_waves["v(xtop.o0n)"][1])], 0.0, 0.05)
    f_top = window_frequency(ring, REF_T0 + 2 * T_REF, ring_t[-1])
    f_fit = bent_frequency(codes, freqs, curve, fine_trim)
    offset_codes = standin_offset_codes(codes, freqs, fine_trim, f_top, f_fit - table_frequency(codes, freqs, fine_trim))
    shift = f_top - f_fit
    fine0 = int(round(bent_code(codes, [f + shift for f in freqs], curve, F_TARGET)))
    print(f"f_top_ghz = {f_top / 1e9:.6f}\nstandin_offset_codes = {offset_codes:.2f}\n"
          f"standin_shift_mhz = {shift / 1e6:.4f}\nfine_preset = {fine0}")
    sys.stdout.flush()

    def place_on_top():
        """The stand-ins, on the whole top's frequency, placed on its divided edges."""
        # the first two periods of each hold the start from the initial conditions
        top_dtc = edges(top_waves, "v(xtop.dtc_out)")[2:]
        if len(top_dtc) < 2:
            raise BenchError(f"the whole top gave {len(top_dtc) + 2} divided edges in {OPEN_SPAN} cycles")
        mine = edges(open_run("place", standins(shift, 0.0, "placed"), fine_trim, REF_T0, 28.0, top_vectors,
                              OPEN_SPAN), "v(xtop.dtc_out)")[2:]
        if len(mine) < 2:
            raise BenchError("the stand-ins gave too few divided edges to place them")
        period = N_RESET / f_top
        shares = [((t - mine[0]) / period) % 1.0 for t in top_dtc]
        shares = [x - 1.0 if x > 0.5 else x for x in shares]
        spread = (max(shares) - min(shares)) * period
        if spread > 5e-12:
            raise BenchError("the stand-ins' divided edges do not keep the top's: offsets "
                             + ", ".join(f"{x * period * 1e12:.1f}" for x in shares) + " ps")
        offset = sum(shares) / len(shares) * period
        print(f"standin_offset_ps = {offset * 1e12:.3f}\nstandin_spread_ps = {spread * 1e12:.3f}")
        sys.stdout.flush()
        return standins(shift, -offset / period, "placed")

    def start_settle(name, blocks_path, ic, fine, delay, max_step, klu=False):
        """From the presets and PHASE0 in the x8 gear (the presets are the corner's own, well within its
        +-2 MHz) until the gear has tracked for TRACK_SETTLE + LAST cycles, bounded by SPAN_MAX, in the
        background."""
        logic = wrapper_verilog(work, name, fine, g_code, beta, ki, 1, FCW, band)
        return start_loop(work, name, loop_deck(f"loop: {name} run", blocks_path, logic, ic, delay, SPAN_MAX,
                                                LOOP_VECTORS, stop=True, max_step=max_step, klu=klu), stop=True)

    def finish_settle(run, name, delay, what):
        run.finish()
        waves = saved_table(work, name, LOOP_VECTORS)
        log = read_logic_log(work, name)
        t_end = waves["v(ref_ck)"][0][-1]
        judged = int((t_end - delay - FIRST * T_REF - 1e-9) / T_REF) + 1
        pairs = errors_of(waves, delay, FIRST, judged)
        done = any(row[6] == 0 for row in log) and t_end < delay + (SPAN_MAX - 0.5) * T_REF
        x1 = next((i - FIRST for i, row in enumerate(log) if row[6] == 0), -1)
        settled = settled_cycle(pairs, 15e-12)
        with open(os.path.join(work, "loop_errors.csv"), "w") as handle:
            handle.write("t_ref_s,error_s\n")
            handle.writelines(f"{t:.12e},{e:.6e}\n" for t, e in pairs)
        print(f"run {name}: {what}")
        print(f"{name}_initial_error_ps = {pairs[0][1] * 1e12:.3f}\n"
              f"{name}_x1_cycle = {x1}\n{name}_gear_timeout = {log[-1][8]}\n{name}_stopped = {int(done)}\n"
              f"settled_cycle = {settled if settled is not None else -1}\nspan_cycles = {len(pairs)}")
        print(f"lock_error_ps = {peak_abs_error(pairs, LAST) * 1e12:.3f}")
        sys.stdout.flush()
        if not done:
            raise BenchError(f"the {name} run reached its bound of {SPAN_MAX} cycles unsettled")
        return pairs

    if os.environ.get("LOOP_FULL"):
        top_standins = place_on_top()
        delay = align(top_standins, fine0, PHASE0, "full")
        ic_full = [initial_conditions(work, blocks, band, fine0, "_full")["top"]]
        run = start_settle("full", blocks, ic_full, fine0, delay, None, klu=True)
        finish_settle(run, "full", delay, "every analog block on transistors, RTL co-simulated, settled and held")
        return 0

    # settling run on the table moved onto the top; beside it the transistor run, started in lock at the
    # same preset, 20 ps from lock
    settling_standins = standins(shift)
    delay = align(settling_standins, fine0, PHASE0, "settling")
    settling = start_settle("settling", settling_standins, timing_ic, fine0, delay, STANDIN_STEP)
    what = ("oscillator stand-in fitted to the ring as the top loads it and moved onto the whole top's frequency, "
            "divider stand-in on its frequency, fixed buffer stand-ins; DTC, detector, receiver, bias on "
            "transistors; RTL co-simulated")
    if not transistors:
        finish_settle(settling, "settling", delay, what)
        say(f"{corner}: not a sign-off corner, so no transistor run")
        return 0
    top_standins = place_on_top()
    fine_t = fine0
    vectors = top_vectors + ring_vectors
    logic = wrapper_verilog(work, "transistor", fine_t, g_code, beta, ki, 1, FCW, band)
    # the ring's own nodes at this code (a fine bank started at another code jumps the phase by a few
    # ps), found beside the alignment
    with ThreadPoolExecutor(1) as pool:
        ic_job = pool.submit(initial_conditions, work, blocks, band, fine_t, "_transistor")
        delay_t = align(top_standins, fine_t, STEP, "transistor")
        ic_t = [ic_job.result()["top"]]
    transistor = start_loop(work, "transistor", loop_deck("loop: ten cycles on transistors", blocks, logic,
                                                          ic_t, delay_t, FIRST + TEN + 0.6, vectors, klu=True))
    pairs = finish_settle(settling, "settling", delay, what)
    # The model's detector turns at zero, so the transistor run's errors are taken from the point where
    # the detector turned in the settling run's last cycles, not from their mean, which a lopsided limit
    # cycle moves off it.
    settled = read_logic_log(work, "settling")
    balance, wrong = switching_point([e for _, e in pairs[-LAST:]],
                                    [settled[decision_row(settled, t)][2] for t, _ in pairs[-LAST:]])
    print(f"switching_point_ps = {balance * 1e12:.3f}\nswitching_wrong = {wrong}")
    transistor.finish()
    waves = saved_table(work, "transistor", vectors)
    log = read_logic_log(work, "transistor")
    pairs = errors_of(waves, delay_t, FIRST, TEN)
    ring_t, ring_v = waves["v(xtop.o0p)"]
    ring = rising_edges(ring_t, [a - b for a, b in zip(ring_v, waves["v(xtop.o0n)"][1])], 0.0, 0.05)

    # the modulus of the period a div_out edge starts is the p on the lines at that edge
    div = edges(waves, "v(xtop.div_out)")
    moduli, judged_div = [], []
    for t in div:
        if delay_t + (FIRST - 0.5) * T_REF <= t <= delay_t + (FIRST + TEN - 0.5) * T_REF:
            written = [row for row in log if row[0] < t]
            if not written:
                raise BenchError(f"no p was written before the divided edge at {t * 1e9:.3f} ns")
            judged_div.append(t)
            moduli.append(16 + written[-1][4])
    following = [t for t in div if t > judged_div[-1]][:1]
    count_bad = count_errors(cycle_counts(judged_div + following, ring), moduli)

    # each decision against the code change it made, and that change against the ring's frequency
    records = []
    for t_ref, error in pairs:
        i = decision_row(log, t_ref)
        if i == 0:
            raise BenchError("a judged cycle has no logic edge before it")
        t_code = log[i][0]
        f_before = window_frequency(ring, log[i - 1][0] + 2e-9, t_code - 0.2e-9)
        f_after = window_frequency(ring, t_code + 2e-9, t_code + T_REF - 0.2e-9)
        records.append({"err_s": error, "bb": log[i][2], "dfine": log[i][3] - log[i - 1][3],
                        "df_hz": f_after - f_before})
    sign_bad, reasons = sign_errors(records)
    for reason in reasons:
        say(f"transistor run: {reason}")
    with open(os.path.join(work, "transistor_errors.csv"), "w") as handle:
        handle.write("t_ref_s,error_s\n")
        handle.writelines(f"{t:.12e},{e:.6e}\n" for t, e in pairs)
    print("run transistor: every analog block on transistors, RTL co-simulated, started in lock at the code"
          " the placed stand-ins give for the target, with a phase step, gear x8")
    print(f"transistor_fine = {fine_t}\ntransistor_step_ps = {(pairs[0][1] - balance) * 1e12:.3f}\n"
          f"transistor_cycles = {len(pairs)}\ntransistor_last_error_ps = {pairs[-1][1] * 1e12:.3f}")
    print(f"count_errors = {count_bad}\nsign_errors = {sign_bad}")
    sys.stdout.flush()

    # The model starts from the transistor run's state on the table moved onto the transistor ring's own
    # frequency at the start, which takes the measured offset out where it acts, since the decisions
    # follow the drift. No line fitted over the ten cycles is taken off: bb holds one sign for most of
    # them, so a wrong kick reads as a line too.
    moved = [f + shift for f in freqs]
    t_change = next((row[0] for row in log if row[3] != fine_t), None)
    if t_change is None:
        raise BenchError("the transistor run never changed its fine code")
    offset = window_frequency(ring, 15e-9, t_change - 0.2e-9) - bent_frequency(codes, moved, curve, fine_t)
    print(f"transistor_offset_khz = {offset / 1e3:.2f}")
    step_t = pairs[0][1] - balance
    model = model_response(work, model_params(corner, band, codes, [f + offset for f in moved], rise, tau,
                                              band_freqs, lsb, dtc_delay),
                           band, fine_t, g_code, step_t, beta, ki)
    pct, rows = agreement(read_errors(os.path.join(work, "transistor_errors.csv"), TEN), model, balance, step_t)
    say("agreement: cycle, transistor less the switching point, model, difference (ps)")
    for k, measured, modelled, difference in rows:
        say(f"{k:3d} {measured * 1e12:9.3f} {modelled * 1e12:9.3f} {difference * 1e12:+8.3f}")
    print(f"agreement_pct = {pct:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, OSError) as err:
        print(f"loop bench failed: {err}", file=sys.stderr)
        for run in Ngspice.running:
            run.process.kill()
        sys.exit(1)
