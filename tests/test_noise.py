import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from meas.edges import MeasureError  # noqa: E402
from meas.noise import (crossings_of, flicker_coefficient, flicker_corner, isf_at, isf_stats,  # noqa: E402
                        kick_shifts, phase_noise_dbc, read_table, read_values, ring_flicker, ring_white,
                        time_noise)

KT = 1.380649e-23 * 300.0
PERIOD = 1 / 2.9e9


def kicked_run(isf, charge, kicks, count=140, creep=0.0, signs=None):
    """Crossings of an oscillator whose phase each kick moves by isf(x) x charge (x its place after the
    rising crossing), and of the same oscillator without kicks. creep bends the period slowly."""
    reference = [n * PERIOD + creep * n * n * PERIOD for n in range(count)]
    shift = 0.0
    crossings = []
    j = 0
    for n, t in enumerate(reference):
        while j < len(kicks) and kicks[j] < t:
            x = 2 * math.pi * ((kicks[j] - (reference[n - 1] - shift)) / (t - reference[n - 1]) % 1.0)
            sign = signs[j] if signs else 1
            shift += isf(x) * charge * sign / (2 * math.pi) * PERIOD
            j += 1
        crossings.append(t - shift)
    return crossings, reference


def kick_times(count=24, spacing=4):
    return [10.3 * PERIOD + k * (spacing * PERIOD + PERIOD / count) for k in range(count)]


class KickShifts(unittest.TestCase):
    def test_known_isf_against_reference(self):
        kicks = kick_times()
        crossings, reference = kicked_run(lambda x: 0.02e15 * math.cos(x) + 0.003e15, 2e-15, kicks)
        shifts, period = kick_shifts(crossings, kicks, 1, reference=reference)
        self.assertAlmostEqual(period, PERIOD, delta=PERIOD * 1e-9)
        for x, dphi in shifts:
            self.assertAlmostEqual(dphi, (0.02 * math.cos(x) + 0.003) * 2, delta=1e-6)
        rms, dc = isf_stats([(x, d / 2e-15) for x, d in shifts])
        self.assertAlmostEqual(dc, 0.003e15, delta=0.0002e15)
        self.assertAlmostEqual(rms, math.sqrt(0.02e15 ** 2 / 2 + 0.003e15 ** 2), delta=0.0005e15)

    def test_advance_is_positive(self):
        # charge that makes every crossing earlier is a positive shift; a swapped sign reads negative
        kicks = kick_times(8)
        crossings, reference = kicked_run(lambda x: 0.01e15, 2e-15, kicks)
        shifts, _ = kick_shifts(crossings, kicks, 1, reference=reference)
        self.assertTrue(all(d > 0 for _, d in shifts))
        late, reference = kicked_run(lambda x: -0.01e15, 2e-15, kicks)
        shifts, _ = kick_shifts(late, kicks, 1, reference=reference)
        self.assertTrue(all(d < 0 for _, d in shifts))

    def test_creep_without_reference(self):
        # alternating kicks and a slow creep of the period, fitted as a polynomial
        kicks = kick_times()
        signs = [(-1) ** k for k in range(len(kicks))]
        crossings, _ = kicked_run(lambda x: 0.02e15 * math.sin(x), 2e-15, kicks, creep=2e-6, signs=signs)
        shifts, _ = kick_shifts(crossings, kicks, 1, degree=4)
        for k, (x, dphi) in enumerate(shifts):
            self.assertAlmostEqual(dphi * signs[k], 0.04 * math.sin(x), delta=2e-4)

    def test_missing_crossing_fails(self):
        kicks = kick_times(8)
        crossings, reference = kicked_run(lambda x: 0.01e15, 2e-15, kicks)
        with self.assertRaises(MeasureError):
            kick_shifts(crossings[:50] + crossings[51:], kicks, 1, reference=reference[:50] + reference[51:])
        with self.assertRaises(MeasureError):
            kick_shifts(crossings, kicks, 1, reference=reference[:-1])

    def test_large_shift_fails(self):
        kicks = kick_times(8)
        crossings, reference = kicked_run(lambda x: 0.5e15, 2e-15, kicks)
        with self.assertRaises(MeasureError):
            kick_shifts(crossings, kicks, 1, reference=reference)

    def test_kick_past_the_end_fails(self):
        kicks = kick_times(8)
        crossings, reference = kicked_run(lambda x: 0.01e15, 2e-15, kicks, count=30)
        with self.assertRaises(MeasureError):
            kick_shifts(crossings, kicks, 1, reference=reference)


class Isf(unittest.TestCase):
    def test_stats_of_a_cosine(self):
        points = [(2 * math.pi * k / 32, math.cos(2 * math.pi * k / 32) + 0.25) for k in range(32)]
        rms, dc = isf_stats(points)
        self.assertAlmostEqual(dc, 0.25, delta=1e-3)
        self.assertAlmostEqual(rms, math.sqrt(0.5 + 0.0625), delta=5e-3)

    def test_interpolation_wraps(self):
        points = [(2 * math.pi * k / 16, float(k)) for k in range(16)]
        self.assertAlmostEqual(float(isf_at(points, 2 * math.pi * 15.5 / 16)), 7.5, delta=1e-9)
        self.assertAlmostEqual(float(isf_at(points, -2 * math.pi / 16)), 15.0, delta=1e-9)

    def test_gap_fails(self):
        with self.assertRaises(MeasureError):
            isf_stats([(0.1 * k, 1.0) for k in range(10)])


class PhaseNoise(unittest.TestCase):
    def test_lc_tank(self):
        # a parallel LC tank with its resistor's noise: L = kT / (C^2 A^2 R (2 pi f)^2), the textbook
        # result (Lee); ISF cos(x) / (C A) on the tank node
        c, a, r, f = 1e-12, 0.5, 1e3, 1e6
        x = np.arange(64) * 2 * math.pi / 64
        h = np.cos(x) / (c * a)
        zero = np.zeros(64)
        rate = ring_white(h, zero, np.full(64, 4 * KT / r), zero, zero)
        expected = 10 * math.log10(KT / (c * c * a * a * r * (2 * math.pi * f) ** 2))
        self.assertAlmostEqual(phase_noise_dbc(rate, f), expected, delta=0.01)
        self.assertAlmostEqual(expected, -123.8, delta=0.1)

    def test_typed_numbers(self):
        rate = ring_white([1e13] * 4, [0.0] * 4, [1e-23] * 4, [0.0] * 4, [0.0] * 4)
        self.assertAlmostEqual(rate, 1000.0, delta=1e-9)
        self.assertAlmostEqual(phase_noise_dbc(rate, 1e6), 10 * math.log10(1000 / (2 * (2 * math.pi * 1e6) ** 2)),
                               delta=1e-9)
        self.assertAlmostEqual(phase_noise_dbc(rate, 1e6), -108.97, delta=0.01)
        # 20 dB a decade
        self.assertAlmostEqual(phase_noise_dbc(rate, 1e5) - phase_noise_dbc(rate, 1e6), 20.0, delta=1e-9)

    def test_correlated_pair(self):
        # one current into p and out of n (a differential source) meets h_p - h_n
        h_p, h_n = np.array([2.0, 1.0]), np.array([-1.0, 0.5])
        s = np.array([3.0, 5.0])
        got = ring_white(h_p, h_n, s, s, -s)
        self.assertAlmostEqual(got, float(np.mean((h_p - h_n) ** 2 * s)), delta=1e-12)
        with self.assertRaises(MeasureError):
            ring_white(h_p, h_n, s, s, 2 * s)

    def test_flicker_corner_single_node(self):
        # one node, white density s0 and a device corner f_dev: the 1/f^3 corner is
        # f_dev (h_dc / h_rms)^2 (Hajimiri and Lee)
        x = np.arange(64) * 2 * math.pi / 64
        h = 0.2 + np.cos(x)
        s0, f_dev = 1e-22, 1e5
        zero = np.zeros(64)
        white = ring_white(h, zero, np.full(64, s0), zero, zero)
        flick = ring_flicker(h, zero, np.full(64, s0 * f_dev), zero, zero)
        rms2 = float(np.mean(h ** 2))
        self.assertAlmostEqual(flicker_corner(flick, white), f_dev * 0.04 / rms2, delta=1e-6 * f_dev)

    def test_flicker_common_and_differential(self):
        # the same slow current into both nodes meets h_p + h_n; opposite currents meet h_p - h_n
        x = np.arange(32) * 2 * math.pi / 32
        h_p = 0.1 + np.cos(x)
        h_n = 0.1 - np.cos(x)
        k = np.full(32, 1e-20)
        common = ring_flicker(h_p, h_n, k, k, k)
        differential = ring_flicker(h_p, h_n, k, k, -k)
        self.assertAlmostEqual(common, 1e-20 * 0.2 ** 2, delta=1e-26)
        self.assertAlmostEqual(differential, 0.0, delta=1e-26)

    def test_flicker_coefficient(self):
        k, white = 3e-20, 1e-24
        self.assertAlmostEqual(flicker_coefficient(1e3, k / 1e3 + white, 1e5, k / 1e5 + white), k, delta=1e-26)
        self.assertEqual(flicker_coefficient(1e3, white, 1e5, white), 0.0)
        with self.assertRaises(MeasureError):
            flicker_coefficient(1e5, 1.0, 1e3, 1.0)


class TimeNoise(unittest.TestCase):
    def test_flat_density(self):
        f = np.logspace(4, 11, 71)
        s = np.full(71, 1e-16)
        g = np.full(71, 10.0)
        slew = 1e9
        full = time_noise(f, s, g, slew, 1e4, 1e11)
        self.assertAlmostEqual(full, math.sqrt(1e-16 * (1e11 - 1e4)) / 10 / slew, delta=full * 1e-3)
        band = time_noise(f, s, g, slew, 1e4, 5e7)
        self.assertAlmostEqual(band, math.sqrt(1e-16 * (5e7 - 1e4)) / 10 / slew, delta=band * 2e-3)

    def test_one_over_f(self):
        f = np.logspace(4, 8, 41)
        k = 1e-10
        got = time_noise(f, k / f, np.ones(41), 1.0, 1e4, 1e8)
        self.assertAlmostEqual(got, math.sqrt(k * math.log(1e4)), delta=got * 1e-3)

    def test_short_table_fails(self):
        f = np.logspace(4, 7, 31)
        with self.assertRaises(MeasureError):
            time_noise(f, np.ones(31), np.ones(31), 1.0, 1e4, 5e7)
        with self.assertRaises(MeasureError):
            time_noise(f, np.ones(31), np.zeros(31), 1.0, 1e4, 1e7)
        with self.assertRaises(MeasureError):
            time_noise(f, np.full(31, np.nan), np.ones(31), 1.0, 1e4, 1e7)


class Logs(unittest.TestCase):
    def test_values(self):
        text = "noise: ring\ncnode = 2.5e-13\nn0pw = 7.3e-12\n"
        self.assertEqual(read_values(text, ["cnode", "n0pw"]), {"cnode": 2.5e-13, "n0pw": 7.3e-12})

    def test_garbled_log_fails(self):
        for text in ("cnode = 2.5e-13\n", "cnode = 2.5e-13\nn0pw = nan\n", "cnode = 1\nn0pw = 1\nn0pw = 2\n",
                     "cnode = 2.5e-13\nn0pw = 7.3e-1x\n", ""):
            with self.assertRaises(MeasureError):
                read_values(text, ["cnode", "n0pw"])

    def test_table(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "t.txt")
            with open(path, "w") as handle:
                handle.write(" frequency onoise gain\n 1e4 1e-8 2\n 1e5 2e-8 3\n")
            data = read_table(path, ["onoise", "gain"])
            self.assertEqual(list(data["gain"]), [2.0, 3.0])
            for body in (" frequency onoise\n 1e4 1e-8\n 1e5 1e-8\n",
                         " frequency onoise gain\n 1e4 1e-8 2\n 1e5 2e-8\n",
                         " frequency onoise gain\n 1e4 1e-8 2\n 1e5 nan 3\n",
                         " frequency onoise gain\n 1e4 1e-8 2\n"):
                with open(path, "w") as handle:
                    handle.write(body)
                with self.assertRaises(MeasureError):
                    read_table(path, ["onoise", "gain"])
            with self.assertRaises(MeasureError):
                read_table(os.path.join(folder, "missing.txt"), ["onoise", "gain"])

    def test_crossings_of_a_sine(self):
        t = np.arange(0, 2e-9, 7e-12)
        v = np.sin(2 * math.pi * 2.9e9 * t - 0.3)
        found = crossings_of(t, v)
        expected = [(0.3 / (2 * math.pi) + n) / 2.9e9 for n in range(len(found))]
        self.assertEqual(len(found), 6)
        for got, want in zip(found, expected):
            self.assertAlmostEqual(got, want, delta=1e-15)


LC_DECK = """lc oscillator: ISF check
L1 v 0 {inductance}
C1 v 0 {capacitance}
R1 v 0 1k
* negative conductance 1.5 mS, limited at +-0.3 mA
B1 v 0 I=-0.3e-3*tanh(v(v)/0.2)
Ikick 0 v pwl(0 0 {points})
.ic v(v)=0.3
.options method=trap reltol=1e-6 abstol=1e-15
.tran 0.5p {stop} uic
.control
run
set wr_vecnames
set wr_singlescale
wrdata {name}.txt v(v)
.endc
.end
"""


class LcOscillator(unittest.TestCase):
    """The whole chain on an oscillator with a known ISF: a parallel LC with a tanh negative conductance
    runs near a sine of amplitude A, whose ISF on the tank node is cos(x) / (C A) after the rising
    crossing. A missing ngspice fails the test."""

    def test_isf(self):
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice is not on PATH")
        capacitance, f0 = 1e-12, 3e9
        inductance = 1 / ((2 * math.pi * f0) ** 2 * capacitance)
        period = 1 / f0
        charge, width = 3e-15, 3e-12
        kicks = [30e-9 + k * (6 * period + period / 20) for k in range(20)]
        stop = kicks[-1] + 8 * period
        with tempfile.TemporaryDirectory() as folder:
            runs = {}
            for name, peak in (("kicked", charge / width), ("reference", 0.0)):
                points = " ".join(f"{t - width:.6e} 0 {t:.6e} {peak * (-1) ** k:.6g} {t + width:.6e} 0"
                                  for k, t in enumerate(kicks))
                deck = LC_DECK.format(inductance=inductance, capacitance=capacitance, points=points,
                                      stop=f"{stop:.6e}", name=name)
                with open(os.path.join(folder, name + ".sp"), "w") as handle:
                    handle.write(deck)
                done = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True,
                                      text=True, env=dict(os.environ, SPICE_USERINIT_DIR=folder), timeout=300)
                self.assertEqual(done.returncode, 0, done.stdout[-2000:])
                data = read_table(os.path.join(folder, name + ".txt"), ["v(v)"])
                runs[name] = (data["time"], data["v(v)"])
            times, values = runs["reference"]
            late = times > 25e-9
            amplitude = (values[late].max() - values[late].min()) / 2
            kicked = [t for t in crossings_of(*runs["kicked"]) if t > 25e-9]
            reference = [t for t in crossings_of(times, values) if t > 25e-9]
            count = min(len(kicked), len(reference))
            shifts, measured = kick_shifts(kicked[:count], kicks, 1, reference=reference[:count])
        self.assertAlmostEqual(measured, period, delta=period * 0.02)
        q_max = capacitance * amplitude
        gamma = [(x, (-1) ** k * d / charge * q_max) for k, (x, d) in enumerate(shifts)]
        rms, dc = isf_stats(gamma)
        self.assertAlmostEqual(rms, 1 / math.sqrt(2), delta=0.05)
        self.assertLess(abs(dc), 0.05)
        # the kick at the rising crossing moves the phase by the charge over C A
        nearest = min(gamma, key=lambda p: min(p[0], 2 * math.pi - p[0]))
        self.assertAlmostEqual(nearest[1], math.cos(nearest[0]), delta=0.08)
        for x, g in gamma:
            self.assertAlmostEqual(g, math.cos(x), delta=0.1)


if __name__ == "__main__":
    unittest.main()


class FlagsSet(unittest.TestCase):
    """The detector's noise decks hold its edge flags at their set (benches/model_noise.py)."""

    def setUp(self):
        sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
        import model_noise
        self.mn = model_noise
        with open(os.path.join(os.path.dirname(__file__), "..", "circuits", "bbpd.sp")) as handle:
            self.text = handle.read()

    def device(self, text, cell, name):
        body = text[text.lower().index(f".subckt {cell} "):]
        body = body[:body.lower().index(".ends")]
        line = next(line for line in body.splitlines() if line.lower().startswith(name.lower() + " "))
        return line.split()

    def test_gates_held(self):
        held = self.mn.flags_set(self.text)
        self.assertEqual(self.device(held, "bbpd_pulse_set", "xns2")[2], "vdd")
        self.assertEqual(self.device(held, "bbpd_pulse_set", "xps2")[2], "vdd")
        self.assertEqual(self.device(held, "bbpd_flag_set", "xnq2")[2], "vdd")
        self.assertEqual(self.device(held, "bbpd_flag_set", "xpq2")[2], "vdd")
        self.assertEqual(self.device(held, "bbpd_flag_set", "xsp")[-1], "bbpd_pulse_set")
        self.assertEqual(self.device(held, "bbpd", "xflR")[-1], "bbpd_flag_set")
        self.assertEqual(self.device(held, "bbpd", "xflD")[-1], "bbpd_flag_set")
        # the pulse that clears the flags, and the flags' own cells, are left as drawn
        self.assertEqual(self.device(held, "bbpd", "xrst")[-1], "bbpd_pulse")
        self.assertEqual(self.device(held, "bbpd_pulse", "xns2")[2], "d3")
        self.assertEqual(self.device(held, "bbpd_flag", "xnq2")[2], "qn")

    def test_missing_device_fails(self):
        for old, new in (("xns2 ns d3", "xns2 ns d2"), ("xnq2 nq qn", "xnq2 nq q"),
                         ("xflD qD dtc_out rb vdd vss bbpd_flag", "")):
            self.assertIn(old, self.text)
            with self.assertRaises(self.mn.BenchError):
                self.mn.flags_set(self.text.replace(old, new))
