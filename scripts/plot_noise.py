#!/usr/bin/env python3
"""Output phase noise by source, from the table of `sprigmodel --sources PARAMS.json`.

    python3 scripts/plot_noise.py SOURCES.txt doc/img/phase_noise_tt.png [title]
"""
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {
    "dco": "DCO (white and flicker FM)",
    "sign": "detector's sign (bang-bang)",
    "reference": "reference receiver",
    "dtc": "DTC",
    "detector": "detector's own noise",
    "linear": "sum, linearised loop",
    "model": "event-driven model",
}


def read_table(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("note:")]
    if not lines or lines[0][0] != "f_hz":
        raise SystemExit(f"{path}: no table header (f_hz ...)")
    names = lines[0]
    if set(names[1:]) != set(LABELS):
        raise SystemExit(f"{path}: columns {names[1:]} are not the model's sources")
    rows = []
    for line in lines[1:]:
        if len(line) != len(names):
            raise SystemExit(f"{path}: bad row {' '.join(line)}")
        rows.append([float(x) for x in line])
    if len(rows) < 10:
        raise SystemExit(f"{path}: {len(rows)} rows")
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


def main(source, target, title):
    table = read_table(source)
    f = table["f_hz"]
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for name in ("dco", "sign", "dtc", "reference", "detector"):
        ax.semilogx(f, table[name], lw=1.0, label=LABELS[name])
    ax.semilogx(f, table["linear"], "k-", lw=1.6, label=LABELS["linear"])
    points = [(x, y) for x, y in zip(f, table["model"]) if not math.isnan(y)]
    ax.semilogx([x for x, _ in points], [y for _, y in points], "k.", ms=4, label=LABELS["model"])
    ax.set_xlim(f[0], f[-1])
    ax.set_ylim(-160, -70)
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7, loc="lower left")
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else
         "sprigclk output phase noise by source at tt, FCW 28.75 (model, an estimate)")
