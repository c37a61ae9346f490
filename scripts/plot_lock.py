#!/usr/bin/env python3
"""Lock transient of one loop bench run, the phase error at the detector per reference cycle.

    python3 scripts/plot_lock.py RUN/loop_errors.csv doc/img/lock_tt.png [title]

loop_errors.csv is written by benches/loop.py for its settling run (or the whole transistor loop of
make loop-full): reference edge time and error from the first decision the filter acts on to the end of
the judged window.
"""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target, title):
    with open(source) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{source} holds no cycles")
    t0 = float(rows[0]["t_ref_s"])
    cycles = [(float(r["t_ref_s"]) - t0) * 100e6 for r in rows]
    errors = [float(r["error_s"]) * 1e12 for r in rows]
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    ax.plot(cycles, errors, ".-", lw=0.8, ms=3)
    ax.axhline(15, color="grey", lw=0.6, ls="--")
    ax.axhline(-15, color="grey", lw=0.6, ls="--")
    if len(cycles) > 40:
        ax.axvspan(cycles[-40], cycles[-1], color="green", alpha=0.08, label="last 40 cycles (lock_error_ps)")
    ax.set_xlabel("reference cycle")
    ax.set_ylabel("DTC output - reference (ps)")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=8, loc="upper right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else
         "sprigclk settling run at tt, FCW 28.75 (schematic and stand-ins, noiseless)")
