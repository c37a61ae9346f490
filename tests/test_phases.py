"""Tests of meas/phases.py and benches/phases_spacing.py (bench phases: the spacing of the eight phase
buffers' outputs), and of the phases deck's wiring against the analog top."""
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, ROOT)
from meas.edges import MeasureError  # noqa: E402
from meas.phases import phase_spacing, worst_spacing  # noqa: E402
from meas.stress import read_netlist  # noqa: E402

POST = os.path.join(ROOT, "benches", "phases_spacing.py")
with open(POST) as handle:
    PERIODS = int(re.search(r"(?m)^PERIODS = (\d+)$", handle.read()).group(1))
T = 340e-12


def crossings(offsets, periods, t0=1e-9, jitter=None):
    """Eight phases' crossings, phase k at k T/8 plus offsets[k], over `periods` periods and one more."""
    out = []
    for k, offset in enumerate(offsets):
        out.append([t0 + i * T + k * T / 8 + offset + (jitter(i, k) if jitter else 0.0)
                    for i in range(periods + 2)])
    return out


class Spacing(unittest.TestCase):
    def test_even(self):
        period, spacings = phase_spacing(crossings([0.0] * 8, 28), 0.0, 28)
        self.assertAlmostEqual(period, T, delta=1e-18)
        for s in spacings:
            self.assertAlmostEqual(s, T / 8, delta=1e-18)

    def test_known_answer(self):
        # phase 3 late by 2 ps: pair 2 (ph2 to ph3) 2 ps wide, pair 3 2 ps narrow
        offsets = [0.0] * 8
        offsets[3] = 2e-12
        period, spacings = phase_spacing(crossings(offsets, 28), 0.0, 28)
        self.assertAlmostEqual(spacings[2] - T / 8, 2e-12, delta=1e-17)
        self.assertAlmostEqual(spacings[3] - T / 8, -2e-12, delta=1e-17)
        self.assertAlmostEqual(sum(spacings), period, delta=1e-18)
        pair, error = worst_spacing(period, spacings)
        self.assertIn(pair, (2, 3))
        self.assertAlmostEqual(abs(error), 2e-12, delta=1e-17)

    def test_last_pair_wraps(self):
        # phase 7 early by 1.5 ps: pair 7 (ph7 to the next ph0) is 1.5 ps wide
        offsets = [0.0] * 7 + [-1.5e-12]
        period, spacings = phase_spacing(crossings(offsets, 10), 0.0, 10)
        self.assertAlmostEqual(spacings[7] - T / 8, 1.5e-12, delta=1e-17)
        self.assertAlmostEqual(spacings[6] - T / 8, -1.5e-12, delta=1e-17)

    def test_worst_either_order(self):
        for errors, pair in (([1e-12, -3e-12, 0.5e-12], 1), ([-3e-12, 1e-12, 0.5e-12], 0),
                             ([0.5e-12, 1e-12, 2.5e-12], 2), ([2.5e-12, 1e-12, 0.5e-12], 0)):
            spacings = [T / 3 + e for e in errors]
            found, error = worst_spacing(sum(spacings), spacings)
            self.assertEqual(found, pair)
            share = sum(spacings) / 3
            self.assertAlmostEqual(error, spacings[pair] - share, delta=1e-18)

    def test_sign(self):
        spacings = [T / 4 + 1e-12, T / 4 - 1e-12 / 3, T / 4 - 1e-12 / 3, T / 4 - 1e-12 / 3]
        _, error = worst_spacing(sum(spacings), spacings)
        self.assertGreater(error, 0)

    def test_mean_over_periods(self):
        # an alternating 1 ps wobble of phase 5 averages out over an even count of periods
        wobble = (lambda i, k: (1e-12 if i % 2 else -1e-12) if k == 5 else 0.0)
        _, spacings = phase_spacing(crossings([0.0] * 8, 28, jitter=wobble), 0.0, 28)
        for s in spacings:
            self.assertAlmostEqual(s, T / 8, delta=1e-17)

    def test_window_start(self):
        # the window opens at phase 0's first crossing at or after `first`, skipping a wide start
        offsets = [0.0] * 8
        start = (lambda i, k: 5e-12 if (i == 0 and k == 4) else 0.0)
        _, spacings = phase_spacing(crossings(offsets, 12, jitter=start), 1e-9 + T / 2, 10)
        for s in spacings:
            self.assertAlmostEqual(s, T / 8, delta=1e-17)

    def test_swapped_phases(self):
        cross = crossings([0.0] * 8, 10)
        cross[4], cross[5] = cross[5], cross[4]
        with self.assertRaises(MeasureError):
            phase_spacing(cross, 0.0, 10)

    def test_missing_crossing(self):
        cross = crossings([0.0] * 8, 10)
        del cross[6][4]
        with self.assertRaises(MeasureError):
            phase_spacing(cross, 0.0, 10)

    def test_extra_crossing(self):
        cross = crossings([0.0] * 8, 10)
        cross[2].insert(3, cross[2][3] - 10e-12)
        with self.assertRaises(MeasureError):
            phase_spacing(cross, 0.0, 10)

    def test_short_window(self):
        with self.assertRaises(MeasureError):
            phase_spacing(crossings([0.0] * 8, 10), 0.0, 28)

    def test_garbled(self):
        cross = crossings([0.0] * 8, 10)
        cross[1][2] = math.nan
        with self.assertRaises(MeasureError):
            phase_spacing(cross, 0.0, 10)
        with self.assertRaises(MeasureError):
            phase_spacing(crossings([0.0] * 8, 10), 0.0, 0)
        with self.assertRaises(MeasureError):
            worst_spacing(0.0, [1.0])


def table(offsets, periods, step=5e-12, swing=0.17, rise=40e-12, drop=None):
    """A phases.txt as the deck writes it: eight tanh-edged differential square waves, phase k's rising
    crossing at k T/8 + offsets[k], sampled on an uneven time grid."""
    names = [f"ph{k}" for k in range(8)]
    lines = ["time " + " ".join(names)]
    t, n = 0.0, 0
    end = (periods + 3) * T
    while t < end:
        row = []
        for k in range(8):
            x = (t - k * T / 8 - offsets[k]) % T
            # rising at x = 0, falling at T/2
            near = x if x < T / 4 else (x - T if x > 3 * T / 4 else None)
            if near is not None:
                row.append(swing * math.tanh(near / rise * 2.2))
            else:
                row.append(-swing * math.tanh((x - T / 2) / rise * 2.2))
        if drop is None or n != drop:
            lines.append(f"{t:.12e} " + " ".join(f"{v:.9e}" for v in row))
        t += step * (0.6 if n % 3 == 0 else 1.2)
        n += 1
    return "\n".join(lines) + "\n"


class PostScript(unittest.TestCase):
    def run_post(self, text):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        if text is not None:
            with open(os.path.join(folder, "phases.txt"), "w") as handle:
                handle.write(text)
        done = subprocess.run([sys.executable, POST], cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_DIR=folder))
        figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line
                       and not line.startswith("#"))
        return done.returncode, {k: float(v) for k, v in figures.items()}

    def test_figures(self):
        offsets = [0.0] * 8
        offsets[6] = -3e-12
        code, figures = self.run_post(table(offsets, PERIODS + 4))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["period_ps"], T * 1e12, delta=0.01)
        self.assertAlmostEqual(figures["spacing_err_ps"], 3.0, delta=0.05)
        self.assertAlmostEqual(figures["spacing_5_ps"], T / 8 * 1e12 - 3.0, delta=0.05)
        self.assertAlmostEqual(figures["spacing_6_ps"], T / 8 * 1e12 + 3.0, delta=0.05)
        self.assertEqual(len([k for k in figures if re.fullmatch(r"spacing_\d_ps", k)]), 8)

    def test_short_record(self):
        # table() writes three periods more than asked, so one period short of the window
        code, figures = self.run_post(table([0.0] * 8, PERIODS - 4))
        self.assertNotEqual(code, 0)
        self.assertNotIn("spacing_err_ps", figures)

    def test_missing_file(self):
        code, figures = self.run_post(None)
        self.assertNotEqual(code, 0)
        self.assertNotIn("spacing_err_ps", figures)

    def test_garbled_file(self):
        text = table([0.0] * 8, PERIODS + 4).splitlines()
        text[500] = text[500].replace("e", "x", 1)
        code, figures = self.run_post("\n".join(text) + "\n")
        self.assertNotEqual(code, 0)
        self.assertNotIn("spacing_err_ps", figures)

    def test_wrong_header(self):
        text = table([0.0] * 8, PERIODS + 4).replace("ph3 ph4", "ph4 ph3", 1)
        code, _ = self.run_post(text)
        self.assertNotEqual(code, 0)


class Wiring(unittest.TestCase):
    """benches/phases.sp wires the ring, the buffers and the bias exactly as circuits/sprigclk_analog.sp
    does, with the same wire loads on the nodes it has."""

    SUPPLY = {"0": "vss"}
    CELLS = {"bias", "dco", "divbuf", "phbuf"}

    def loads(self, path, first):
        with open(path) as handle:
            lines = handle.read().splitlines()[first:]
        found = {}
        for line in lines:
            match = re.match(r"(?i)^(cw_\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", line.strip())
            if match:
                name, a, b, value = (x.lower() for x in match.groups())
                found[name] = (self.SUPPLY.get(a, a), self.SUPPLY.get(b, b), value)
        return found

    def test_same_top(self):
        deck = os.path.join(ROOT, "benches", "phases.sp")
        top = os.path.join(ROOT, "circuits", "sprigclk_analog.sp")
        _, instances = read_netlist(deck, deck=True)
        subckts, _ = read_netlist(top)
        mine = {name: ([self.SUPPLY.get(n, n) for n in nodes], kind)
                for name, nodes, kind in instances if kind in self.CELLS}
        theirs = {name: (nodes, kind) for name, nodes, kind in subckts["sprigclk_analog"][1]
                  if kind in self.CELLS}
        self.assertEqual(mine, theirs)
        self.assertEqual(len(mine), 14)
        mine_loads = self.loads(deck, 1)
        top_loads = self.loads(top, 0)
        # every load of the top on a node the deck has, and no other
        nodes = {n for nodes, _ in mine.values() for n in nodes}
        wanted = {k: v for k, v in top_loads.items() if v[0] in nodes}
        self.assertEqual(mine_loads, wanted)

    def test_lanes(self):
        # every phase into its own lane_rc on vddl
        with open(os.path.join(ROOT, "benches", "phases.sp")) as handle:
            text = handle.read().lower()
        lanes = set(re.findall(r"(?m)^x\S+\s+(ph\dp)\s+(ph\dn)\s+vddl\s+0\s+lane_rc\s*$", text))
        self.assertEqual(lanes, {(f"ph{k}p", f"ph{k}n") for k in range(8)})


class PhbufWiring(unittest.TestCase):
    """benches/phbuf.sp drives the buffer under test from stage 1 of the ring wired as the top wires it:
    the same instances on the same nodes, the buffer under test behind its ammeters and supply."""

    UNDER_TEST = {"inp": "o1p", "inn": "o1n", "ib": "ib_b1", "vh": "vddh", "outp": "ph1p", "outn": "ph1n",
                  "0": "vss"}

    def test_same_top(self):
        cells = {"bias", "dco", "divbuf", "phbuf"}
        _, instances = read_netlist(os.path.join(ROOT, "benches", "phbuf.sp"), deck=True)
        subckts, _ = read_netlist(os.path.join(ROOT, "circuits", "sprigclk_analog.sp"))
        mine = {name: ([self.UNDER_TEST.get(n, n) if name == "xpb1" else ("vss" if n == "0" else n)
                        for n in nodes], kind)
                for name, nodes, kind in instances if kind in cells}
        theirs = {name: (nodes, kind) for name, nodes, kind in subckts["sprigclk_analog"][1] if kind in cells}
        self.assertEqual(mine, theirs)
        with open(os.path.join(ROOT, "benches", "phbuf.sp")) as handle:
            text = handle.read().lower()
        self.assertRegex(text, r"(?m)^vmp o1p inp 0\s*$")
        self.assertRegex(text, r"(?m)^vmn o1n inn 0\s*$")
        self.assertRegex(text, r"(?m)^vmib ib_b1 ib 0\s*$")
        self.assertRegex(text, r"(?m)^xll outp outn vl 0 lane_load\s*$")


if __name__ == "__main__":
    unittest.main()
