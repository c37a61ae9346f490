#!/usr/bin/env python3
"""Slopes of rtl/fine_linear.sv from parameter files of bench model: the binary node's table of each
file fitted by a quadratic in its units (as the loop model reads it), normalised to one mean step a
code, averaged, and cut into eight regions of 16 linear codes.

    python3 scripts/fine_shape.py tests/cases/corners/*.json
"""
import json
import sys

import numpy as np

REGIONS = 8


def shape(paths):
    """Mean quadratic of the binary node over the files' tables, F(128) = 128."""
    fits = []
    for path in paths:
        with open(path) as handle:
            params = json.load(handle)
        for table in params["dco"]["fine"]:
            units = np.array(table["binary"]["units"], dtype=float)
            df = np.array(table["binary"]["df_hz"], dtype=float)
            if len(units) < 3 or len(units) != len(df):
                raise ValueError(f"{path}: band {table['band']} has no usable binary table")
            curve = np.polyfit(units, df, 2)
            span = np.polyval(curve, 128) - np.polyval(curve, 0)
            if span <= 0:
                raise ValueError(f"{path}: band {table['band']}'s binary node does not rise")
            fits.append(curve * 128 / span)
    if not fits:
        raise ValueError("no parameter file given")
    return np.mean(fits, axis=0)


def slopes(curve):
    """Quarter codes each region of 16 linear codes spans, whole numbers summing to 512."""
    rise = lambda c: np.polyval(curve, c) - np.polyval(curve, 0)
    breaks = []
    for r in range(REGIONS + 1):
        low, high = 0.0, 128.0
        for _ in range(60):
            mid = (low + high) / 2
            low, high = (mid, high) if rise(mid) < 128 * r / REGIONS else (low, mid)
        breaks.append((low + high) / 2)
    exact = 4 * np.diff(breaks)
    whole = np.round(exact).astype(int)
    while whole.sum() != 4 * 128:
        error = exact - whole
        k = int(np.argmax(error)) if whole.sum() < 4 * 128 else int(np.argmin(error))
        whole[k] += 1 if whole.sum() < 4 * 128 else -1
    return [int(x) for x in whole]


def main(paths):
    s = slopes(shape(paths))
    starts = [sum(s[:r]) for r in range(REGIONS)]
    recips = [int(round(2 ** 20 / x)) for x in s]
    print("slope", s)
    print("start", starts)
    print("recip", recips)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
