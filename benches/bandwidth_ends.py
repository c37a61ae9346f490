#!/usr/bin/env python3
"""Bench `bandwidth_ends`: the loop model's bandwidth and phase margin at words whose locked code sits at
either end of a segment of the DCO's binary node, near 2.8 and near 3.0 GHz, on the parameter files
that bench model wrote at five corners (tests/cases/corners). A command bench run by signoff."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.getcwd()
MODEL = os.path.join(ROOT, "build", "model", "sprigmodel")
CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot"]
FIGURES = ["bandwidth_low_mhz", "bandwidth_high_mhz", "phase_margin_deg"]


class BenchError(Exception):
    pass


def parse(text):
    """FIGURES from one `sprigmodel --ends` output; a figure missing, repeated or not a number fails."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^([a-z_]+) = (\S+)$", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a number") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError("the model printed no " + ", ".join(missing))
    return found


def combine(results):
    """The lowest bandwidth, the highest and the least margin over {corner: figures}; nan anywhere stays."""
    if not results:
        raise BenchError("no corner was run")
    values = list(results.values())

    def pick(name, choose):
        column = [v[name] for v in values]
        return float("nan") if any(x != x for x in column) else choose(column)

    return {"bandwidth_min_mhz": pick("bandwidth_low_mhz", min), "bandwidth_max_mhz": pick("bandwidth_high_mhz", max),
            "phase_margin_min_deg": pick("phase_margin_deg", min)}


def run(corner):
    path = os.path.join(ROOT, "tests", "cases", "corners", corner + ".json")
    if not os.path.exists(path):
        raise BenchError(f"{os.path.relpath(path, ROOT)} is missing")
    result = subprocess.run([MODEL, "--ends", path, "--seed", "1"], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"the model failed on {corner} (exit {result.returncode}): {result.stderr.strip()[:300]}")
    return result.stdout


def main():
    if not os.access(MODEL, os.X_OK):
        raise BenchError(f"{os.path.relpath(MODEL, ROOT)} is missing: build it with `make model`")
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        outputs = dict(zip(CORNERS, pool.map(run, CORNERS)))
    results = {}
    for corner in CORNERS:
        for line in outputs[corner].splitlines():
            if line.startswith("segment end: word") and ", band" in line[:40]:
                print(f"{corner}: {line}")
        results[corner] = parse(outputs[corner])
        print(f"{corner}: bandwidth {results[corner]['bandwidth_low_mhz']:.3f} to "
              f"{results[corner]['bandwidth_high_mhz']:.3f} MHz, margin {results[corner]['phase_margin_deg']:.1f} deg")
    for name, value in combine(results).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"bandwidth_ends failed: {error}", file=sys.stderr)
        sys.exit(1)
