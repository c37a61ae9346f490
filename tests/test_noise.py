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
                        kick_shifts, noise_elements, periodic_spline, phase_noise_dbc, read_raw, read_table,
                        read_values, ring_slow, ring_white, source_group, time_noise)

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
        flick = ring_slow(list(zip(x, h)), x, np.full(64, s0 * f_dev), zero, zero)
        rms2 = float(np.mean(h ** 2))
        self.assertAlmostEqual(flicker_corner(flick, white), f_dev * 0.04 / rms2, delta=1e-6 * f_dev)

    def test_flicker_common_and_differential(self):
        # the same slow current into both nodes meets h_p + h_n; opposite currents meet h_p - h_n
        x = np.arange(32) * 2 * math.pi / 32
        isf = list(zip(x, 0.1 + np.cos(x)))
        k = np.full(32, 1e-20)
        common = ring_slow(isf, x, k, k, k)
        differential = ring_slow(isf, x, k, k, -k)
        self.assertAlmostEqual(common, 1e-20 * 0.2 ** 2, delta=1e-26)
        self.assertAlmostEqual(differential, 0.0, delta=1e-26)

    def test_slow_current_shifts_the_frequency(self):
        # a constant current I into the p node while the node is on (half the cycle, its size set by
        # the bias) moves the phase's rate by the ISF's mean over that half times I
        x = np.arange(32) * 2 * math.pi / 32
        isf = list(zip(x, 0.3 + np.sin(x)))
        size = 2e-6
        on = 0.5 * (1 + np.tanh(3 * np.sin(x)))
        got = ring_slow(isf, x, (size * on) ** 2, np.zeros(32), np.zeros(32))
        grid = np.arange(4096) * 2 * math.pi / 4096
        expected = (np.mean((0.3 + np.sin(grid)) * 0.5 * (1 + np.tanh(3 * np.sin(grid)))) * size) ** 2
        self.assertAlmostEqual(got / expected, 1.0, delta=0.01)
        # the n node's current half a cycle on reaches the same rate
        mirrored = ring_slow(isf, x, np.zeros(32), (size * np.roll(on, -16)) ** 2, np.ones(32))
        self.assertAlmostEqual(mirrored / expected, 1.0, delta=0.01)

    def test_independent_sources_do_not_cancel(self):
        # two sources whose drives cancel in the ISF's mean when taken as one process: as rows each
        # keeps its own part
        x = np.arange(32) * 2 * math.pi / 32
        isf = list(zip(x, np.cos(x)))
        first = np.where(np.cos(x) > 0, 1e-20, 0.0)
        second = np.where(np.cos(x) < 0, 1e-20, 0.0)
        zero = np.zeros((2, 32))
        rows = ring_slow(isf, x, np.array([first, second]), zero, zero)
        lumped = ring_slow(isf, x, first + second, zero[0], zero[0])
        self.assertLess(lumped, 1e-3 * rows.sum())
        self.assertAlmostEqual(rows[0] / rows[1], 1.0, delta=0.02)
        with self.assertRaises(MeasureError):
            ring_slow(isf, x, -first, zero[0], zero[0])

    def test_periodic_spline(self):
        x = np.arange(16) * 2 * math.pi / 16 + 0.1
        grid = np.linspace(0, 2 * math.pi, 100, endpoint=False)
        got = periodic_spline(x, np.array([np.sin(x), 2 + np.cos(2 * x)]), grid)
        self.assertLess(np.max(np.abs(got[0] - np.sin(grid))), 1e-4)
        self.assertLess(np.max(np.abs(got[1] - 2 - np.cos(2 * grid))), 2e-3)
        with self.assertRaises(MeasureError):
            periodic_spline(x[::-1], np.sin(x), grid)
        with self.assertRaises(MeasureError):
            periodic_spline(x[:3], np.sin(x[:3]), grid)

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


def write_raw(path, names, rows, flags="real"):
    head = (f"Title: t\nDate: x\nPlotname: Noise Spectral Density Curves\nFlags: {flags}\n"
            f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n"
            + "".join(f"\t{i}\t{n}\tvoltage-density\n" for i, n in enumerate(names)) + "Binary:\n")
    with open(path, "wb") as handle:
        handle.write(head.encode() + np.asarray(rows, dtype="<f8").tobytes())


NOISE_NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_q.xdco.xq0a.qnpn13g2",
               "onoise_q.xdco.xq0a.qnpn13g2_ic", "onoise_q.xdco.xq0a.qnpn13g2_1overfbe",
               "onoise_n.xdco.xrl0p.nr1", "onoise_n.xdco.xrl0p.nr1_body 1/f noise",
               "onoise_n.xdco.xrl0p.nr1_body thermal noise", "onoise_rdum"]


class DeviceNoise(unittest.TestCase):
    def rows(self, scale=1.0):
        # densities 3, 4 and 0 (V/sqrt(Hz) squared), total 5
        return [[f, 0.0, 5.0, 3.0 * scale, 2.0, 2.2, 4.0, 1.0, 3.8, 0.0] for f in (1e3, 1e6)]

    def test_raw_and_elements(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "n.raw")
            write_raw(path, NOISE_NAMES, self.rows())
            freqs, total, elements = noise_elements(*read_raw(path))
        self.assertEqual(list(freqs), [1e3, 1e6])
        self.assertEqual(sorted(elements), ["n.xdco.xrl0p.nr1", "q.xdco.xq0a.qnpn13g2", "rdum"])
        self.assertEqual(list(elements["q.xdco.xq0a.qnpn13g2"]), [9.0, 9.0])
        self.assertEqual(list(total), [25.0, 25.0])

    def test_elements_must_add_up(self):
        names, data = NOISE_NAMES, np.array(self.rows(scale=1.1))
        with self.assertRaises(MeasureError):
            noise_elements(names, data)
        # without the points-per-summary argument the plot holds the spectra alone
        with self.assertRaises(MeasureError):
            noise_elements(names[:3], data[:, :3])

    def test_garbled_raw_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "n.raw")
            write_raw(path, NOISE_NAMES, self.rows(), flags="complex")
            with self.assertRaises(MeasureError):
                read_raw(path)
            write_raw(path, NOISE_NAMES, self.rows())
            with open(path, "rb") as handle:
                body = handle.read()
            with open(path, "wb") as handle:
                handle.write(body[:-8])
            with self.assertRaises(MeasureError):
                read_raw(path)
            write_raw(path, NOISE_NAMES, [row[:-1] + [float("nan")] for row in self.rows()])
            with self.assertRaises(MeasureError):
                read_raw(path)
            with self.assertRaises(MeasureError):
                read_raw(os.path.join(folder, "missing.raw"))

    def test_group_by_block_and_own_name(self):
        rules = [("pairs", "xdco", r"xq\d*[ab]"), ("bias", "xbias", r".*")]
        self.assertEqual(source_group("q.xdco.xq0a.qnpn13g2", rules)[0], "pairs")
        # one stage subcircuit instantiated four times
        self.assertEqual(source_group("q.xdco.xs2.xqb.qnpn13g2", rules)[0], "pairs")
        self.assertEqual(source_group("n.xbias.xm3.nsg13_hv_pmos", rules)[0], "bias")
        self.assertIsNone(source_group("q.xpb0.xq1.qnpn13g2", rules))
        self.assertIsNone(source_group("q.xdco.xqr.qnpn13g2", rules))
        self.assertIsNone(source_group("rdum", rules))


class NoiseSources(unittest.TestCase):
    """The DCO's source groups (benches/model_noise.py) against circuits/dco.sp, and their parts
    against the whole."""

    def setUp(self):
        sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
        import model_noise
        self.mn = model_noise

    def test_every_dco_device_has_a_group(self):
        with open(os.path.join(os.path.dirname(__file__), "..", "circuits", "dco.sp")) as handle:
            text = handle.read()
        kit = ("npn13g2", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim")
        devices = []
        for line in text.splitlines():
            words = line.split()
            if words and words[0][:1].lower() == "x":
                model = [w for w in words if "=" not in w][-1].lower()
                if model in kit:
                    devices.append(words[0])
        self.assertGreater(len(devices), 40)
        missing = [d for d in devices if source_group(f"q.xdco.xs0.{d.lower()}.qnpn13g2", self.mn.SOURCES) is None]
        self.assertEqual(missing, [])
        expected = {"XQa": "pairs", "XQb": "pairs", "XRLn": "loads", "XQT": "tails", "XRT": "tails",
                    "XQR": "bias", "XQD": "bias", "XRF": "bias", "XCF": "bias", "XQF": "bias", "XQX": "bias",
                    "XRV1": "bias", "XCC": "fine", "XRX": "fine", "XMF": "fine", "XMFB7": "fine", "XCN": "fine",
                    "XRDF": "fine", "XCA": "band", "XCB": "band", "XMS": "band", "XMHA": "band", "XMCP5": "band",
                    "XQG": "band", "XRGD": "band"}
        for device, group in expected.items():
            self.assertEqual(source_group(f"r.xdco.xs1.{device.lower()}.r1", self.mn.SOURCES)[0], group, device)
        self.assertEqual(source_group("n.xbias.xmp.nsg13_hv_pmos", self.mn.SOURCES)[0], "bias")
        self.assertIsNone(source_group("q.xdco.xs0.xq1.qnpn13g2", self.mn.SOURCES))

    def test_groups_add_up_to_the_total(self):
        generator = np.random.default_rng(1)
        points, elements = 16, 12
        phases = np.arange(points) * 2 * math.pi / points
        isf = [(x, 0.02 * np.cos(x) + 0.004 * np.sin(2 * x) + 0.001) for x in np.arange(24) * 2 * math.pi / 24]
        freqs = 2.9e9 / 10 ** (np.arange(24, -1, -1) / 4)
        rows = {}
        for key in ("p", "n"):
            white = generator.uniform(0.5, 2, (elements, points)) * 1e-23
            flicker = generator.uniform(0, 1, (elements, points)) * 1e-19
            slow = generator.uniform(0.5, 2, (elements, points, len(freqs))) * 1e-22
            rows[key] = (white, flicker, slow)
        rows["d"] = tuple(0.5 * (a + b) for a, b in zip(rows["p"], rows["n"]))
        groups = [self.mn.GROUPS[i % len(self.mn.GROUPS)] for i in range(elements)]
        shared = [g == "bias" for g in groups]
        result = self.mn.combine(isf, phases, rows, shared, groups, freqs)
        parts = result["sources"]
        for key in ("white_rate", "flicker_rate", "slow_at_offset"):
            self.assertAlmostEqual(sum(p[key] for p in parts.values()) / result[key], 1.0, delta=0.01)
        power = sum(10 ** (p["l1mhz_dbc"] / 10) for p in parts.values())
        self.assertAlmostEqual(power / 10 ** (result["l1mhz_dbc"] / 10), 1.0, delta=0.01)
        corners = sum(p["flicker_corner_hz"] for p in parts.values())
        self.assertAlmostEqual(corners / result["flicker_corner_hz"], 1.0, delta=0.01)
        # a shared element's slow part adds over the four stages in amplitude: 4 times one stage's
        alone = self.mn.combine(isf, phases, rows, [False] * elements, groups, freqs)["sources"]["bias"]
        self.assertAlmostEqual(parts["bias"]["flicker_rate"] / alone["flicker_rate"], 4.0, delta=1e-9)
        self.assertAlmostEqual(parts["bias"]["white_rate"] / alone["white_rate"], 1.0, delta=1e-9)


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
