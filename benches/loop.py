#!/usr/bin/env python3
"""Bench `loop`: sprigclk's whole loop on transistors at one corner, the logic co-simulated.

Run by signoff as a command bench with every block in `cell`: it includes $SIGNOFF_HEADER (the corner's
models, temperature, vdd and vddh) and $SIGNOFF_NETLIST (the blocks) in its own decks, works in
$SIGNOFF_DIR and prints its figures as `name = number`.

1. Presets from the block netlists at this corner: the DCO band and fine code nearest 2.875 GHz (the
   ring with its buffers and loads, codes held by sources, frequency from the ring's zero crossings),
   and the DTC gain G = T_dco / LSB (the DTC driven by a stand-in for the divider's output stage, into
   the detector; LSB from codes D_OFF and D_OFF + 128).
2. Initial conditions: ngspice finds no operating point for the whole top (Newton, gmin and source
   stepping all fail, though every block converges on its own), so three parts are solved apart (the
   ring with its buffers; DTC, detector and reference receiver; divider with its clock buffer) and
   their node voltages start the whole top's transient as .ic values.
3. Phase alignment: short runs of the whole loop with the loop gains at zero find the reference delay that
   puts the DTC output 50 ps behind the reference at the first cycle the loop acts on.
4. The whole loop: every analog block as transistors, the RTL (rtl/*.sv) co-simulated in d_cosim with
   Icarus, FCW = 28.75, acquisition gear on, for SPAN reference cycles. Prints lock_error_ps, the peak
   |phase error| at the detector pins over the last 40 reference cycles, and span_cycles (R12).

LOOP_BEHAV (a comma list of block names) swaps those blocks for the behavioural stand-ins of
benches/behav/, which closed the loop before the transistor blocks existed; the sign-off run leaves it
unset. Exit status is non-zero when a simulation fails or a figure can't be measured.
"""
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from meas.edges import (MeasureError, peak_abs_error, phase_errors, read_wrdata,  # noqa: E402
                        rising_edges, settled_cycle)

F_REF = 100e6
T_REF = 1 / F_REF
F_TARGET = 2.875e9
FCW = 28.75
PHASE0 = 50e-12            # initial phase error: the DTC output 50 ps behind the reference
LAST = 40                  # cycles over which lock is judged
SPAN = 90                  # reference cycles of the closed-loop run: about 40 to settle, 40 judged
RST_CYCLES = 2             # logic reset, in reference cycles, then the filter holds two more
ALIGN_RUNS = 6             # alignment runs at most (a secant search; three or four suffice)
ALIGN_TOL = 2e-12          # the first active cycle within 2 ps of PHASE0
N_RST = int(FCW)            # division ratio in reset: frac_acc holds p at the word's integer part
ALIGN_SLOPE = 0.75         # first step: the error moved 0.73 ps per ps of delay at tt (0.77 in a swap run)
D_OFF = 4                  # the DTC code offset of rtl/dtc_ctrl.sv
BETA = 40                  # 5.0 LSB (unsigned 5.3): f_u about 2 MHz at sigma_t = 3 ps with a 27 kHz step
KI = 80                    # 0.078 LSB (units of 2^-10): ki / beta = 1/64
A_SH = 1                   # a = 1/2
REF_T0 = 2e-9              # first reference edge before alignment
BLOCKS = ["bias", "dco", "divbuf", "phbuf", "div", "dtc", "bbpd", "refbuf"]
CODE_LINES = (["cb%d" % i for i in range(5, -1, -1)] + ["ft%d" % i for i in range(14, -1, -1)]
              + ["fb%d" % i for i in range(6, -1, -1)] + ["p%d" % i for i in range(3, -1, -1)]
              + ["d%d" % i for i in range(7, -1, -1)])


class BenchError(Exception):
    pass


def need(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this bench through signoff")
    return value


def corner_value(name):
    """A corner parameter (vdd, vddh): signoff sets $SIGNOFF_<NAME>; else the header's .param line."""
    value = os.environ.get("SIGNOFF_" + name.upper())
    if value:
        return float(value)
    with open(need("SIGNOFF_HEADER")) as handle:
        match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*([0-9.eE+-]+)", handle.read())
    if not match:
        raise BenchError(f"the corner gives no {name}")
    return float(match.group(1))


def fcw_word(fcw):
    return int(round(fcw * 65536))


# ---------------------------------------------------------------- netlist and decks

def blocks_netlist(work):
    """The corner's block netlist, with the blocks named in LOOP_BEHAV swapped for stand-ins."""
    with open(need("SIGNOFF_NETLIST")) as handle:
        text = handle.read()
    behav = [b for b in os.environ.get("LOOP_BEHAV", "").split(",") if b]
    for name in behav:
        if name not in BLOCKS:
            raise BenchError(f"LOOP_BEHAV names {name}, which is not a block")
        pattern = re.compile(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n")
        text = pattern.sub("", text)
        with open(os.path.join(ROOT, "benches", "behav", name + ".sp")) as handle:
            text += "\n" + handle.read()
    path = os.path.join(work, "blocks.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def supplies(title, blocks, fixtures=("lane_rc",), ramp=False):
    """Title, corner header, block netlist, top wiring, fixtures and the three supplies (ramped from 0
    over 1 ns when asked)."""
    lines = [title, f".include {need('SIGNOFF_HEADER')}", f".include {blocks}",
             f".include {os.path.join(ROOT, 'circuits', 'sprigclk_analog.sp')}"]
    lines += [f".include {os.path.join(ROOT, 'benches', name + '.sp')}" for name in fixtures]
    on = (lambda v: f"pwl(0 0 1n {{{v}}})") if ramp else (lambda v: f"{{{v}}}")
    lines += [f"Vvddh vddh 0 {on('vddh')}", f"Vvdd vdd 0 {on('vdd')}",
              "* the lanes' samplers on their own supply, which follows vddh as the receiver's rail does",
              f"Vvddl vddl 0 {on('vddh')}"]
    return "\n".join(lines) + "\n"


def deck_head(title, blocks):
    """The whole analog top with the lanes' inputs (lane_rc, the linear stand-in of lane_load: the
    samplers' 104 HBTs would cost more run time than the phase outputs are worth to the loop)."""
    return (supplies(title, blocks)
            + "".join(f"xl{k} ph{k}p ph{k}n vddl 0 lane_rc\n" for k in range(8)))


TOP = ("xtop ref_in " + " ".join(CODE_LINES) + " bb ref_ck ck8 "
       + " ".join(f"ph{k}p ph{k}n" for k in range(8)) + " vddh vdd 0 sprigclk_analog\n")


def ref_source(delay):
    """100 MHz square wave 0 to 0.8 V open-circuit, 100 ps 10-90 edges (125 ps linear ramps), 50 ohm."""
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


def run_ngspice(work, name, text):
    deck = os.path.join(work, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = os.path.join(work, name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        out = handle.read()
    fatal = [line for line in out.splitlines()
             if re.search(r"(?i)\berror\b|singular matrix|timestep too small|simulation interrupted", line)
             and "warning" not in line.lower()]
    if result.returncode != 0 or fatal:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}): "
                         + "; ".join(fatal[:3]) + f" -- see {log}")
    return out


# ---------------------------------------------------------------- presets

def bias_part():
    """The bias block with every output it has no block for in this deck ending in a diode."""
    return ("xbias ib_dco ib_div ib_pd ib_db0 ib_db1 ib_db2 ib_db3 ib_b0 ib_b1 ib_b2 ib_b3 ib_b4 ib_b5 ib_b6"
            " ib_b7 vddh vdd 0 bias\n")


def ib_diodes(names):
    return "".join(f"xt_{n} {n} {n} 0 0 npn13G2 Nx=1\n" for n in names)


# The parts name their instances and nets as the top does (circuits/sprigclk_analog.sp), so that their
# operating points can start the top (initial_conditions).
RING = ("* the DCO as the loop sees it, wired as in the top: bias, ring, the divider buffer into the\n"
        "* divider's clock input (the divck_load fixture) and its three replicas into their 6 fF stubs,\n"
        "* the eight phase buffers with the lanes' inputs, the top's route estimates\n"
        + bias_part() + ib_diodes(["ib_div", "ib_pd"])
        + "xdco o0p o0n o1p o1n o2p o2n o3p o3n cb5 cb4 cb3 cb2 cb1 cb0\n"
        "+ ft14 ft13 ft12 ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1 ft0\n"
        "+ fb6 fb5 fb4 fb3 fb2 fb1 fb0 ib_dco vddh vdd 0 dco\n"
        + "".join(f"Cw_o{k}{s} o{k}{s} 0 10f\n" for k in range(4) for s in "pn")
        + "".join(f"xdb{k} {o}p {o}n o{k}p o{k}n ib_db{k} vddh 0 divbuf\nCw_{o}p {o}p 0 6f\nCw_{o}n {o}n 0 6f\n"
                  for k, o in enumerate(["ck", "rk1", "rk2", "rk3"]))
        + "xdl0 ckp ckn vddh 0 divck_load\n"
        + "".join(f"xpb{k} ph{k}p ph{k}n o{k % 4}{'pn'[k // 4]} o{k % 4}{'np'[k // 4]} ib_b{k} vddh 0 phbuf\n"
                  f"xl{k} ph{k}p ph{k}n vddl 0 lane_rc\n" for k in range(8)))

DRIVE = ("* the divider's output stage: a TSPC output (0.5u/1u) and the 1u/2u div_out inverter\n"
         "Vsrc src 0 pulse(0 {vdd} 2n 100p 100p 2.67n 10n)\n"
         "xsn a src 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u\n"
         "xsp a src vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u\n"
         "xon div_out a 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u\n"
         "xop div_out a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u\n"
         "Cw_div_out div_out 0 4f\n")

TIMING = ("* DTC, detector and reference receiver, as in the top, the DTC driven by DRIVE\n"
          "xdtc dtc_out div_out d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 dtc\nCw_dtc_out dtc_out 0 4f\n"
          "xref ref_ck ref_in vdd 0 refbuf\nCw_ref_ck ref_ck 0 20f\n"
          "xpd bb ref_ck dtc_out ib_pd vddh vdd 0 bbpd\nCw_bb bb 0 20f\n"
          + bias_part() + ib_diodes(["ib_dco", "ib_div"] + [f"ib_db{k}" for k in range(4)]
                                    + [f"ib_b{k}" for k in range(8)]))

DIVIDER = ("* the divider behind its clock buffer, the ring's nodes held at their two levels, the two\n"
           "* bias currents from fixture sources (the top's bias block starts from the ring part)\n"
           "Vo0p o0p 0 pwl(0 0 1n {vddh})\nVo0n o0n 0 pwl(0 0 1n {vddh-0.35})\n"
           "Iib_div vddh ib_div pwl(0 0 1n 50u)\nIib_db0 vddh ib_db0 pwl(0 0 1n 25u)\n"
           "xdb0 ckp ckn o0p o0n ib_db0 vddh 0 divbuf\nCw_ckp ckp 0 6f\nCw_ckn ckn 0 6f\n"
           "xdiv div_out ck8 ckp ckn p3 p2 p1 p0 ib_div vddh vdd 0 div\nCw_div_out div_out 0 4f\n"
           "Cw_ck8 ck8 0 30f\n")


def code_sources(codes, lines, ramp=False):
    high = "pwl(0 0 1n {vdd})" if ramp else "{vdd}"
    return "".join(f"V{n} {n} 0 {high if codes[n] else 0}\n" for n in lines)


def measure_frequency(work, blocks, band, fine, tag):
    """DCO frequency with its codes held, from o0p - o0n zero crossings: 30 cycles after 5 ns (down to
    2 GHz within the 21 ns run)."""
    codes = code_map(band, fine, 12, D_OFF)
    lines = code_sources(codes, [n for n in CODE_LINES if n[0] in "cf"])
    text = (supplies(f"loop preset: DCO at band {band} fine {fine}", blocks, ("lane_rc", "divck_load"))
            + RING + lines
            + f".ic v(o0p)={corner_value('vddh')} v(o0n)={corner_value('vddh') - 0.4:.4f}\n"   # start-up kick
            + ".options method=trap reltol=1e-4 rshunt=1e12\n"
            + ".tran 5p 21n\n.control\nrun\n"
            + "let vd = v(o0p)-v(o0n)\n"
            + "meas tran ta when vd=0 rise=1 from=5n\n"
            + "meas tran tb when vd=0 rise=31 from=5n\n"
            + "let f_ghz = 30/(tb-ta)/1e9\necho \"f_ghz = $&f_ghz\"\n.endc\n.end\n")
    out = run_ngspice(work, f"preset_f_{tag}", text)
    match = re.search(r"^f_ghz = (\S+)", out, re.M)
    if not match or not re.search(r"^tb\s*=", out, re.M):
        raise BenchError(f"no frequency measured at band {band} fine {fine}: the ring may not oscillate")
    return float(match.group(1)) * 1e9


def preset_dco(work, blocks):
    """Band by binary search at mid fine code, then the fine code by two secant steps."""
    mid = 1024
    lo, hi = 0, 63
    seen = {}

    def f_at(band, fine):
        key = (band, fine)
        if key not in seen:
            seen[key] = measure_frequency(work, blocks, band, fine, f"b{band}_f{fine}")
        return seen[key]

    while lo < hi:                      # highest band whose mid-code frequency is <= target
        band = (lo + hi + 1) // 2
        if f_at(band, mid) <= F_TARGET:
            lo = band
        else:
            hi = band - 1
    candidates = [b for b in (lo, lo + 1) if b <= 63]
    band = min(candidates, key=lambda b: abs(f_at(b, mid) - F_TARGET))
    f_lo, f_hi = f_at(band, 512), f_at(band, 1536)
    if not f_lo < F_TARGET < f_hi:
        raise BenchError(f"band {band} does not reach {F_TARGET/1e9} GHz within fine 512 to 1536 "
                         f"({f_lo/1e9:.4f} to {f_hi/1e9:.4f} GHz)")
    step = (f_hi - f_lo) / 1024
    fine = int(round(512 + (F_TARGET - f_lo) / step))
    f_fine = f_at(band, fine)
    fine = int(round(fine + (F_TARGET - f_fine) / step))
    fine = max(0, min(2047, fine))
    return band, fine, f_at(band, fine), step


def preset_dtc(work, blocks):
    """DTC LSB from codes D_OFF and D_OFF + 128: the DTC driven by a stand-in for the divider's output
    stage (DRIVE) into the detector; delay from the DTC's in to its out at vdd/2, third edge."""
    vdd = corner_value("vdd")
    delays = {}
    for code in (D_OFF, D_OFF + 128):
        codes = code_map(0, 0, 12, code)
        text = (supplies(f"loop preset: DTC at code {code}", blocks, ()) + DRIVE + TIMING
                + code_sources(codes, [f"d{i}" for i in range(8)]) + "Vrefin ref_in 0 0\n"
                + ".options method=trap reltol=1e-4 rshunt=1e12\n.tran 2p 30n 0 5p\n.control\nrun\n"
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
        raise BenchError(f"DTC LSB of {lsb*1e12:.3f} ps is not credible")
    return lsb


# ---------------------------------------------------------------- initial conditions

def operating_point(work, name, text, settle=0.0):
    """Node voltages of a deck's operating point, as {node: volts} (device-internal nodes left out).
    With settle > 0 the deck's supplies ramp up and the state after `settle` seconds of transient
    serves instead (for a part whose operating point ngspice does not find)."""
    values = {}
    if settle:
        table = os.path.join(work, name + ".txt")
        deck = (text + f".options rshunt=1e12\n.tran 10p {settle:.3e} {settle - 20e-12:.4e} 10p\n"
                f".control\nrun\nset wr_vecnames\nset wr_singlescale\nwrdata {table} all\n.endc\n.end\n")
        run_ngspice(work, name, deck)
        with open(table) as handle:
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
        out = run_ngspice(work, name, text + ".options rshunt=1e12\n.control\nop\nprint all\n.endc\n.end\n")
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


def initial_conditions(work, blocks, band, fine):
    """The three parts' operating points as .ic lines for the whole top: its inner nets prefixed
    xtop., its outputs and the lanes' inputs as the loop deck names them; the code lines and supplies
    are left to their sources."""
    codes = code_map(band, fine, 12, D_OFF)
    parts = [
        ("op_ring", 0.0, supplies("loop part: ring", blocks, ("lane_rc", "divck_load")) + RING
         + code_sources(codes, [n for n in CODE_LINES if n[0] in "cf"])),
        ("op_divider", 15e-9, supplies("loop part: divider", blocks, (), ramp=True) + DIVIDER
         + code_sources(codes, [f"p{i}" for i in range(4)], ramp=True)),
        ("op_timing", 0.0, supplies("loop part: DTC, detector, reference receiver", blocks, ()) + DRIVE
         + TIMING + code_sources(codes, [f"d{i}" for i in range(8)]) + "Vrefin ref_in 0 0\n"),
    ]
    ports = top_ports()
    driven = set(CODE_LINES) | {"vddh", "vdd", "vss", "0", "ref_in", "vddl", "src", "a"}
    values, hints = {}, ""
    for name, settle, text in parts:
        found = operating_point(work, name, text + (hints if "xbias" in text else ""), settle)
        # the bandgap has a second, zero-current solution: later parts start from the first one's
        hints = hints or "".join(f".nodeset v({n})={v:.6g}\n" for n, v in found.items()
                                 if n.startswith("xbias."))
        for node, volts in found.items():
            if node in driven or node.startswith(("xdl", "xt_")):
                continue                      # sources, and the fixtures that stand for the divider
            deck_level = node in ports or node.startswith("xl")     # top ports and the lanes' inputs
            values.setdefault(node if deck_level else "xtop." + node, volts)
    vddh = corner_value("vddh")
    values["xtop.o0p"], values["xtop.o0n"] = vddh, vddh - 0.4      # start-up kick of the ring
    path = os.path.join(work, "initial.spice")
    with open(path, "w") as handle:
        handle.write("* initial conditions of the whole top from its parts' operating points (benches/loop.py)\n")
        for node, volts in sorted(values.items()):
            handle.write(f".ic v({node})={volts:.6g}\n")
    return path


# ---------------------------------------------------------------- closed loop

def wrapper_verilog(work, band, fine, g_code, beta, ki, acq):
    text = f"""`timescale 1ns/1ps
// Generated by benches/loop.py for one run: the bench's wrapper around sprig_core. It holds the
// presets as a register write would, resets the logic for {RST_CYCLES} reference cycles and then loads G.
module loop_top(input ref_ck, input bb,
                output [5:0] cb, output [14:0] ft, output [6:0] fb, output [3:0] p, output [7:0] d);
  wire clk = ~ref_ck;                       // clk_log = not ref_ck
  reg [4:0] cnt = 5'd0;
  // count reference cycles; the edge that Icarus sees as the wire settles at time 0 is not one
  always @(posedge clk) if ($time > 0 && cnt != 5'd31) cnt <= cnt + 5'd1;
  wire rst_n = (cnt >= 5'd{RST_CYCLES});
  wire g_wr = (cnt == 5'd{RST_CYCLES});
  wire [1:0] gear;
  wire d_sat, gear_timeout;
  sprig_core core(.clk(clk), .rst_n(rst_n), .bb(bb), .fcw(21'd{fcw_word(FCW)}), .band(6'd{band}),
    .fine_preset(11'd{fine}), .g_wr(g_wr), .g_in(12'd{g_code}), .beta(8'd{beta}), .ki(8'd{ki}),
    .a_sh(2'd{A_SH}), .acq_en(1'b{int(acq)}), .cb(cb), .ft(ft), .fb(fb), .p(p), .d(d), .gear(gear),
    .d_sat(d_sat), .gear_timeout(gear_timeout));
endmodule
"""
    path = os.path.join(work, "loop_top.v")
    with open(path, "w") as handle:
        handle.write(text)
    rtl_dir = os.path.join(ROOT, "rtl")
    sources = sorted(os.path.join(rtl_dir, f) for f in os.listdir(rtl_dir) if f.endswith(".sv"))
    vvp = os.path.join(work, "loop_top")
    result = subprocess.run(["iverilog", "-g2012", "-s", "loop_top", "-o", vvp, path] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed: " + result.stderr.strip()[:500])
    return "loop_top"


def loop_deck(blocks, vvp, initial, ref_delay, cycles, title):
    outs = " ".join(f"dl_{n}" for n in CODE_LINES)
    return (deck_head(title, blocks) + ref_source(ref_delay) + TOP
            + "* the logic: RTL in Icarus through d_cosim; bridges with the threshold at vdd/2 both ways\n"
            + "aadc [ref_ck bb] [dl_ref dl_bb] adcb\n"
            + ".model adcb adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12\n"
            + f"alogic [dl_ref dl_bb] [{outs}] logic\n"
            + f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12\n'
            + f"adac [{outs}] [{' '.join(CODE_LINES)}] dacb\n"
            + ".model dacb dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=80e-12 t_fall=80e-12\n"
            + f".include {initial}\n"
            + ".options method=trap reltol=1e-4 rshunt=1e12\n"
            + "* only the three measured nets are kept (the whole top's vectors took 4 GB over 1 us)\n"
            + ".save v(ref_ck) v(xtop.dtc_out) v(bb)\n"
            + f".tran 5p {ref_delay + cycles * T_REF:.6e}\n.control\nrun\n"
            + "wrdata loop_waves.txt v(ref_ck) v(xtop.dtc_out) v(bb)\n.endc\n.end\n")


def edges_of(work):
    waves = read_wrdata(os.path.join(work, "loop_waves.txt"), ["ref_ck", "dtc_out", "bb"])
    vdd = max(waves["ref_ck"][1])
    if vdd < 0.9:
        raise MeasureError(f"ref_ck peaks at {vdd:.3f} V: the reference receiver is not switching")
    ref = rising_edges(*waves["ref_ck"], vdd / 2, 0.1 * vdd)
    fb = rising_edges(*waves["dtc_out"], vdd / 2, 0.1 * vdd)
    return ref, fb


def first_active(ref_edges, ref_delay):
    """Index of the reference edge whose decision the loop filter acts on first: the logic is in reset
    for RST_CYCLES clk_log edges, holds two more, and acts at the next (clk_log rises 5 ns after a
    reference edge), so it acts on the decision of reference edge RST_CYCLES + 2 (counting from 0)."""
    k = RST_CYCLES + 2
    return ref_delay + k * T_REF


def open_loop_errors(work, blocks, vvp, initial, delay, name, title):
    """A short run of the whole top to 6 ns after the first active reference edge (its divided edge lies
    within +-5 ns), and its phase errors as (reference edge time, error) pairs."""
    text = loop_deck(blocks, vvp, initial, delay, RST_CYCLES + 2.6, title)
    run_ngspice(work, name, text.replace("loop_waves.txt", f"{name}.txt"))
    shutil.copy(os.path.join(work, f"{name}.txt"), os.path.join(work, "loop_waves.txt"))
    ref, fb = edges_of(work)
    return phase_errors(ref, fb, T_REF)


def error_near(pairs, t, what):
    """The phase error at the reference edge within 1 ns of t."""
    near = min(pairs, key=lambda pair: abs(pair[0] - t))
    if abs(near[0] - t) > 1e-9:
        raise BenchError(f"the {what} has no divided edge paired with the reference edge at {t*1e9:.2f} ns")
    return near[1]


def align(work, blocks, vvp, initial):
    """Reference delay that puts the DTC output PHASE0 behind the reference at the first active cycle.

    The error does not follow the delay one for one (the divider's reset periods are fixed in time while
    the logic's release moves with the reference), so after the first step the next delay comes from the
    secant of the last two runs, while they lie on one branch (no wrap of the delay between them)."""
    delay = REF_T0 + 2e-9
    history = []
    for attempt in range(ALIGN_RUNS):
        pairs = open_loop_errors(work, blocks, vvp, initial, delay, f"align_{attempt}",
                                 f"loop alignment run {attempt}")
        error = error_near(pairs, first_active(None, delay), "alignment run")
        print(f"align run {attempt}: reference delay {delay*1e9:.4f} ns, error {error*1e12:.2f} ps",
              file=sys.stderr)
        if abs(error - PHASE0) < ALIGN_TOL:
            return delay, error
        slope = ALIGN_SLOPE               # d(error)/d(-delay): a later reference, a less late DTC output
        if history:
            d_prev, e_prev = history[-1]
            if abs(delay - d_prev) < T_REF / 2 and abs(delay - d_prev) > 1e-13:
                secant = -(error - e_prev) / (delay - d_prev)
                if 0.2 < secant < 2.0:
                    slope = secant
        history.append((delay, error))
        delay += (error - PHASE0) / slope
        delay = REF_T0 + ((delay - REF_T0) % T_REF)
    raise BenchError(f"phase alignment did not converge: {error*1e12:.1f} ps at the first active cycle")


def trim_fine(work, blocks, initial, band, fine, g_code, step, delay):
    """The whole top's own frequency at the preset codes, and the fine code corrected to F_TARGET.

    The ring deck of the presets stands the divider's clock input in with a fixture; the real divider
    loads the ring more (the top ran 6 MHz slower than its ring deck at tt). One short run of the whole
    top with the loop open gives the frequency from two reference edges whose divider period was counted
    wholly in reset (N = N_RST, DTC code D_OFF): f = N_RST / (T_REF + change of the phase error)."""
    vvp = wrapper_verilog(work, band, fine, g_code, 0, 0, False)
    pairs = open_loop_errors(work, blocks, vvp, initial, delay, "trim", "loop frequency trim run")
    change = (error_near(pairs, delay + (RST_CYCLES + 1) * T_REF, "trim run")
              - error_near(pairs, delay + RST_CYCLES * T_REF, "trim run"))
    f_top = N_RST / (T_REF + change)
    trimmed = max(0, min(2047, int(round(fine + (F_TARGET - f_top) / step))))
    return f_top, trimmed


def main():
    work = need("SIGNOFF_DIR")
    need("SIGNOFF_HEADER")
    os.makedirs(work, exist_ok=True)
    blocks = blocks_netlist(work)
    band, fine, f_preset, step = preset_dco(work, blocks)
    lsb = preset_dtc(work, blocks)
    g = (1 / F_TARGET) / lsb
    g_code = int(round(g * 16))
    if not 0 < g_code < 4096:
        raise BenchError(f"DTC gain {g:.1f} codes per unit residue is outside G's range")
    print(f"band = {band}\nfine_preset = {fine}\nf_preset_ghz = {f_preset/1e9:.6f}")
    print(f"fine_step_khz = {step/1e3:.3f}\ndtc_lsb_ps = {lsb*1e12:.4f}\ng_preset = {g:.3f}")
    sys.stdout.flush()

    initial = initial_conditions(work, blocks, band, fine)
    f_top, fine = trim_fine(work, blocks, initial, band, fine, g_code, step, REF_T0 + 2e-9)
    print(f"f_top_ghz = {f_top/1e9:.6f}\nfine_trimmed = {fine}")
    sys.stdout.flush()
    vvp = wrapper_verilog(work, band, fine, g_code, 0, 0, False)
    delay, error0 = align(work, blocks, vvp, initial)
    print(f"aligned_error_ps = {error0*1e12:.3f}")
    vvp = wrapper_verilog(work, band, fine, g_code, BETA, KI, True)
    run_ngspice(work, "loop", loop_deck(blocks, vvp, initial, delay, SPAN, "sprigclk closed loop"))
    ref, fb = edges_of(work)
    pairs = phase_errors(ref, fb, T_REF)
    t_act = first_active(ref, delay)
    active = [pair for pair in pairs if pair[0] >= t_act - T_REF / 2]
    with open(os.path.join(work, "loop_errors.csv"), "w") as handle:
        handle.write("t_ref_s,error_s\n")
        for t, e in pairs:
            handle.write(f"{t:.12e},{e:.6e}\n")
    lock_error = peak_abs_error(active, LAST)
    settled = settled_cycle(active, 15e-12)
    print(f"initial_error_ps = {active[0][1]*1e12:.3f}")
    print(f"settled_cycle = {settled if settled is not None else -1}")
    print(f"span_cycles = {len(active)}")
    print(f"lock_error_ps = {lock_error*1e12:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, OSError) as err:
        print(f"loop bench failed: {err}", file=sys.stderr)
        sys.exit(1)
