import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from meas.cycles import (agreement, code_step, count_errors, cycle_counts, model_step, read_errors,  # noqa: E402
                         sign_errors, standin_offset_codes, switching_point, table_frequency,
                         window_frequency)
from meas.edges import MeasureError  # noqa: E402

F_DCO = 2.875e9
T_DCO = 1 / F_DCO
MODULI = [28, 29, 29, 29, 28]


def ring(count, start=0.123e-9, period=T_DCO):
    return [start + k * period for k in range(count)]


def divider(ring_edges, moduli, delay, first=5):
    """div_out edges `delay` DCO periods after every moduli-th ring edge."""
    indices = [first]
    for modulus in moduli:
        indices.append(indices[-1] + modulus)
    return [ring_edges[i] + delay * T_DCO for i in indices]


def record(error, decision, step, shift):
    return {"err_s": error, "bb": decision, "dfine": step, "df_hz": shift}


class WindowFrequency(unittest.TestCase):
    def test_known_frequency(self):
        got = window_frequency(ring(200), 20e-9, 40e-9)
        self.assertAlmostEqual(got / F_DCO, 1, delta=1e-6)

    def test_factor_of_two(self):
        got = window_frequency(ring(400, period=T_DCO / 2), 20e-9, 40e-9)
        self.assertAlmostEqual(got / (2 * F_DCO), 1, delta=1e-6)

    def test_window_picks_its_own_edges(self):
        # 100 kHz step at the 100th edge, phase continuous
        slow = ring(100)
        fast = ring(100, start=slow[-1] + 1 / (F_DCO + 100e3), period=1 / (F_DCO + 100e3))
        edges = slow + fast
        self.assertAlmostEqual(window_frequency(edges, 2e-9, slow[-1]) / F_DCO, 1, delta=1e-9)
        self.assertAlmostEqual(window_frequency(edges, fast[0], 68e-9) / (F_DCO + 100e3), 1, delta=1e-9)

    def test_too_few_or_missing_edges_fail(self):
        edges = ring(200)
        with self.assertRaises(MeasureError):
            window_frequency(edges, edges[10] - 1e-12, edges[12] + 1e-12)
        with self.assertRaises(MeasureError):
            window_frequency(edges, 40e-9, 20e-9)
        with self.assertRaises(MeasureError):
            window_frequency(edges[:80] + edges[81:], 20e-9, 40e-9)
        with self.assertRaises(MeasureError):
            window_frequency(edges[:80] + [math.nan] + edges[81:], 20e-9, 40e-9)


class CycleCounts(unittest.TestCase):
    def test_exact_counts_at_any_delay(self):
        edges = ring(160)
        for delay in (0.0, 0.1, 0.5, 1.3, 1.9):
            with self.subTest(delay=delay):
                counts = cycle_counts(divider(edges, MODULI, delay), edges)
                self.assertEqual(counts, MODULI)
                self.assertEqual(count_errors(counts, MODULI), 0)

    def test_delay_wandering_across_a_ring_edge(self):
        edges = ring(160)
        div = [t + (-1) ** i * 0.05 * T_DCO for i, t in enumerate(divider(edges, MODULI, 1.0))]
        self.assertEqual(cycle_counts(div, edges), MODULI)

    def test_planted_count(self):
        edges = ring(160)
        counts = cycle_counts(divider(edges, [28, 29, 30, 29, 28], 0.5), edges)
        self.assertEqual(counts, [28, 29, 30, 29, 28])
        self.assertEqual(count_errors(counts, MODULI), 1)

    def test_swapped_moduli(self):
        edges = ring(160)
        counts = cycle_counts(divider(edges, MODULI, 1.3), edges)
        self.assertEqual(count_errors(counts, [29, 28, 29, 29, 28]), 2)
        self.assertEqual(count_errors(counts, [28, 29, 29, 28, 29]), 2)

    def test_ring_twice_as_fast(self):
        edges = ring(320, period=T_DCO / 2)
        counts = cycle_counts(divider(ring(160), MODULI, 0.5), edges)
        self.assertEqual(counts, [2 * m for m in MODULI])
        self.assertEqual(count_errors(counts, MODULI), 5)

    def test_missing_or_extra_ring_edge_fails(self):
        edges = ring(160)
        div = divider(edges, MODULI, 0.5)
        with self.assertRaises(MeasureError):
            cycle_counts(div, edges[:70] + edges[71:])
        with self.assertRaises(MeasureError):
            cycle_counts(div, sorted(edges + [edges[70] + 0.2 * T_DCO]))

    def test_ring_not_covering_the_windows_fails(self):
        edges = ring(160)
        div = divider(edges, MODULI, 0.5)
        self.assertEqual(cycle_counts(div, edges[4:149]), MODULI)
        with self.assertRaisesRegex(MeasureError, "span"):
            cycle_counts(div, edges[:148])
        with self.assertRaisesRegex(MeasureError, "span"):
            cycle_counts(div, edges[5:])

    def test_unsteady_divider_delay_fails(self):
        edges = ring(160)
        div = divider(edges, MODULI, 0.5)
        div[3] += 0.4 * T_DCO
        with self.assertRaises(MeasureError):
            cycle_counts(div, edges)

    def test_garbled_fails(self):
        edges = ring(160)
        div = divider(edges, MODULI, 0.5)
        with self.assertRaises(MeasureError):
            cycle_counts(div[:1], edges)
        with self.assertRaises(MeasureError):
            cycle_counts(div[::-1], edges)
        with self.assertRaises(MeasureError):
            count_errors(MODULI, MODULI[:-1])
        with self.assertRaises(MeasureError):
            count_errors([], [])


class SignErrors(unittest.TestCase):
    def correct(self):
        return [record(8e-12, 0, 4, 150e3),
                record(-8e-12, 1, -4, -150e3),
                record(2e-12, 1, -1, 30e3),
                record(-3e-12, 0, 0, 0.0),
                record(6e-12, 0, 7, 260e3)]

    def planted(self, bad, index=2):
        records = self.correct()
        records[index] = bad
        return sign_errors(records)

    def assertRules(self, result, rules, index=2):
        count, reasons = result
        self.assertEqual(count, 1)
        self.assertEqual([reason.split(":")[0] for reason in reasons], [f"cycle {index} ({r})" for r in rules])

    def test_correct_sequence(self):
        self.assertEqual(sign_errors(self.correct()), (0, []))

    def test_decision_against_error(self):
        self.assertRules(self.planted(record(8e-12, 1, -4, -150e3)), "a")
        self.assertRules(self.planted(record(-8e-12, 0, 4, 150e3)), "a")
        self.assertRules(self.planted(record(-8e-12, 0, 4, 150e3), index=4), "a", index=4)

    def test_offset(self):
        self.assertEqual(self.planted(record(4e-12, 1, -4, -150e3))[0], 0)
        self.assertRules(self.planted(record(6e-12, 1, -4, -150e3)), "a")
        self.assertEqual(sign_errors([record(6e-12, 1, -4, -150e3)], offset_s=7e-12)[0], 0)

    def test_code_against_decision(self):
        self.assertRules(self.planted(record(8e-12, 0, -4, -150e3)), "b")
        self.assertRules(self.planted(record(-8e-12, 1, 4, 150e3)), "b")
        self.assertRules(self.planted(record(-8e-12, 1, 1, 30e3)), "b")

    def test_frequency_against_code(self):
        self.assertRules(self.planted(record(8e-12, 0, 4, -150e3)), "c")
        self.assertRules(self.planted(record(-8e-12, 1, -4, 150e3)), "c")
        self.assertRules(self.planted(record(8e-12, 0, 4, 0.0)), "c")

    def test_small_step_not_judged(self):
        self.assertEqual(self.planted(record(8e-12, 0, 3, -100e3))[0], 0)
        self.assertEqual(self.planted(record(-8e-12, 1, -3, 100e3))[0], 0)
        self.assertEqual(sign_errors([record(8e-12, 0, 3, -100e3)], min_step=3)[0], 1)

    def test_cycle_counted_once(self):
        self.assertRules(self.planted(record(8e-12, 1, 4, -150e3)), "abc")

    def test_garbled_fails(self):
        missing = record(8e-12, 0, 4, 150e3)
        del missing["df_hz"]
        for bad in (missing, None, record(math.nan, 0, 4, 150e3), record(8e-12, 0, 4, math.inf),
                    record(8e-12, 2, 4, 150e3), record(8e-12, 0, 2.5, 150e3), record("8p", 0, 4, 150e3)):
            with self.subTest(record=bad), self.assertRaises(MeasureError):
                self.planted(bad)
        with self.assertRaises(MeasureError):
            sign_errors([])


if __name__ == "__main__":
    unittest.main()


def stepped_ring(change, df, tau, jump, end, f0=F_DCO):
    """Crossings of a ring at f0 whose frequency moves by df after `change` with a first-order lag
    tau, its phase jumping by `jump` cycles at the change."""
    def phase(t):
        x = max(t - change, 0.0)
        return f0 * t + (df * (x - tau * (1 - math.exp(-x / tau))) + jump if t >= change else 0.0)

    crossings, k = [], 1
    while phase(end) > k:
        lo, hi = 0.0, end
        for _ in range(80):
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if phase(mid) < k else (lo, mid)
        crossings.append(hi)
        k += 1
    return crossings


TABLE_CODES = [512, 640, 767, 768, 896, 1023]
TABLE_FREQS = [F_DCO + 36e3 * (c - 512) + (40e3 if c >= 768 else 0) for c in TABLE_CODES]


class FineTable(unittest.TestCase):
    def test_between_points(self):
        self.assertAlmostEqual(table_frequency(TABLE_CODES, TABLE_FREQS, 700) - F_DCO, 36e3 * 188, delta=1e-3)
        self.assertAlmostEqual(table_frequency(TABLE_CODES, TABLE_FREQS, 800) - F_DCO, 36e3 * 288 + 40e3,
                               delta=1e-3)

    def test_bad_tables(self):
        with self.assertRaises(MeasureError):
            table_frequency(TABLE_CODES, TABLE_FREQS, 1024)
        with self.assertRaises(MeasureError):
            table_frequency(TABLE_CODES[::-1], TABLE_FREQS[::-1], 700)
        with self.assertRaises(MeasureError):
            table_frequency(TABLE_CODES, TABLE_FREQS[:-1], 700)
        with self.assertRaises(MeasureError):
            table_frequency(TABLE_CODES, TABLE_FREQS[:2] + [math.nan] + TABLE_FREQS[3:], 700)
        with self.assertRaises(MeasureError):
            table_frequency([512, 1023], [F_DCO, F_DCO - 1e6], 700)


class SwitchingPoint(unittest.TestCase):
    def test_separable(self):
        # leads below 1 ps, lags above 2 ps: the point sits midway between the nearest two
        errors = [-3e-12, 0.5e-12, 1e-12, 2e-12, 4e-12, 6e-12]
        leads = [1, 1, 1, 0, 0, 0]
        point, wrong = switching_point(errors, leads)
        self.assertAlmostEqual(point, 1.5e-12, delta=1e-18)
        self.assertEqual(wrong, 0)
        # the same in another order
        point, _ = switching_point(errors[::-1], leads[::-1])
        self.assertAlmostEqual(point, 1.5e-12, delta=1e-18)

    def test_overlap_takes_the_middle_of_the_best(self):
        # one lag at 1.2 among leads up to 1.7: one decision stays wrong wherever the point goes between
        errors = [0.0, 1.0e-12, 1.2e-12, 1.7e-12, 3.0e-12, 4.0e-12]
        leads = [1, 1, 0, 1, 0, 0]
        point, wrong = switching_point(errors, leads)
        self.assertEqual(wrong, 1)
        self.assertAlmostEqual(point, (1.1e-12 + 2.35e-12) / 2, delta=1e-18)

    def test_sign_of_a_decision(self):
        # swapped decisions put the point elsewhere and leave every one wrong but the ends
        errors = [-3e-12, 0.5e-12, 1e-12, 2e-12, 4e-12, 6e-12]
        _, wrong = switching_point(errors, [0, 0, 0, 1, 1, 1])
        self.assertEqual(wrong, 3)

    def test_bad_input(self):
        with self.assertRaises(MeasureError):
            switching_point([1e-12, 2e-12], [1])
        with self.assertRaises(MeasureError):
            switching_point([1e-12, math.nan], [1, 0])
        with self.assertRaises(MeasureError):
            switching_point([1e-12, 2e-12], [1, 2])
        with self.assertRaises(MeasureError):
            switching_point([1e-12, 2e-12], [1, 1])
        with self.assertRaises(MeasureError):
            switching_point([], [])


class StandinOffset(unittest.TestCase):
    def test_known_offset_both_signs(self):
        step = (TABLE_FREQS[-1] - TABLE_FREQS[0]) / (TABLE_CODES[-1] - TABLE_CODES[0])
        f_code = table_frequency(TABLE_CODES, TABLE_FREQS, 900)
        self.assertAlmostEqual(standin_offset_codes(TABLE_CODES, TABLE_FREQS, 900, f_code - 137 * step), 137,
                               delta=1e-6)
        self.assertAlmostEqual(standin_offset_codes(TABLE_CODES, TABLE_FREQS, 900, f_code + 3 * step), -3,
                               delta=1e-6)

    def test_bend_counts_with_the_table(self):
        # a node bent 10 codes' worth low at the code: the stand-in runs 10 codes lower than its table
        step = (TABLE_FREQS[-1] - TABLE_FREQS[0]) / (TABLE_CODES[-1] - TABLE_CODES[0])
        f_code = table_frequency(TABLE_CODES, TABLE_FREQS, 900)
        self.assertAlmostEqual(standin_offset_codes(TABLE_CODES, TABLE_FREQS, 900, f_code, -10 * step), -10,
                               delta=1e-6)
        with self.assertRaises(MeasureError):
            standin_offset_codes(TABLE_CODES, TABLE_FREQS, 900, f_code, math.nan)

    def test_bad_input(self):
        with self.assertRaises(MeasureError):
            standin_offset_codes(TABLE_CODES, TABLE_FREQS, 900, math.nan)
        with self.assertRaises(MeasureError):
            standin_offset_codes(TABLE_CODES, TABLE_FREQS, 900, 0.0)
        with self.assertRaises(MeasureError):
            standin_offset_codes(TABLE_CODES, TABLE_FREQS, 300, F_DCO)
        with self.assertRaises(MeasureError):
            standin_offset_codes(TABLE_CODES[:1], TABLE_FREQS[:1], 512, F_DCO)


class CodeStep(unittest.TestCase):
    # a 511-code step down and back, as the loop bench's fit run takes it
    BEFORE = (0.0, 8e-9, 10.5e-9)
    AFTER = (10.5e-9, 18.5e-9, 21e-9)

    def test_lag_and_jump(self):
        for jump in (0.08, -0.05):
            with self.subTest(jump=jump):
                crossings = stepped_ring(10.5e-9, -18.4e6, 1.0e-9, jump, 21e-9)
                tau, got = code_step(crossings, self.BEFORE, self.AFTER)
                self.assertAlmostEqual(tau, 1.0e-9, delta=0.05e-9)
                self.assertAlmostEqual(got, jump, delta=0.004)

    def test_lag_of_a_rising_step(self):
        crossings = stepped_ring(10.5e-9, 18.4e6, 0.4e-9, 0.0, 21e-9)
        tau, got = code_step(crossings, self.BEFORE, self.AFTER)
        self.assertAlmostEqual(tau, 0.4e-9, delta=0.03e-9)
        self.assertAlmostEqual(got, 0.0, delta=0.004)

    def test_bad_input(self):
        crossings = stepped_ring(10.5e-9, -18.4e6, 1.0e-9, 0.08, 21e-9)
        with self.assertRaises(MeasureError):
            code_step(crossings[::-1], self.BEFORE, self.AFTER)
        with self.assertRaises(MeasureError):
            code_step([t for t in crossings if t < 9e-9 or t > 10.4e-9], self.BEFORE, self.AFTER)
        with self.assertRaises(MeasureError):
            code_step(crossings, self.AFTER, self.BEFORE)
        with self.assertRaises(MeasureError):
            code_step(crossings[:40] + [math.nan] + crossings[41:], self.BEFORE, self.AFTER)
        with self.assertRaises(MeasureError):
            code_step(stepped_ring(10.5e-9, -18.4e6, 10e-9, 0.0, 21e-9), self.BEFORE, self.AFTER)


def bang_bang(step, kick, ramp, cycles=10):
    """Errors of a noiseless bang-bang loop after a phase step: each decision moves the next error by
    the proportional kick and by the integral's rate, which grows by ramp a decision."""
    error, rate, errors = step, 0.0, []
    for _ in range(cycles):
        errors.append(error)
        sign = 1 if error > 0 else -1
        rate += ramp * sign
        error -= kick * sign + rate
    return errors


MODEL_TABLE = """cycle time_error_ps bb fine
0 17.0920 0 583
1 14.9839 0 593
2 -4.8017 1 586
"""


class Agreement(unittest.TestCase):
    MODEL = [17e-12, 15e-12, 12e-12, 8e-12, 3e-12]

    def measured(self, differences, balance=1.7e-12):
        return [m + balance + d for m, d in zip(self.MODEL, differences)]

    def test_known_answer(self):
        pct, rows = agreement(self.measured([0, 0.5e-12, -1.5e-12, 3e-12, 1e-12]), self.MODEL, 1.7e-12, 17e-12)
        self.assertAlmostEqual(pct, 100 * 3 / 17, delta=1e-6)
        self.assertEqual([k for k, *_ in rows], [0, 1, 2, 3, 4])
        self.assertAlmostEqual(rows[3][1], 11e-12, delta=1e-18)
        self.assertAlmostEqual(rows[3][3], 3e-12, delta=1e-18)

    def test_worst_of_either_sign_in_either_order(self):
        for differences in ([2e-12, -3e-12, 0, 0, 0], [-3e-12, 2e-12, 0, 0, 0], [0, 0, 0, 3e-12, -2e-12],
                            [0, 0, 0, -2e-12, 3e-12]):
            with self.subTest(differences=differences):
                pct, _ = agreement(self.measured(differences), self.MODEL, 1.7e-12, 20e-12)
                self.assertAlmostEqual(pct, 15.0, delta=1e-6)

    def test_balance_taken_off(self):
        pct, _ = agreement(self.measured([0] * 5, balance=-2e-12), self.MODEL, -2e-12, 20e-12)
        self.assertAlmostEqual(pct, 0.0, delta=1e-9)
        pct, _ = agreement(self.measured([0] * 5, balance=2e-12), self.MODEL, -2e-12, 20e-12)
        self.assertAlmostEqual(pct, 20.0, delta=1e-6)

    def test_half_kick_misses(self):
        # x8 after a 20 ps step: about 2 ps of kick and 0.4 ps of integral a cycle, as at tt
        full = bang_bang(20e-12, 2e-12, 0.4e-12)
        self.assertAlmostEqual(agreement(full, full, 0.0, 20e-12)[0], 0.0, delta=1e-9)
        pct, _ = agreement(full, bang_bang(20e-12, 1e-12, 0.4e-12), 0.0, 20e-12)
        self.assertGreater(pct, 25)

    def test_bad_input(self):
        with self.assertRaises(MeasureError):
            agreement(self.MODEL[:4], self.MODEL, 0.0, 20e-12)
        with self.assertRaises(MeasureError):
            agreement([], [], 0.0, 20e-12)
        with self.assertRaises(MeasureError):
            agreement(self.MODEL[:4] + [math.nan], self.MODEL, 0.0, 20e-12)
        with self.assertRaises(MeasureError):
            agreement(self.MODEL, self.MODEL, 0.0, 0.0)
        with self.assertRaises(MeasureError):
            agreement(self.MODEL, self.MODEL, 0.0, -20e-12)
        with self.assertRaises(MeasureError):
            agreement(self.MODEL, self.MODEL[:4] + ["x"], 0.0, 20e-12)


class ModelStep(unittest.TestCase):
    def test_table(self):
        errors = model_step(MODEL_TABLE, 3)
        self.assertEqual(len(errors), 3)
        self.assertAlmostEqual(errors[0], 17.092e-12, delta=1e-18)
        self.assertAlmostEqual(errors[2], -4.8017e-12, delta=1e-18)

    def test_garbled_fails(self):
        bad = [MODEL_TABLE.replace("cycle time_error_ps", "cycle error"),
               MODEL_TABLE.replace("1 14.9839 0 593", "1 14.9839 0"),
               MODEL_TABLE.replace("1 14.9839", "2 14.9839"),
               MODEL_TABLE.replace("14.9839", "nan"),
               MODEL_TABLE.replace("14.9839", "fast"),
               MODEL_TABLE.replace("0 593", "2 593"),
               "", "sprigmodel: dco.fine lists no band\n"]
        for text in bad:
            with self.subTest(text=text):
                with self.assertRaises(MeasureError):
                    model_step(text, 3)
        with self.assertRaises(MeasureError):
            model_step(MODEL_TABLE, 10)


class ReadErrors(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def test_table(self):
        path = self.write("t_ref_s,error_s\n3.7559e-08,1.879091e-11\n4.7560e-08,1.618874e-11\n")
        self.assertEqual(read_errors(path, 2), [1.879091e-11, 1.618874e-11])

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(MeasureError):
            read_errors("/nonexistent/transistor_errors.csv", 2)
        for text in ("", "t,e\n3.7e-08,1.8e-11\n4.7e-08,1.6e-11\n",
                     "t_ref_s,error_s\n3.7e-08,1.8e-11\n4.7e-08\n",
                     "t_ref_s,error_s\n3.7e-08,1.8e-11\n4.7e-08,late\n",
                     "t_ref_s,error_s\n3.7e-08,1.8e-11\n4.7e-08,nan\n",
                     "t_ref_s,error_s\n4.7e-08,1.8e-11\n3.7e-08,1.6e-11\n",
                     "t_ref_s,error_s\n3.7e-08,1.8e-11\n"):
            with self.subTest(text=text):
                with self.assertRaises(MeasureError):
                    read_errors(self.write(text), 2)
