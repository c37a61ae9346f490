import math
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from meas import fits  # noqa: E402
from meas.edges import MeasureError  # noqa: E402


def band_law(band):
    return 1 / (0.47e-9 - 3.6e-12 * band + 8e-15 * band ** 2 - 4e-17 * band ** 3)


def phase_crossings(freq_of, t_end, step=1e-13):
    """Rising crossings of a ring whose frequency is freq_of(t), from its integrated phase."""
    times = np.arange(0, t_end, step)
    phase = np.cumsum(freq_of(times)) * step
    whole = np.floor(phase)
    crossings = []
    for k in np.nonzero(np.diff(whole) > 0)[0]:
        share = (whole[k + 1] - phase[k]) / (phase[k + 1] - phase[k])
        crossings.append(times[k] + share * step)
    return crossings


class BandCurve(unittest.TestCase):
    def test_cubic_in_period(self):
        measured = {b: band_law(b) for b in (0, 16, 32, 48, 63)}
        curve = fits.band_curve(measured)
        self.assertEqual(len(curve), 64)
        for band in range(64):
            self.assertAlmostEqual(curve[band] / band_law(band), 1, delta=1e-9)

    def test_measured_bands_kept(self):
        measured = {b: band_law(b) for b in (0, 16, 32, 48, 63)}
        measured[33] = band_law(33) * 1.001
        curve = fits.band_curve(measured)
        self.assertEqual(curve[33], measured[33])
        self.assertAlmostEqual(curve[0], measured[0], delta=1)

    def test_bad_input(self):
        with self.assertRaises(MeasureError):
            fits.band_curve({0: 2e9, 32: 2.8e9, 63: 3.6e9})
        with self.assertRaises(MeasureError):
            fits.band_curve({0: 2e9, 16: 2.4e9, 32: 2.3e9, 63: 3.6e9})
        with self.assertRaises(MeasureError):
            fits.band_curve({0: 2e9, 16: float("nan"), 32: 2.8e9, 63: 3.6e9})
        with self.assertRaises(MeasureError):
            fits.band_curve({0: 2e9, 16: 2.4e9, 32: 2.8e9, 64: 3.6e9})

    def test_band_for_most_room(self):
        low, high = [2.80e9, 2.84e9], [2.89e9, 2.93e9]
        self.assertEqual(fits.band_for(low, high, 2.875e9), 1)
        self.assertEqual(fits.band_for(low[::-1], high[::-1], 2.875e9), 0)
        self.assertEqual(fits.band_for(low, high, 2.83e9), 0)
        with self.assertRaises(MeasureError):
            fits.band_for(low, high, 3.0e9)


class FineTable(unittest.TestCase):
    therm = [4.6e6 + 10e3 * i for i in range(15)]
    counts = [0, 16, 32, 48, 63, 64, 80, 96, 112, 127]

    def node(self, units):
        return 32e3 * units * (1 + 0.001 * units)

    def model(self, code):
        """A band built as the fitted table describes it: lines, then the node scaled by (f / f7)^2."""
        base = [2.85e9 + sum(self.therm[:lines]) for lines in range(16)]
        return base[code >> 7] + self.node(code & 127) * (base[code >> 7] / base[7]) ** 2

    def table(self):
        return {"f0_hz": 2.85e9, "therm_hz": list(self.therm),
                "binary": {"lines_in": 7, "units": self.counts, "df_hz": [self.node(u) for u in self.counts]}}

    def test_known_table(self):
        curve = fits.fine_curve(self.table())
        for code in (0, 63, 64, 500, 1023, 1024, 1087, 1088, 1919, 1920, 2047):
            self.assertAlmostEqual(curve[code], self.model(code), delta=1e-2)

    def test_no_jump_at_bit_six(self):
        curve = fits.fine_curve(self.table())
        self.assertAlmostEqual(curve[960] - curve[959], self.node(64) - self.node(63), delta=1e-3)
        self.assertLess(curve[960] - curve[959], 37e3)

    def test_bad_tables(self):
        short = self.table()
        short["therm_hz"] = short["therm_hz"][:-1]
        with self.assertRaises(MeasureError):
            fits.fine_curve(short)
        high = self.table()
        high["binary"]["lines_in"] = 16
        with self.assertRaises(MeasureError):
            fits.fine_curve(high)
        with self.assertRaises(MeasureError):
            fits.binary_curve([0, 127], [0.0, 4e6])
        with self.assertRaises(MeasureError):
            fits.binary_curve([0, 64, 128], [0.0, 2e6, 4e6])

    def test_largest_step_is_the_carry(self):
        def table(extra):
            therm, f = [], 2.85e9
            for lines in range(15):
                # each carry 30 kHz, line 9's as given
                therm.append(127 * 36e3 * (f / 2.88e9) ** 2 + (extra if lines == 9 else 30e3))
                f += therm[-1]
            node = {"lines_in": 7, "units": [0, 64, 127], "df_hz": [0.0, 64 * 36e3, 127 * 36e3]}
            return {"f0_hz": 2.85e9, "therm_hz": therm, "binary": node}

        def carry_free(t):
            base = [t["f0_hz"] + sum(t["therm_hz"][:k]) for k in range(16)]
            return base, 36e3 * (base[15] / base[7]) ** 2

        t = table(90e3)
        base, unit = carry_free(t)
        self.assertLess(unit, 40e3)
        carry = t["therm_hz"][9] - 127 * 36e3 * (base[9] / base[7]) ** 2
        self.assertAlmostEqual(fits.largest_step(t), max(carry, unit), delta=1e-3)
        self.assertGreater(carry, 60e3)
        t = table(-50e3)
        base, unit = carry_free(t)
        self.assertAlmostEqual(fits.largest_step(t), max(unit, max(
            t["therm_hz"][k] - 127 * 36e3 * (base[k] / base[7]) ** 2 for k in range(15))), delta=1e-3)


class SettledRun(unittest.TestCase):
    steps = [4.6e6, 4.5e6, 4.7e6, 4.4e6]

    def readings(self, share, before=2.85e9):
        settled = list(before + np.cumsum(self.steps))
        return [f - share * d for f, d in zip(settled, self.steps)], settled

    def test_share_from_the_end(self):
        for share in (0.03, -0.02, 0.2):
            early, settled = self.readings(share)
            got, found = fits.settled_run(2.85e9, early, settled[-1])
            self.assertAlmostEqual(found, share, delta=1e-6)
            for a, b in zip(got, settled):
                self.assertAlmostEqual(a, b, delta=1.0)

    def test_geometric_steps(self):
        steps = [36e3 * 2 ** j for j in range(7)]
        settled = list(2.85e9 + np.cumsum(steps))
        early = [f - 0.08 * d for f, d in zip(settled, steps)]
        got, found = fits.settled_run(2.85e9, early, settled[-1])
        self.assertAlmostEqual(found, 0.08, delta=1e-6)
        for a, b, d in zip(got, settled, steps):
            self.assertAlmostEqual(a, b, delta=1.0)
        # read without the share, the largest bit comes out 8% short
        self.assertAlmostEqual(early[-1] - early[-2], steps[-1] * 0.92 + steps[-2] * 0.08, delta=1.0)

    def test_bad(self):
        with self.assertRaises(MeasureError):
            fits.settled_run(2.85e9, [], 2.86e9)
        with self.assertRaises(MeasureError):
            fits.settled_run(2.85e9, [2.86e9], 2.87e9)
        with self.assertRaises(MeasureError):
            fits.settled_run(2.85e9, [float("nan")], 2.86e9)


class Crossings(unittest.TestCase):
    def test_sine(self):
        f, t0 = 2.9e9, 13e-12
        times = np.arange(0, 3e-9, 7e-12)
        values = 0.3 * np.sin(2 * np.pi * f * (times - t0))
        got = fits.rising_crossings(times, values)
        want = [t0 + k / f for k in range(len(got))]
        self.assertGreater(len(got), 7)
        for a, b in zip(got, want):
            self.assertAlmostEqual(a, b, delta=2e-15)
        falling = fits.rising_crossings(times, -values)
        self.assertAlmostEqual(falling[0], t0 + 0.5 / f, delta=2e-15)

    def test_short(self):
        with self.assertRaises(MeasureError):
            fits.rising_crossings([0, 1, 2], [-1, 0, 1])


class Settling(unittest.TestCase):
    def test_step_settling(self):
        change, delay, tau, step = 3e-9, 60e-12, 150e-12, -37e6

        def freq(t):
            x = t - change - delay
            return 2.87e9 + np.where(x >= 0, step * (1 - np.exp(-np.maximum(x, 0) / tau)), 0)

        crossings = phase_crossings(freq, 8e-9)
        got_delay, got_tau, got_step, _ = fits.step_settling(crossings, change, 0.5e-9, 8e-9)
        self.assertAlmostEqual(got_delay, delay, delta=10e-12)
        self.assertAlmostEqual(got_tau, tau, delta=20e-12)
        self.assertAlmostEqual(got_step, step, delta=0.2e6)


class DtcTable(unittest.TestCase):
    def test_delays(self):
        ins = [10e-9 * j + 25e-9 for j in range(-2, 4)]
        outs = [t + 600e-12 + 2e-12 * j for j, t in enumerate(ins[2:])]
        self.assertEqual([round(d * 1e12, 6) for d in fits.code_delays(ins, outs, 25e-9, 10e-9, 4)],
                         [600, 602, 604, 606])
        with self.assertRaises(MeasureError):
            fits.code_delays(ins, outs[:3], 25e-9, 10e-9, 4)

    def test_inl_range(self):
        delays = [600e-12 + 2e-12 * c for c in range(256)]
        delays[100] += 1e-12
        delays[250] += 5e-12
        inl, lsb, first, last = fits.dtc_inl(delays, 4, 2.8e9)
        self.assertEqual((first, last), (3, 4 + 179 + 1))
        self.assertAlmostEqual(lsb, 2e-12, delta=0.01e-12)
        self.assertAlmostEqual(inl, 1e-12, delta=0.02e-12)
        with self.assertRaises(MeasureError):
            fits.dtc_inl(delays[:255], 4, 2.8e9)
        with self.assertRaises(MeasureError):
            fits.dtc_inl(delays[::-1], 4, 2.8e9)


class Divider(unittest.TestCase):
    def case(self, period, delay=450e-12, modulus=28):
        ring = [k * period for k in range(400)]
        rises = [(20 + modulus * k) * period + delay for k in range(4)]
        falls = [t + 8 * period for t in rises]
        return fits.divider_edges(ring, rises, falls, period, modulus)

    def test_whole_cycles(self):
        a, b = self.case(1 / 2.875e9), self.case(1 / 2.5e9)
        self.assertAlmostEqual(a["high"], 8 / 2.875e9, delta=1e-15)
        self.assertAlmostEqual(fits.whole_delay(a["residue"], 1 / 2.875e9, b["residue"], 1 / 2.5e9), 450e-12,
                               delta=1e-15)
        self.assertAlmostEqual(fits.whole_delay(b["residue"], 1 / 2.5e9, a["residue"], 1 / 2.875e9), 450e-12,
                               delta=1e-15)

    def test_counts_differ(self):
        # 762 ps is two periods and 66 ps at 2.875 GHz, one and 362 ps at 2.5 GHz
        a, b = self.case(1 / 2.875e9, delay=762e-12), self.case(1 / 2.5e9, delay=762e-12)
        self.assertAlmostEqual(fits.whole_delay(a["residue"], 1 / 2.875e9, b["residue"], 1 / 2.5e9), 762e-12,
                               delta=1e-15)
        self.assertAlmostEqual(fits.whole_delay(b["residue"], 1 / 2.5e9, a["residue"], 1 / 2.875e9), 762e-12,
                               delta=1e-15)

    def test_disagreement(self):
        a, b = self.case(1 / 2.875e9), self.case(1 / 2.5e9, delay=470e-12)
        with self.assertRaises(MeasureError):
            fits.whole_delay(a["residue"], 1 / 2.875e9, b["residue"], 1 / 2.5e9)

    def test_wrong_modulus(self):
        with self.assertRaises(MeasureError):
            self.case(1 / 2.875e9, modulus=29) and fits.divider_edges(
                [k / 2.875e9 for k in range(400)], [(20 + 29 * k) / 2.875e9 for k in range(4)], [], 1 / 2.875e9, 28)


class Release(unittest.TestCase):
    def test_release(self):
        period = 1 / 2.875e9
        ring = [k * period for k in range(100)]
        # released at 6.1 ns, cells restart on the 19th edge (6.26 ns), div_out nine edges and 624 ps on
        rises = [3e-9, ring[19 + 9] + 624e-12]
        got = fits.release_time(ring, rises, 6.1e-9, 624e-12, period, 9)
        self.assertAlmostEqual(got, ring[19] - period / 2 - 6.1e-9, delta=1e-15)
        with self.assertRaises(MeasureError):
            fits.release_time(ring, [ring[20] + 624e-12], 6.1e-9, 624e-12, period, 9)
        with self.assertRaises(MeasureError):
            fits.release_time(ring, [2e-9], 6.1e-9, 624e-12, period, 9)


class Detector(unittest.TestCase):
    def test_offset_sign(self):
        leads = [k * 1e-12 for k in range(-5, 6)]
        offset, width = fits.detector_offset(leads, [int(x > 2.2e-12) for x in leads])
        self.assertAlmostEqual(offset, 2.5e-12, delta=1e-18)
        self.assertEqual(width, 0.0)
        got = fits.detector_offset(leads[::-1], [int(x > -2.2e-12) for x in leads[::-1]])
        self.assertAlmostEqual(got[0], -2.5e-12, delta=1e-18)
        with self.assertRaises(MeasureError):
            fits.detector_offset(leads, [int(x < 0) for x in leads])
        with self.assertRaises(MeasureError):
            fits.detector_offset(leads, [int(abs(x) > 2e-12) for x in leads])

    def test_mixed_turn(self):
        leads = [k * 1e-12 for k in range(-4, 5)]
        bits = [0, 0, 0, 1, 0, 0, 1, 1, 1]
        offset, width = fits.detector_offset(leads, bits)
        self.assertAlmostEqual(offset, 0.0, delta=1e-18)
        self.assertAlmostEqual(width, 2e-12, delta=1e-18)
        with self.assertRaises(MeasureError):
            fits.detector_offset(leads, bits, widest=1.5e-12)

    def test_window(self):
        leads = [0.25e-9 + 0.5e-9 * k for k in range(19)]
        self.assertAlmostEqual(fits.lead_window(leads, [int(x < 5e-9) for x in leads]), 5e-9, delta=1e-18)
        self.assertAlmostEqual(fits.lead_window(leads, [int(x < 2.7e-9) for x in leads]), 2.5e-9, delta=1e-18)
        with self.assertRaises(MeasureError):
            fits.lead_window(leads, [1] * 19)
        with self.assertRaises(MeasureError):
            fits.lead_window(leads, [int(1e-9 < x < 2e-9 or 3e-9 < x < 4e-9) for x in leads])
        with self.assertRaises(MeasureError):
            fits.lead_window(leads, [2] + [0] * 18)

    def test_decisions(self):
        times = np.linspace(0, 40e-9, 4001)
        bb = np.where((times > 12e-9) & (times < 21e-9), 1.2, 0.0)
        ref = [10e-9, 20e-9, 30e-9]
        dtc = [10e-9 + 3e-12, 20e-9 - 4e-12, 30e-9 - 6e-9]
        pairs = fits.detector_decisions([10e-9, 20e-9, 30e-9], [0, 0, 6e-9], ref, dtc, times, bb, 0.6, 2e-9, 10e-9)
        self.assertEqual([b for _, b in pairs], [1, 0, 0])
        self.assertAlmostEqual(pairs[0][0], -3e-12, delta=1e-18)
        self.assertAlmostEqual(pairs[1][0], 4e-12, delta=1e-18)
        self.assertAlmostEqual(pairs[2][0], 6e-9, delta=1e-18)
        with self.assertRaises(MeasureError):
            fits.detector_decisions([10e-9], [0], [], dtc, times, bb, 0.6, 2e-9, 10e-9)


if __name__ == "__main__":
    unittest.main()


class Instances(unittest.TestCase):
    def setUp(self):
        import tempfile
        sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
        import model
        self.model = model
        handle = tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False)
        handle.write(".subckt div div_out ck8 ckp ckn p3 p2 p1 p0\n+ rst ib vddh vdd vss\n.ends\n"
                     ".subckt old div_out ck8 ckp ckn p3 p2 p1 p0 ib vddh vdd vss\n.ends\n"
                     ".subckt dtc out in d7 d6 d5 d4 d3 d2 d1 d0 vdd vss params: w=1\n.ends\n")
        handle.close()
        self.path = handle.name

    def tearDown(self):
        os.remove(self.path)

    def test_port_order(self):
        ports = ["div_out", "ck8", "ckp", "ckn", "p3", "p2", "p1", "p0", "ib", "vddh", "vdd", "vss"]
        nets = {p: p.upper() for p in ports}
        self.assertEqual(self.model.instance(self.path, "x1", "div", nets),
                         "x1 DIV_OUT CK8 CKP CKN P3 P2 P1 P0 0 IB VDDH VDD VSS div\n")
        self.assertEqual(self.model.subckt_ports(self.path, "dtc")[-2:], ["vdd", "vss"])

    def test_unknown_port(self):
        with self.assertRaises(Exception):
            self.model.instance(self.path, "x1", "dtc", {"out": "a"})
        with self.assertRaises(Exception):
            self.model.instance(self.path, "x1", "nothing", {})


class CarryTable(unittest.TestCase):
    counts = [0, 16, 32, 48, 63, 64, 80, 96, 112, 127]

    def node(self, units):
        return 35e3 * units * (1 + 0.002 * units)

    def band(self, carry):
        """Line bases of a band whose line k carries carry(k) over the binary span below it, the span
        scaled by (f / f7)^2 with f7 the band's own base at seven lines (found by iterating)."""
        span, f_in = self.node(127), 2.88e9
        for _ in range(30):
            base = [2.85e9]
            for k in range(1, 16):
                base.append(base[-1] + carry(k) + span * (base[-1] / f_in) ** 2)
            f_in = base[7]
        return base

    def table(self, carry, lines):
        base = self.band(carry)
        df = [self.node(u) for u in self.counts]
        return fits.carry_table(base[7], 7, self.counts, df, {k: carry(k) for k in lines}), base

    def test_known_band(self):
        carry = lambda k: 40e3 + 1e3 * k - 50 * k * k  # noqa: E731
        table, base = self.table(carry, (1, 8, 15))
        self.assertAlmostEqual(table["f0_hz"], base[0], delta=1.0)
        curve = fits.fine_curve(table)
        for k in range(1, 16):
            self.assertAlmostEqual(curve[128 * k] - curve[128 * k - 1], carry(k), delta=1.0)
        self.assertAlmostEqual(curve[2047], base[15] + self.node(127) * (base[15] / base[7]) ** 2, delta=1.0)
        self.assertAlmostEqual(fits.largest_step(table), max(max(map(carry, range(1, 16))),
                               max(curve[c + 1] - curve[c] for c in range(2047) if (c + 1) % 128)), delta=1.0)

    def test_swapped_lines_and_two_lines(self):
        carry = lambda k: 30e3 + 2e3 * k  # noqa: E731
        table, base = self.table(carry, (15, 1))
        curve = fits.fine_curve(table)
        self.assertAlmostEqual(curve[1024] - curve[1023], carry(8), delta=1.0)
        self.assertAlmostEqual(curve[0], base[0], delta=1.0)
        # a carry read twice as large moves the largest step by the same
        doubled, _ = self.table(lambda k: 2 * carry(k), (1, 15))
        self.assertAlmostEqual(fits.largest_step(doubled), 2 * carry(15), delta=1.0)

    def test_bad_input(self):
        df = [self.node(u) for u in self.counts]
        for carries in ({8: 40e3}, {0: 40e3, 8: 40e3}, {1: 40e3, 16: 40e3}, {1: 40e3, 8: float("nan")}):
            with self.assertRaises(MeasureError):
                fits.carry_table(2.88e9, 7, self.counts, df, carries)
        with self.assertRaises(MeasureError):
            fits.carry_table(2.88e9, 7, [0, 127], [0.0, 4e6], {1: 40e3, 15: 50e3})
