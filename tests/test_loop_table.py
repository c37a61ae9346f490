import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop  # noqa: E402
from loop import NODE_UNITS, BenchError  # noqa: E402

CODES = [384, 512, 639, 640, 768, 895]


# a node whose step grows from 0.8 to 1.2 of 40 kHz: rise 40 kHz (0.8 u + 0.4 u^2 / 127)
def grown(u):
    return 40e3 * u * (0.8 + 0.4 * u / 127)


class NodeCurve(unittest.TestCase):
    def test_quadratic_read_exactly(self):
        curve = loop.node_curve([grown(u) + 5e3 for u in NODE_UNITS])
        self.assertEqual(len(curve), 128)
        for u in (0, 16, 50, 127):
            self.assertAlmostEqual(curve[u], grown(u), delta=1e-3)

    def test_refuses_short_or_garbled_readings(self):
        with self.assertRaises(BenchError):
            loop.node_curve([grown(u) for u in NODE_UNITS[:-1]])
        with self.assertRaises(BenchError):
            loop.node_curve([grown(u) for u in NODE_UNITS[:-1]] + [float("nan")])


class NodeBend(unittest.TestCase):
    def test_straight_node_has_no_bend(self):
        curve = loop.node_curve([40e3 * u for u in NODE_UNITS])
        for d in loop.node_bend(curve):
            self.assertAlmostEqual(d, 0.0, delta=1e-6)

    def test_bend_sign_and_place(self):
        # a node that rises slowly first (full) and fast last sits under its chord
        bend = loop.node_bend(loop.node_curve([grown(u) for u in NODE_UNITS]))
        self.assertEqual(len(bend), 7)
        self.assertTrue(all(d < 0 for d in bend))
        # deepest in the middle: 0.4 x 40 kHz x 64 (1 - 64/127) = 508 kHz
        self.assertAlmostEqual(bend[3], -40e3 * 0.4 * 64 * (1 - 64 / 127), delta=1.0)
        self.assertAlmostEqual(bend[0], -40e3 * 0.4 * 16 * (1 - 16 / 127), delta=1.0)


class Bent(unittest.TestCase):
    # a table 40 kHz a code, straight, over codes 384 to 895
    FREQS = [2.87e9 + 40e3 * (c - 384) for c in CODES]

    def test_frequency_and_code(self):
        curve = loop.node_curve([grown(u) for u in NODE_UNITS])
        # code 576 sits 64 units into its segment, where the node runs 508 kHz under its chord
        f = loop.bent_frequency(CODES, self.FREQS, curve, 576)
        self.assertAlmostEqual(f, 2.87e9 + 40e3 * 192 - 40e3 * 0.4 * 64 * (1 - 64 / 127), delta=1.0)
        self.assertAlmostEqual(loop.bent_code(CODES, self.FREQS, curve, f), 576, delta=1e-6)
        # on a segment's first code the bend is nothing
        self.assertAlmostEqual(loop.bent_frequency(CODES, self.FREQS, curve, 640), 2.87e9 + 40e3 * 256, delta=1.0)

    def test_outside_the_table(self):
        curve = loop.node_curve([grown(u) for u in NODE_UNITS])
        with self.assertRaises(BenchError):
            loop.bent_code(CODES, self.FREQS, curve, 2.0e9)


class FineWeights(unittest.TestCase):
    FREQS = [2.8674e9, 2.8717e9, 2.8760e9, 2.87603e9, 2.8803e9, 2.8845e9]
    RISE = [0.0, 0.5e6, 1.0e6, 1.5e6, 2.0e6, 2.6e6, 3.1e6, 3.7e6, 4.2e6]

    def test_lines_and_node(self):
        f0, therm, binary = loop.fine_weights(CODES, self.FREQS, self.RISE)
        self.assertAlmostEqual(therm[3], self.FREQS[1] - self.FREQS[0])
        self.assertAlmostEqual(therm[4], self.FREQS[3] - self.FREQS[1])
        self.assertAlmostEqual(therm[5], self.FREQS[4] - self.FREQS[3])
        self.assertAlmostEqual(f0, self.FREQS[0] - sum(therm[:3]))
        self.assertEqual(binary, {"lines_in": 4, "units": NODE_UNITS, "df_hz": self.RISE})

    def test_refuses_other_codes_or_readings(self):
        with self.assertRaises(BenchError):
            loop.fine_weights([c + 1 for c in CODES], self.FREQS, self.RISE)
        with self.assertRaises(BenchError):
            loop.fine_weights(CODES, self.FREQS, self.RISE[:-1])


if __name__ == "__main__":
    unittest.main()
