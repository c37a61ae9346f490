#!/usr/bin/env python3
"""The DCO's phase noise by source group, from the noise_details.json of bench noise (or model).

    python3 scripts/plot_dco_noise.py DETAILS.json PNG [title]
"""
import json
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {
    "pairs": "ring pairs",
    "loads": "loads",
    "tails": "tails",
    "bias": "bias line",
    "fine": "fine bank",
    "band": "band switches and holds",
    "rest": "rest (buffers, lanes)",
}
LOW, HIGH = 1e4, 1e8


def spectrum(part, sweep, offsets):
    """L(f) in dBc/Hz of one part: its white rate at f0, its slow rate (linear in log f between the
    sweep's points) and its 1/f coefficient, L = S_phi / 2."""
    logs = [math.log(f) for f in sweep]
    slow = part["slow_rate"]
    result = []
    for f in offsets:
        x = math.log(f)
        k = max(i for i in range(len(logs) - 1) if logs[i] <= x)
        share = (x - logs[k]) / (logs[k + 1] - logs[k])
        rate = part["white_rate"] + slow[k] + share * (slow[k + 1] - slow[k]) + part["flicker_rate"] / f
        result.append(10 * math.log10(rate / (2 * (2 * math.pi * f) ** 2)) if rate > 0 else float("nan"))
    return result


def main(source, target, title):
    with open(source) as handle:
        details = json.load(handle)
    try:
        sweep, sources = details["sweep_hz"], details["sources"]
    except KeyError as err:
        raise SystemExit(f"{source}: no {err} (not a noise_details.json with sources)")
    if set(sources) != set(LABELS) or not (sweep[0] <= LOW and sweep[-1] >= HIGH):
        raise SystemExit(f"{source}: groups {sorted(sources)} or a sweep from {sweep[0]:.3g} to {sweep[-1]:.3g} Hz")
    offsets = [LOW * (HIGH / LOW) ** (i / 200) for i in range(201)]
    total = {key: sum(part[key] for part in sources.values()) for key in ("white_rate", "flicker_rate")}
    total["slow_rate"] = [sum(part["slow_rate"][k] for part in sources.values()) for k in range(len(sweep))]

    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for name, label in LABELS.items():
        ax.semilogx(offsets, spectrum(sources[name], sweep, offsets), lw=1.0, label=label)
    ax.semilogx(offsets, spectrum(total, sweep, offsets), "k-", lw=1.6, label="total")
    ax.axvline(details["offset_hz"], color="0.6", lw=0.6, ls=":")
    ax.set_xlim(LOW, HIGH)
    ax.set_ylim(-160, -40)
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7, loc="upper right", ncol=2)
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else
         "sprigclk DCO phase noise by source at tt (schematic, an estimate from .noise and the ISF)")
