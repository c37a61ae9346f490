#!/usr/bin/env python3
"""Plot the DCO tuning curves of a dco_tune run (every band at fine 0 and 2047) and the fine codes of
the dco_fine run at the same corner (the band used for 2.875 GHz).

    python3 scripts/plot_tune.py [TUNE_LOG FINE_LOG] [PNG] [title]

The logs are those of `make r4` and `make r11` (signoff sim benches/review.toml dco_tune, dco_fine),
tt by default; PNG defaults to doc/img/dco_tune_tt.png. Both benches read every frequency about
0.2% low at their 7 ps step.
"""
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TUNE_LOG = "build/signoff/review.sim.dco_tune/spec/dco_tune/tt/run.log"
FINE_LOG = "build/signoff/review.sim.dco_fine/spec/dco_fine/tt/run.log"
PNG = "doc/img/dco_tune_tt.png"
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
    return curve, fine, figures


def read_both(tune_log, fine_log):
    curve, _, figures = read(tune_log)
    _, fine, fine_figures = read(fine_log)
    if len(curve) != 64:
        raise SystemExit(f"{tune_log}: expected the 64 curve lines of a dco_tune run")
    if not fine:
        raise SystemExit(f"{fine_log}: expected the fine lines of a dco_fine run")
    if fine_figures.get("band_2875") != figures.get("band_2875"):
        raise SystemExit(f"{tune_log}, {fine_log}: the two runs used different bands for 2.875 GHz")
    figures.update(fine_figures)
    return curve, fine, figures


def main(tune_log, fine_log, target, title):
    curve, fine, figures = read_both(tune_log, fine_log)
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
    logs = args[:2] if len(args) >= 2 else [TUNE_LOG, FINE_LOG]
    main(logs[0], logs[1], args[2] if len(args) > 2 else PNG,
         args[3] if len(args) > 3 else
         "DCO tuning at tt (schematic): make r4 and make r11 (benches dco_tune, dco_fine)")
