#!/usr/bin/env python3
"""Gain-offset fit of the DTC's code-to-delay table (benches/dtc.sp writes dtc_table.csv).

    delay(d) = t0 + LSB x d + e(d),   d = 0 .. n,   n = ceil(T_dco / LSB)

The codes in use run from 0 to n, T_dco = 1 / 2.875 GHz: the loop never asks for more than one
DCO period of delay. n depends on the LSB it bounds, so the fit starts from LSB = range / 255 and
repeats until n stops moving. Printed (each as "name = number"):
    lsb_ps      slope of the least-squares line over codes 0..n
    inl_ps      max |e(d)| over codes 0..n
    dnl_ps      max |delay(d+1) - delay(d) - LSB| over codes 0..n
    codes_used  n
The table is read from the path given, else $SIGNOFF_DIR/dtc_table.csv, else ./dtc_table.csv.
A missing, short or garbled table exits non-zero and prints no figure.
"""
import math
import os
import sys

import numpy as np

T_DCO_PS = 1e12 / 2.875e9
N_CODES = 256


def read_table(path):
    """Return delays (ps) indexed by code 0..255; raise ValueError on any defect."""
    with open(path) as f:
        rows = [ln.strip() for ln in f if ln.strip()]
    if not rows or rows[0].replace(" ", "") != "code,delay_ps":
        raise ValueError(f"{path}: header 'code,delay_ps' missing")
    delay = {}
    for ln in rows[1:]:
        parts = ln.split(",")
        if len(parts) != 2:
            raise ValueError(f"{path}: bad row {ln!r}")
        code, value = int(parts[0]), float(parts[1])
        if not math.isfinite(value) or code in delay or not 0 <= code < N_CODES:
            raise ValueError(f"{path}: bad row {ln!r}")
        delay[code] = value
    if sorted(delay) != list(range(N_CODES)):
        raise ValueError(f"{path}: needs codes 0..{N_CODES - 1}, has {len(delay)}")
    return np.array([delay[c] for c in range(N_CODES)])


def fit(delay, t_dco_ps=T_DCO_PS):
    """Gain-offset fit over the codes in use; returns dict of figures."""
    lsb = (delay[-1] - delay[0]) / (N_CODES - 1)
    if not lsb > 0:
        raise ValueError("delay does not rise with the code")
    n = None
    for _ in range(20):
        n_new = min(N_CODES - 1, math.ceil(t_dco_ps / lsb))
        if n_new == n:
            break
        n = n_new
        d = np.arange(n + 1)
        lsb, t0 = np.polyfit(d, delay[: n + 1], 1)
    err = delay[: n + 1] - (t0 + lsb * d)
    steps = np.diff(delay[: n + 1])
    return {
        "lsb_ps": float(lsb),
        "inl_ps": float(np.max(np.abs(err))),
        "dnl_ps": float(np.max(np.abs(steps - lsb))),
        "codes_used": n,
    }


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "dtc_table.csv")
    else:
        path = "dtc_table.csv"
    try:
        figures = fit(read_table(path))
    except (OSError, ValueError) as exc:
        print(f"dtc_fit: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
