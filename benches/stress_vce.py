#!/usr/bin/env python3
"""Bench `stress`, after its deck: the largest Vce of every block's HBTs and the bias devices' base
currents, from the run's netlist and the raw file the deck wrote (stress.raw, the judged window only)."""
import os
import sys

sys.path.insert(0, os.getcwd())
from meas.edges import MeasureError  # noqa: E402
from meas.stress import (base_currents, figure_name, hbts, peak_vce, read_netlist, read_raw,  # noqa: E402
                         saved_base_currents, worst_vce)

# the blocks built with HBTs; each must show some, so that a netlist read wrong can't pass
HBT_CELLS = ["bias", "dco", "divbuf", "phbuf", "div", "bbpd"]
CELLS = HBT_CELLS + ["dtc", "refbuf"]
SHOWN = 1.5


def main(folder):
    deck = os.path.join(folder, "run.sp")
    subckts, top = read_netlist(deck, deck=True)
    devices = hbts(subckts, top, set(CELLS))
    names, data = read_raw(os.path.join(folder, "stress.raw"))
    peaks = peak_vce(devices, names, data)
    worst = worst_vce(peaks)
    missing = [cell for cell in HBT_CELLS if cell not in worst]
    if missing:
        raise MeasureError("no npn13G2 found in " + ", ".join(missing))
    currents = base_currents(names, data)
    strange = sorted(set(currents) - {path for _, path, _, _, _ in devices})
    if strange:
        raise MeasureError("base currents saved for devices not in the netlist: " + ", ".join(strange))
    lost = sorted(saved_base_currents(deck) - set(currents))
    if lost:
        raise MeasureError("the deck saves base currents that the record lacks: " + ", ".join(lost))

    # every device near the rule, for the log
    for cell, path, vce in sorted(peaks, key=lambda peak: -peak[2]):
        if vce > SHOWN:
            print(f"# {cell} {path}: Vce {vce:.3f} V")
    for cell in sorted(worst, key=CELLS.index):
        print(f"# {cell}: {len([d for d in devices if d[0] == cell])} HBTs, largest Vce at {worst[cell][1]}")
        print(f"vce_{cell}_v = {worst[cell][0]:.4f}")
    print(f"vce_max_v = {max(v for v, _ in worst.values()):.4f}")
    for path, current in sorted(currents.items()):
        print(f"ib_{figure_name(path)}_ua = {current * 1e6:.4f}")
    print(f"ib_bias_min_ua = {min(currents.values()) * 1e6:.4f}")
    print(f"base_reversed = {sum(1 for c in currents.values() if c < 0)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(os.environ.get("SIGNOFF_DIR") or sys.argv[1]))
    except (MeasureError, IndexError) as err:
        print(f"stress bench failed: {err}", file=sys.stderr)
        sys.exit(1)
