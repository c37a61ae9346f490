"""Known-answer tests of benches/dtc_fit.py (the DTC bench's gain-offset fit)."""
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
FIT = os.path.join(HERE, "..", "benches", "dtc_fit.py")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import dtc_fit  # noqa: E402


def write_table(folder, delay, name="dtc_table.csv"):
    path = os.path.join(folder, name)
    with open(path, "w") as f:
        f.write("code,delay_ps\n")
        for code, value in enumerate(delay):
            f.write(f"{code},{value:.6f}\n")
    return path


def put(path, text, mode="w"):
    with open(path, mode) as f:
        f.write(text)


def run_fit(path):
    proc = subprocess.run([sys.executable, FIT, path], capture_output=True, text=True)
    figures = {}
    for line in proc.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return proc.returncode, figures


class KnownAnswer(unittest.TestCase):
    def test_straight_line(self):
        # 2 ps a code from 500 ps: n = ceil(347.83 / 2) = 174, no error
        delay = 500.0 + 2.0 * np.arange(256)
        got = dtc_fit.fit(delay)
        self.assertAlmostEqual(got["lsb_ps"], 2.0, places=9)
        self.assertEqual(got["codes_used"], 174)
        self.assertLess(got["inl_ps"], 1e-9)
        self.assertLess(got["dnl_ps"], 1e-9)

    def test_planted_step_gives_known_inl(self):
        # A 1 ps step at code 128 on a 1.65 ps LSB line: n = ceil(347.83/LSB_fit) = 210 codes in use.
        # Least squares of a step over codes 0..n: gain and INL follow in closed form.
        lsb, step, k = 1.65, 1.0, 128
        delay = 400.0 + lsb * np.arange(256) + step * (np.arange(256) >= k)
        got = dtc_fit.fit(delay)
        n = got["codes_used"]
        d = np.arange(n + 1)
        u = (d >= k).astype(float)
        slope, icpt = np.polyfit(d, lsb * d + step * u, 1)
        expect_inl = np.max(np.abs(lsb * d + step * u - slope * d - icpt))
        self.assertEqual(n, math.ceil(dtc_fit.T_DCO_PS / slope))
        self.assertAlmostEqual(got["lsb_ps"], slope, places=9)
        self.assertAlmostEqual(got["inl_ps"], expect_inl, places=9)
        self.assertGreater(got["inl_ps"], 0.4)
        self.assertLess(got["inl_ps"], 0.6)
        # the step itself is the worst DNL: 1 ps above the slope
        self.assertAlmostEqual(got["dnl_ps"], step + lsb - slope, places=9)

    def test_bow_only_counts_codes_in_use(self):
        # a bow beyond the codes in use must not count: flat 2 ps to code 180, then 4 ps
        delay = np.concatenate([2.0 * np.arange(181), 360.0 + 4.0 * np.arange(1, 76)])
        got = dtc_fit.fit(delay)
        # first estimate (range/255) is 2.59 ps -> n = 135; then the fit gives 2 ps -> n = 174
        self.assertEqual(got["codes_used"], 174)
        self.assertAlmostEqual(got["lsb_ps"], 2.0, places=9)
        self.assertLess(got["inl_ps"], 1e-9)

    def test_factor_of_two(self):
        # the same table at twice the delay: LSB and INL double, the codes in use halve
        codes = np.arange(256)
        bump = 0.5 * np.exp(-(((codes - 60) / 15.0) ** 2))
        a = dtc_fit.fit(100 + 1.5 * codes + bump)
        b = dtc_fit.fit(200 + 3.0 * codes + 2 * bump)
        self.assertAlmostEqual(b["lsb_ps"] / a["lsb_ps"], 2.0, delta=0.01)
        self.assertEqual(a["codes_used"], 232)
        self.assertEqual(b["codes_used"], 116)
        self.assertGreater(a["inl_ps"], 0.3)
        # b's INL is over half the codes, so not exactly 2x: but far from 1x or 4x
        self.assertGreater(b["inl_ps"] / a["inl_ps"], 1.6)
        self.assertLess(b["inl_ps"] / a["inl_ps"], 2.4)

    def test_sign(self):
        # falling delay with the code (a swapped edge or polarity) is an error, not a fit
        with self.assertRaises(ValueError):
            dtc_fit.fit(1000.0 - 2.0 * np.arange(256))

    def test_worst_picked_both_orders(self):
        # the largest deviation wins whether it comes first or last among the codes in use
        base = 2.0 * np.arange(256)
        early, late = base.copy(), base.copy()
        early[[20, 150]] += [0.9, 0.4]
        late[[20, 150]] += [0.4, 0.9]
        e, l_ = dtc_fit.fit(early), dtc_fit.fit(late)
        self.assertGreater(e["inl_ps"], 0.85)
        self.assertGreater(l_["inl_ps"], 0.85)
        self.assertAlmostEqual(e["inl_ps"], l_["inl_ps"], delta=0.02)


class Files(unittest.TestCase):
    def test_command_prints_figures(self):
        with tempfile.TemporaryDirectory() as tmp:
            path = write_table(tmp, 300.0 + 2.5 * np.arange(256))
            rc, figs = run_fit(path)
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(figs["lsb_ps"], 2.5, places=3)
        self.assertEqual(figs["codes_used"], 140)

    def test_reads_signoff_dir(self):
        with tempfile.TemporaryDirectory() as tmp:
            write_table(tmp, 300.0 + 2.5 * np.arange(256))
            env = dict(os.environ, SIGNOFF_DIR=tmp)
            proc = subprocess.run([sys.executable, FIT], capture_output=True, text=True,
                                  env=env, cwd=HERE)
        self.assertEqual(proc.returncode, 0)
        self.assertIn("lsb_ps = 2.5", proc.stdout)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            rc, figs = run_fit(os.path.join(tmp, "dtc_table.csv"))
        self.assertNotEqual(rc, 0)
        self.assertEqual(figs, {})

    def test_garbled_files_fail(self):
        good = 300.0 + 2.5 * np.arange(256)
        cases = {
            "no header": lambda p: put(p, "0,300\n1,302.5\n"),
            "missing code": lambda p: write_table(os.path.dirname(p), good[:200]),
            "text value": lambda p: put(p, "256,abc\n", "a"),
            "nan": lambda p: put(
                p, "code,delay_ps\n" + "".join(f"{c},{'nan' if c == 7 else 1.0 * c}\n"
                                            for c in range(256))),
            "failed bench": lambda p: put(p, "code,delay_ps\nmissing\n"),
            "empty": lambda p: put(p, ""),
        }
        for label, make in cases.items():
            with self.subTest(label), tempfile.TemporaryDirectory() as tmp:
                path = write_table(tmp, good)
                make(path)
                rc, figs = run_fit(path)
                self.assertNotEqual(rc, 0, label)
                self.assertEqual(figs, {}, label)


if __name__ == "__main__":
    unittest.main()
