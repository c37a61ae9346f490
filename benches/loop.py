#!/usr/bin/env python3
"""Bench `loop`: sprigclk's whole loop on transistors at one corner, the logic co-simulated.

Run by signoff as a command bench with every block in `cell`: it includes $SIGNOFF_HEADER (the corner's
models, temperature, vdd and vddh) and $SIGNOFF_NETLIST (the blocks) in its own decks, works in
$SIGNOFF_DIR and prints its figures as `name = number`.

1. Presets from the block netlists at this corner: the DCO band and fine code nearest 2.875 GHz (the
   analog top with its codes held by sources, frequency from the ring's zero crossings), and the DTC
   gain G = T_dco / LSB (the DTC driven by the divider, LSB from codes D_OFF and D_OFF + 128).
2. Phase alignment: short runs of the whole loop with the loop gains at zero find the reference delay that
   puts the DTC output 50 ps behind the reference at the first cycle the loop acts on.
3. The whole loop: every analog block as transistors, the RTL (rtl/*.sv) co-simulated in d_cosim with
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
SPAN = int(os.environ.get("LOOP_SPAN", "160"))   # reference cycles of the closed-loop run
RST_CYCLES = 2             # logic reset, in reference cycles, then the filter holds two more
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


def kick():
    """Start-up kick of the ring (an initial condition on stage 0, released at the first time step)."""
    vddh = corner_value("vddh")
    return f".ic v(xtop.o0p)={vddh} v(xtop.o0n)={vddh - 0.4:.4f}\n"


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


def deck_head(title, blocks):
    return "\n".join([
        title,
        f".include {need('SIGNOFF_HEADER')}",
        f".include {blocks}",
        f".include {os.path.join(ROOT, 'circuits', 'sprigclk_analog.sp')}",
        f".include {os.path.join(ROOT, 'benches', 'lane_load.sp')}",
        "Vvddh vddh 0 {vddh}",
        "Vvdd vdd 0 {vdd}",
        "Vvddl vddl 0 2.5",
        "* the lanes' samplers on their own supply",
    ] + [f"xl{k} ph{k}p ph{k}n vddl 0 lane_load" for k in range(8)]) + "\n"


TOP = ("xtop ref_in " + " ".join(CODE_LINES) + " bb ref_ck ck8 "
       + " ".join(f"ph{k}p ph{k}n" for k in range(8)) + " vddh vdd 0 sprigclk_analog\n")


def ref_source(delay):
    """100 MHz square wave 0 to 0.8 V open-circuit, 100 ps 10-90 edges (125 ps linear ramps), 50 ohm."""
    return (f"Vref refsrc 0 pulse(0 0.8 {delay:.6e} 125p 125p {5e-9 - 125e-12:.6e} {T_REF:.6e})\n"
            "Rref refsrc ref_in 50\n")


def held_codes(codes):
    """Code lines held by sources (the logic's outputs, frozen) for the preset runs."""
    return "".join(f"V{name} {name} 0 {{{'vdd' if codes[name] else 0}}}\n" for name in CODE_LINES)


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

def measure_frequency(work, blocks, band, fine, tag):
    """DCO frequency with the codes held, from o0p - o0n zero crossings over the last 20 ns of 30 ns."""
    codes = code_map(band, fine, 12, D_OFF)
    text = (deck_head(f"loop preset: DCO at band {band} fine {fine}", blocks) + ref_source(REF_T0)
            + held_codes(codes) + TOP
            + kick()
            + ".options method=trap reltol=1e-4\n"
            + ".tran 5p 30n\n.control\nrun\n"
            + "let vd = v(xtop.o0p)-v(xtop.o0n)\n"
            + "meas tran ta when vd=0 rise=1 from=10n\n"
            + "meas tran tb when vd=0 rise=41 from=10n\n"
            + "let f_ghz = 40/(tb-ta)/1e9\necho \"f_ghz = $&f_ghz\"\n.endc\n.end\n")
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


def preset_dtc(work, blocks, band, fine):
    """DTC LSB in the loop's own setting: the divider running from the DCO at the preset, DTC codes held
    at D_OFF and D_OFF + 128, delay from div_out to dtc_out rising edges at vdd/2."""
    delays = {}
    half = corner_value("vdd") / 2
    for code in (D_OFF, D_OFF + 128):
        codes = code_map(band, fine, 12, code)
        text = (deck_head(f"loop preset: DTC at code {code}", blocks) + ref_source(REF_T0)
                + held_codes(codes) + TOP
                + kick()
                + ".options method=trap reltol=1e-4\n"
                + ".tran 2p 45n\n.control\nrun\n"
                + f"meas tran ta when v(xtop.div_out)={half} rise=3\n"
                + f"meas tran tb when v(xtop.dtc_out)={half} rise=3\n"
                + "let dly_ps = (tb-ta)*1e12\necho \"dly_ps = $&dly_ps\"\n.endc\n.end\n")
        out = run_ngspice(work, f"preset_dtc_{code}", text)
        match = re.search(r"^dly_ps = (\S+)", out, re.M)
        if not match:
            raise BenchError(f"no DTC delay measured at code {code}")
        delays[code] = float(match.group(1)) * 1e-12
    lsb = (delays[D_OFF + 128] - delays[D_OFF]) / 128
    if not 0.3e-12 < lsb < 10e-12:
        raise BenchError(f"DTC LSB of {lsb*1e12:.3f} ps is not credible")
    return lsb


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


def loop_deck(blocks, vvp, ref_delay, cycles, title):
    outs = " ".join(f"dl_{n}" for n in CODE_LINES)
    return (deck_head(title, blocks) + ref_source(ref_delay) + TOP
            + "* the logic: RTL in Icarus through d_cosim; bridges with the threshold at vdd/2 both ways\n"
            + "aadc [ref_ck bb] [dl_ref dl_bb] adcb\n"
            + ".model adcb adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12\n"
            + f"alogic [dl_ref dl_bb] [{outs}] logic\n"
            + f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12\n'
            + f"adac [{outs}] [{' '.join(CODE_LINES)}] dacb\n"
            + ".model dacb dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=80e-12 t_fall=80e-12\n"
            + kick()
            + ".options method=trap reltol=1e-4\n"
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


def align(work, blocks, vvp):
    """Reference delay that puts the DTC output PHASE0 behind the reference at the first active cycle."""
    delay = REF_T0 + 2e-9
    for attempt in range(4):
        text = loop_deck(blocks, vvp, delay, RST_CYCLES + 6, f"loop alignment run {attempt}")
        run_ngspice(work, f"align_{attempt}", text.replace("loop_waves.txt", f"align_{attempt}.txt"))
        shutil.copy(os.path.join(work, f"align_{attempt}.txt"), os.path.join(work, "loop_waves.txt"))
        ref, fb = edges_of(work)
        pairs = phase_errors(ref, fb, T_REF)
        t_act = first_active(ref, delay)
        near = min(pairs, key=lambda pair: abs(pair[0] - t_act))
        if abs(near[0] - t_act) > 1e-9:
            raise BenchError("the alignment run has no reference edge at the first active cycle")
        error = near[1]
        if abs(error - PHASE0) < 2e-12:
            return delay, error
        delay += error - PHASE0           # a later reference makes the DTC output less late
        delay = REF_T0 + ((delay - REF_T0) % T_REF)
    raise BenchError(f"phase alignment did not converge: {error*1e12:.1f} ps at the first active cycle")


def main():
    work = need("SIGNOFF_DIR")
    need("SIGNOFF_HEADER")
    os.makedirs(work, exist_ok=True)
    blocks = blocks_netlist(work)
    band, fine, f_preset, step = preset_dco(work, blocks)
    lsb = preset_dtc(work, blocks, band, fine)
    g = (1 / F_TARGET) / lsb
    g_code = int(round(g * 16))
    if not 0 < g_code < 4096:
        raise BenchError(f"DTC gain {g:.1f} codes per unit residue is outside G's range")
    print(f"band = {band}\nfine_preset = {fine}\nf_preset_ghz = {f_preset/1e9:.6f}")
    print(f"fine_step_khz = {step/1e3:.3f}\ndtc_lsb_ps = {lsb*1e12:.4f}\ng_preset = {g:.3f}")
    sys.stdout.flush()

    vvp = wrapper_verilog(work, band, fine, g_code, 0, 0, False)
    delay, error0 = align(work, blocks, vvp)
    print(f"aligned_error_ps = {error0*1e12:.3f}")
    vvp = wrapper_verilog(work, band, fine, g_code, BETA, KI, True)
    run_ngspice(work, "loop", loop_deck(blocks, vvp, delay, SPAN, "sprigclk closed loop"))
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
