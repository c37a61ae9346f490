#!/usr/bin/env python3
"""Bench `power`, after its deck: each block's power from its own supply sources over the first four
whole divider periods of the record that the deck wrote (power.raw), and the total."""
import os
import sys

import numpy

sys.path.insert(0, os.getcwd())
from meas.edges import MeasureError  # noqa: E402
from meas.power import (assign_sources, block_power, block_supplies, check_moduli, divider_window,  # noqa: E402
                        supply_power, voltage_sources)
from meas.stress import read_netlist, read_raw  # noqa: E402

CELLS = ["bias", "dco", "divbuf", "phbuf", "div", "dtc", "bbpd", "refbuf"]
COPIES = {"divbuf": 4, "phbuf": 8}
# the word 28.75: p 12 once and 13 three times in every four periods, from the deck's 25 ns
MODULI = [28, 29, 29, 29]
START = 25e-9


def main(folder):
    deck = os.path.join(folder, "run.sp")
    subckts, top = read_netlist(deck, deck=True)
    supplies = assign_sources(block_supplies(subckts, top, set(CELLS)), voltage_sources(deck))
    counts = {cell: len({name for kind, name, *_ in supplies if kind == cell}) for cell in CELLS}
    wrong = [f"{cell} {counts[cell]}" for cell in CELLS if counts[cell] != COPIES.get(cell, 1)]
    if wrong:
        raise MeasureError("instances found: " + ", ".join(wrong))

    names, data = read_raw(os.path.join(folder, "power.raw"))
    index = {name: k for k, name in enumerate(names)}
    for key in ("v(div_out)", "v(o0p)", "v(o0n)"):
        if key not in index:
            raise MeasureError(f"no vector {key} in the record")
    divider_vdd = [node for kind, _, port, node, _ in supplies if kind == "div" and port == "vdd"]
    threshold = float(numpy.median(data[index[f"v({divider_vdd[0]})"]])) / 2
    ring = data[index["v(o0p)"]] - data[index["v(o0n)"]]
    start, end, moduli = divider_window(data[0], data[index["v(div_out)"]], ring, threshold, len(MODULI),
                                          START)
    check_moduli(moduli, MODULI)
    powers = supply_power(names, data, supplies, start, end)
    totals, largest, ports = block_power(powers)

    for (kind, name, port), power in sorted(powers.items(), key=lambda item: (CELLS.index(item[0][0]), item[0])):
        print(f"# {name} ({kind}) {port}: {power * 1e3:.4f} mW")
    print(f"window_start_ns = {start * 1e9:.3f}")
    print(f"window_ns = {(end - start) * 1e9:.3f}")
    print(f"f_dco_ghz = {sum(moduli) / (end - start) / 1e9:.5f}")
    print(f"modulus_mean = {sum(moduli) / len(moduli):.4f}")
    for cell in CELLS:
        print(f"power_{cell}_mw = {totals[cell] * 1e3:.4f}")
        if (cell, "vddh") in ports and (cell, "vdd") in ports:
            for port in ("vddh", "vdd"):
                print(f"power_{cell}_{port}_mw = {ports[(cell, port)] * 1e3:.4f}")
        if cell in COPIES:
            print(f"# {cell}: largest copy {largest[cell][1]}")
            print(f"power_{cell}_max_mw = {largest[cell][0] * 1e3:.4f}")
    print(f"total_mw = {sum(totals.values()) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(os.environ.get("SIGNOFF_DIR") or sys.argv[1]))
    except (MeasureError, IndexError) as err:
        print(f"power bench failed: {err}", file=sys.stderr)
        sys.exit(1)
