#!/usr/bin/env python3
"""Bench `phases`, after its deck: the spacing of the eight phase buffers' outputs from the record the
deck wrote (phases.txt, ph0 to ph7 as differential voltages at the buffers' outputs)."""
import os
import sys

sys.path.insert(0, os.getcwd())
from meas.edges import MeasureError, read_wrdata  # noqa: E402
from meas.fits import rising_crossings  # noqa: E402
from meas.phases import phase_spacing, worst_spacing  # noqa: E402

PHASES = [f"ph{k}" for k in range(8)]
# from the record's start; settled spacings vary by under 0.01 ps from period to period
PERIODS = 16
HYSTERESIS = 0.05


def main(folder):
    waves = read_wrdata(os.path.join(folder, "phases.txt"), PHASES)
    times = waves["ph0"][0]
    crossings = [rising_crossings(times, waves[name][1], HYSTERESIS) for name in PHASES]
    period, spacings = phase_spacing(crossings, times[0], PERIODS)
    pair, error = worst_spacing(period, spacings)
    print(f"# window {crossings[0][0] * 1e9:.4f} ns, {PERIODS} periods")
    print(f"period_ps = {period * 1e12:.4f}")
    for k, spacing in enumerate(spacings):
        print(f"spacing_{k}_ps = {spacing * 1e12:.4f}")
    print(f"worst_pair = {pair}")
    print(f"spacing_err_ps = {abs(error) * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(os.environ.get("SIGNOFF_DIR") or sys.argv[1]))
    except (MeasureError, IndexError) as err:
        print(f"phases bench failed: {err}", file=sys.stderr)
        sys.exit(1)
