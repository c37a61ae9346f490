import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from meas.edges import (MeasureError, peak_abs_error, phase_errors, read_wrdata, rising_edges,  # noqa: E402
                        settled_cycle)

T_REF = 10e-9


def square(edges_up, edges_down, t_end, step=1e-12, rise=30e-12, vdd=1.2):
    """A trapezoid wave with linear 0-to-vdd ramps of `rise` starting at the given times."""
    times, values = [], []
    t = 0.0
    while t <= t_end:
        times.append(t)
        values.append(_level(t, edges_up, edges_down, rise, vdd))
        t += step
    return times, values


def _level(t, ups, downs, rise, vdd):
    events = sorted([(u, +1) for u in ups] + [(d, -1) for d in downs])
    level = 0.0
    for start, sign in events:
        if t < start:
            break
        frac = min(1.0, (t - start) / rise)
        level = frac * vdd if sign > 0 else (1 - frac) * vdd
    return level


def crossing_of(start, rise=30e-12):
    """Where a ramp that starts at `start` crosses vdd/2."""
    return start + rise / 2


class RisingEdges(unittest.TestCase):
    def test_known_edges(self):
        ups = [1e-9, 3e-9, 5e-9]
        times, values = square(ups, [2e-9, 4e-9, 6e-9], 7e-9)
        edges = rising_edges(times, values, 0.6, 0.1)
        self.assertEqual(len(edges), 3)
        for got, start in zip(edges, ups):
            self.assertAlmostEqual(got, crossing_of(start), delta=0.05e-12)

    def test_falling_edges_are_not_rising(self):
        # rising at 1 ns and 3.2 ns, falling at 2 ns: a swapped edge would report 2 ns
        times, values = square([1e-9, 3.2e-9], [2e-9], 4e-9)
        edges = rising_edges(times, values, 0.6, 0.1)
        self.assertEqual([round(e * 1e12) for e in edges], [round(crossing_of(1e-9) * 1e12), round(crossing_of(3.2e-9) * 1e12)])

    def test_ringing_gives_one_edge(self):
        times = [0, 1, 2, 3, 4, 5, 6]
        values = [0.0, 0.62, 0.58, 0.65, 0.9, 1.2, 1.2]
        edges = rising_edges(times, values, 0.6, 0.2)
        self.assertEqual(len(edges), 1)
        # the last upward crossing before the wave settles high: between t=2 (0.58) and t=3 (0.65)
        self.assertAlmostEqual(edges[0], 2 + 0.02 / 0.07, places=9)

    def test_garbled(self):
        with self.assertRaises(MeasureError):
            rising_edges([0.0], [0.0], 0.6, 0.1)
        with self.assertRaises(MeasureError):
            rising_edges([0.0, 1.0], [0.0], 0.6, 0.1)
        with self.assertRaises(MeasureError):
            rising_edges([0.0, 1.0], [0.0, 1.0], 0.6, 0.0)


class PhaseErrors(unittest.TestCase):
    def run_of(self, cycles=100, error=3e-12):
        ref = [k * T_REF for k in range(cycles)]
        return ref, [t + error for t in ref]

    def test_sign_and_size(self):
        ref = [k * T_REF for k in range(1, 6)]
        late = [t + 10e-12 for t in ref]     # DTC output 10 ps after the reference: +10 ps
        early = [t - 5e-12 for t in ref]     # 5 ps before: -5 ps
        self.assertTrue(all(abs(e - 10e-12) < 1e-18 for _, e in phase_errors(ref, late, T_REF, T_REF, 5)))
        self.assertTrue(all(abs(e + 5e-12) < 1e-18 for _, e in phase_errors(ref, early, T_REF, T_REF, 5)))

    def test_factor_of_two(self):
        ref = [k * T_REF for k in range(1, 4)]
        fb = [t + 20e-12 for t in ref]
        errors = [e for _, e in phase_errors(ref, fb, T_REF, T_REF, 3)]
        self.assertTrue(all(19.9e-12 < e < 20.1e-12 for e in errors))

    def test_correct_run_gives_count_pairs(self):
        ref, fb = self.run_of()
        pairs = phase_errors(ref, fb, T_REF, 5 * T_REF + 2e-9, 90)
        self.assertEqual(len(pairs), 90)
        self.assertEqual(pairs[0][0], ref[5])
        self.assertEqual(pairs[-1][0], ref[94])

    def test_feedback_stopping_part_way_fails(self):
        ref, fb = self.run_of()
        fb = fb[:5 + 70]
        self.assertEqual(len(phase_errors(ref, fb, T_REF, 5 * T_REF, 70)), 70)
        with self.assertRaisesRegex(MeasureError, "0 feedback edges"):
            phase_errors(ref, fb, T_REF, 5 * T_REF, 90)

    def test_doubled_feedback_edge_fails(self):
        ref, fb = self.run_of()
        fb = sorted(fb + [fb[40] + 3e-9])
        with self.assertRaisesRegex(MeasureError, "2 feedback edges"):
            phase_errors(ref, fb, T_REF, 5 * T_REF, 90)

    def test_missing_feedback_edge_fails(self):
        ref, fb = self.run_of(6)
        del fb[3]
        with self.assertRaises(MeasureError):
            phase_errors(ref, fb, T_REF, T_REF, 5)

    def test_shared_feedback_edge_fails(self):
        ref = [1 * T_REF, 2 * T_REF, 2.95 * T_REF, 3.95 * T_REF]
        fb = [1 * T_REF, 2.47 * T_REF, 3.95 * T_REF]
        with self.assertRaisesRegex(MeasureError, "two reference edges"):
            phase_errors(ref, fb, T_REF, T_REF, 4)

    def test_feedback_edge_between_windows_fails(self):
        # reference edges 1.08 periods apart leave a gap that belongs to neither
        ref = [1 * T_REF, 2.08 * T_REF, 3.08 * T_REF]
        fb = [1 * T_REF, 1.54 * T_REF, 2.08 * T_REF, 3.08 * T_REF]
        self.assertEqual(len(phase_errors(ref, fb[:1] + fb[2:], T_REF, T_REF, 3)), 3)
        with self.assertRaisesRegex(MeasureError, "no reference edge"):
            phase_errors(ref, fb, T_REF, T_REF, 3)

    def test_missing_or_extra_reference_edge_fails(self):
        ref, fb = self.run_of()
        with self.assertRaisesRegex(MeasureError, "missing or extra"):
            phase_errors(ref[:40] + ref[41:], fb[:40] + fb[41:], T_REF, 5 * T_REF, 90)
        with self.assertRaisesRegex(MeasureError, "missing or extra"):
            phase_errors(sorted(ref + [ref[40] + 1e-9]), fb, T_REF, 5 * T_REF, 90)

    def test_span_outside_the_edges_fails(self):
        ref, fb = self.run_of()
        with self.assertRaises(MeasureError):
            phase_errors(ref, fb, T_REF, -3 * T_REF, 90)
        with self.assertRaises(MeasureError):
            phase_errors(ref, fb, T_REF, 20 * T_REF, 90)

    def test_no_edges_fails(self):
        with self.assertRaises(MeasureError):
            phase_errors([], [1e-9], T_REF, 0.0, 1)
        with self.assertRaises(MeasureError):
            phase_errors([1e-9], [], T_REF, 1e-9, 1)


class PeakError(unittest.TestCase):
    def pairs(self, errors):
        return [(k * T_REF, e) for k, e in enumerate(errors)]

    def test_worst_in_both_orders(self):
        a = self.pairs([50e-12] + [3e-12] * 10 + [-7e-12] + [2e-12] * 30)
        b = self.pairs([50e-12] + [2e-12] * 30 + [-7e-12] + [3e-12] * 10)
        self.assertAlmostEqual(peak_abs_error(a, 40), 7e-12, delta=1e-18)
        self.assertAlmostEqual(peak_abs_error(b, 40), 7e-12, delta=1e-18)

    def test_window_excludes_the_start(self):
        p = self.pairs([50e-12] + [1e-12] * 40)
        self.assertAlmostEqual(peak_abs_error(p, 40), 1e-12, delta=1e-18)
        self.assertAlmostEqual(peak_abs_error(p, 41), 50e-12, delta=1e-18)

    def test_short_run_fails(self):
        with self.assertRaises(MeasureError):
            peak_abs_error(self.pairs([1e-12] * 39), 40)

    def test_settled_cycle(self):
        p = self.pairs([50e-12, 20e-12, 3e-12, -12e-12, 4e-12, 2e-12])
        self.assertEqual(settled_cycle(p, 10e-12), 4)
        self.assertEqual(settled_cycle(p, 15e-12), 2)
        self.assertIsNone(settled_cycle(self.pairs([1e-12, 30e-12]), 10e-12))


class ReadWrdata(unittest.TestCase):
    VECTORS = ["v(ref_ck)", "v(xtop.dtc_out)", "v(bb)"]
    HEADER = " time             v(ref_ck)        v(xtop.dtc_out)  v(bb)\n"

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_columns(self):
        path = self.write(self.HEADER + " 0 0.0 1.2 0\n 1e-12 0.1 1.1 0\n 2e-12 0.2 1.0 1.2\n")
        waves = read_wrdata(path, self.VECTORS)
        self.assertEqual(sorted(waves), sorted(self.VECTORS))
        self.assertEqual(waves["v(ref_ck)"], ([0.0, 1e-12, 2e-12], [0.0, 0.1, 0.2]))
        self.assertEqual(waves["v(xtop.dtc_out)"][1], [1.2, 1.1, 1.0])
        self.assertEqual(waves["v(bb)"][1], [0.0, 0.0, 1.2])

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            read_wrdata("/nonexistent/loop.txt", self.VECTORS)

    def test_bad_header(self):
        rows = "0 0.0 1.2 0\n1e-12 0.1 1.1 0\n"
        for header in ("",                                              # missing
                       "time v(xtop.dtc_out) v(ref_ck) v(bb)\n",        # reordered
                       "time v(ref_ck) v(xtop.dtc_ou v(bb)\n",          # garbled
                       "time v(ref_ck) v(xtop.dtc_out)\n",              # a vector short
                       "v(ref_ck) v(xtop.dtc_out) v(bb)\n"):            # no scale
            with self.assertRaises(MeasureError, msg=header):
                read_wrdata(self.write(header + rows), self.VECTORS)

    def test_garbled(self):
        for text in ("0 0.0 1.2\n1 0.1 1.1 0\n",          # short row
                     "0 0.0 0 1.2 0 0\n1 0.1 1 1.1 1 0\n",  # paired columns without wr_singlescale
                     "0 0.0 1.2 x\n1 0.1 1.1 0\n",        # not a number
                     "0 0.0 1.2 nan\n1 0.1 1.1 0\n",      # NaN
                     "0 0.0 inf 0\n1 0.1 1.1 0\n",        # infinity
                     "1 0.0 1.2 0\n0 0.1 1.1 0\n",        # time backwards
                     "0 0.0 1.2 0\n",                      # one row
                     ""):                                  # header only
            with self.assertRaises(MeasureError, msg=text):
                read_wrdata(self.write(self.HEADER + text), self.VECTORS)


if __name__ == "__main__":
    unittest.main()
