import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bandwidth_ends  # noqa: E402
from bandwidth_ends import BenchError  # noqa: E402

OUTPUT = """note: segment ends from tt.json
segment end: word 28.004327, band 8, code 1028.1 (4.1 in its segment, wanted 4)
bandwidth_low_mhz = 2.50026
bandwidth_high_mhz = 2.85905
phase_margin_deg = 68.6957
"""


class Parse(unittest.TestCase):
    def test_figures(self):
        found = bandwidth_ends.parse(OUTPUT)
        self.assertAlmostEqual(found["bandwidth_low_mhz"], 2.50026)
        self.assertAlmostEqual(found["bandwidth_high_mhz"], 2.85905)
        self.assertAlmostEqual(found["phase_margin_deg"], 68.6957)

    def test_nan_is_kept(self):
        found = bandwidth_ends.parse(OUTPUT.replace("2.85905", "nan"))
        self.assertTrue(math.isnan(found["bandwidth_high_mhz"]))

    def test_missing(self):
        with self.assertRaises(BenchError):
            bandwidth_ends.parse(OUTPUT.replace("phase_margin_deg = 68.6957\n", ""))
        with self.assertRaises(BenchError):
            bandwidth_ends.parse("")

    def test_garbled(self):
        with self.assertRaises(BenchError):
            bandwidth_ends.parse(OUTPUT.replace("2.50026", "2.5x"))
        with self.assertRaises(BenchError):
            bandwidth_ends.parse(OUTPUT + "bandwidth_low_mhz = 2.1\n")


class Combine(unittest.TestCase):
    A = {"bandwidth_low_mhz": 1.77, "bandwidth_high_mhz": 2.65, "phase_margin_deg": 70.0}
    B = {"bandwidth_low_mhz": 3.46, "bandwidth_high_mhz": 5.26, "phase_margin_deg": 63.0}

    def test_both_orders(self):
        for results in ({"ff": self.A, "ss": self.B}, {"ss": self.B, "ff": self.A}):
            out = bandwidth_ends.combine(results)
            self.assertEqual(out["bandwidth_min_mhz"], 1.77)
            self.assertEqual(out["bandwidth_max_mhz"], 5.26)
            self.assertEqual(out["phase_margin_min_deg"], 63.0)

    def test_nan_anywhere(self):
        out = bandwidth_ends.combine({"ff": self.A, "ss": dict(self.B, bandwidth_low_mhz=float("nan"))})
        self.assertTrue(math.isnan(out["bandwidth_min_mhz"]))
        self.assertEqual(out["bandwidth_max_mhz"], 5.26)

    def test_empty(self):
        with self.assertRaises(BenchError):
            bandwidth_ends.combine({})


if __name__ == "__main__":
    unittest.main()
