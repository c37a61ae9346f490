#!/usr/bin/env python3
"""Plot the DCO tuning curves of one dco_tune run: every band at fine 0 and 2047, and the fine codes
measured in the band used for 2.875 GHz.

    python3 scripts/plot_tune.py [RUN_LOG] [PNG] [title]

RUN_LOG is the log of `signoff sim benches/review.toml dco_tune --corner CORNER` (benches/dco_tune.sp;
default build/signoff/review.sim.dco_tune/spec/dco_tune/tt/run.log), or any file holding its lines
"curve BAND F0_GHZ F1_GHZ", "fine CODE F_GHZ DF_KHZ" and "band_2875 = N". PNG defaults to
docs/img/dco_tune_tt.png, which is made from the tt run. The figures are from the schematic (the DCO
with its buffers, loads and bias on transistors); the 5 ps step of the bench reads every frequency
about 0.1% low.
"""
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUN_LOG = "build/signoff/review.sim.dco_tune/spec/dco_tune/tt/run.log"
PNG = "docs/img/dco_tune_tt.png"
NUM = r"([-+0-9.eE]+)"


def read(source):
    curve, fine, figures = {}, [], {}
    with open(source) as handle:
        for line in handle:
            line = line.strip().strip('"')
            m = re.fullmatch(r"curve (\d+) " + NUM + " " + NUM, line)
            if m:
                curve[int(m.group(1))] = (float(m.group(2)), float(m.group(3)))
                continue
            m = re.fullmatch(r"fine " + NUM + " " + NUM + " " + NUM, line)
            if m:
                fine.append((int(float(m.group(1))), float(m.group(2)), float(m.group(3))))
                continue
            m = re.fullmatch(r"(\w+)\s*=\s*" + NUM, line)
            if m:
                figures[m.group(1)] = float(m.group(2))
    if len(curve) != 64 or not fine:
        raise SystemExit(f"{source}: expected 64 curve lines and the fine lines of a dco_tune run")
    return curve, fine, figures


def main(source, target, title):
    curve, fine, figures = read(source)
    used = int(figures.get("band_2875", -1))
    bands = sorted(curve)
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(7.6, 3.3), dpi=100,
                                   gridspec_kw={"width_ratios": [1.25, 1]})
    ax1.axhspan(2.8, 3.0, color="0.88", zorder=0, label="2.8 to 3.0 GHz")
    ax1.plot(bands, [curve[b][0] for b in bands], "-", lw=1, label="fine 0")
    ax1.plot(bands, [curve[b][1] for b in bands], "--", lw=1, label="fine 2047")
    if used in curve:
        ax1.plot([used, used], list(curve[used]), "k-", lw=2.5, label=f"band {used} (2.875 GHz)")
    if "overlap_min" in figures:
        ax1.text(0.97, 0.03, "least overlap %.2f of the fine range" % figures["overlap_min"],
                 transform=ax1.transAxes, ha="right", va="bottom", fontsize=7)
    ax1.set_xlabel("band code cb")
    ax1.set_ylabel("frequency (GHz)")
    ax1.set_xlim(0, 63)
    ax1.grid(alpha=0.3)
    ax1.legend(fontsize=7, loc="upper left")
    # the fine codes, sorted; repeated codes (the A-B-A windows) are averaged
    by_code = {}
    for code, f_ghz, df_khz in fine:
        by_code.setdefault(code, []).append(df_khz)
    codes = sorted(by_code)
    df_mhz = [sum(by_code[c]) / len(by_code[c]) / 1e3 for c in codes]
    ax2.plot(codes, df_mhz, ".-", lw=0.8, ms=4)
    f_zero = [f for code, f, _ in fine if code == 0]
    if f_zero:
        ax2.axhline((2.875 - f_zero[-1]) * 1e3, color="grey", lw=0.6, ls=":", label="2.875 GHz")
    ax2.set_xlabel("fine code")
    ax2.set_ylabel("f - f(fine 0) (MHz)")
    ax2.set_xlim(0, 2047)
    text = []
    for name, fmt in (("fine_range_mhz", "range %.1f MHz"), ("fine_step_max_khz", "largest step %.1f kHz"),
                      ("fine_step_carry_khz", "carry 1919->1920 %.1f kHz"),
                      ("fine_step_top_khz", "top 2046->2047 %.1f kHz")):
        if name in figures:
            text.append(fmt % figures[name])
    ax2.text(0.03, 0.97, "\n".join(text), transform=ax2.transAxes, va="top", fontsize=7)
    ax2.set_title(f"band {used}", fontsize=8)
    ax2.grid(alpha=0.3)
    ax2.legend(fontsize=7, loc="lower right")
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    fig.savefig(target)


if __name__ == "__main__":
    args = sys.argv[1:]
    if args and args[0] in ("-h", "--help"):
        raise SystemExit(__doc__)
    main(args[0] if args else RUN_LOG, args[1] if len(args) > 1 else PNG,
         args[2] if len(args) > 2 else
         "DCO tuning at tt (schematic): signoff sim benches/review.toml dco_tune --corner tt")
