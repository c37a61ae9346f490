"""Tests of benches/crossings.py: reading a run's figures, judging them and writing the results."""
import importlib.util
import json
import os
import shutil
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
spec = importlib.util.spec_from_file_location("crossings", os.path.join(HERE, "..", "benches", "crossings.py"))
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


class Folder:
    """A fake run folder laid out as signoff sim and the runner leave it."""

    def __init__(self, case, log="", post=None, returncode=0, said="", record=None):
        self.root = tempfile.mkdtemp()
        run = os.path.join(self.root, "spec", case.bench, case.corner)
        os.makedirs(run)
        with open(os.path.join(run, "run.log"), "w") as stream:
            stream.write(log)
        if post is not None:
            with open(os.path.join(run, "post.log"), "w") as stream:
                stream.write(post)
        with open(os.path.join(self.root, "sim.out"), "w") as stream:
            stream.write(said)
        with open(os.path.join(self.root, "crossing.json"), "w") as stream:
            stream.write(record if record is not None else json.dumps(
                {"returncode": returncode, "minutes": 1.5, "commit": "abc1234"}))

    def __enter__(self):
        return self.root

    def __exit__(self, *args):
        shutil.rmtree(self.root)


DTC = crossings.Case("ss_cold", "dtc_range")
DTC_LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
failed_edges = 0
delay0_ps = 9.3240000000e+02
range_ps = 4.7975000000e+02
settle_ps = 1.2000000000e-02
"""


def judged(case, log, **keys):
    with Folder(case, log, **keys) as folder:
        return crossings.judge(case, folder)


class ReadFigures(unittest.TestCase):
    def test_known_values(self):
        figures = crossings.read_figures(DTC_LOG + "t_set               =  1.599300e-06 at=  2.000000e-06\n")
        self.assertEqual(figures["range_ps"], 479.75)
        self.assertEqual(figures["delay0_ps"], 932.4)
        self.assertEqual(figures["failed_edges"], 0.0)
        self.assertEqual(figures["t_set"], 1.5993e-06)

    def test_last_value_wins(self):
        self.assertEqual(crossings.read_figures("n27 = 1\nn27 = 3\n")["n27"], 3.0)

    def test_signs(self):
        figures = crossings.read_figures("zero_ps = -3.6e+00\nlead_ps = +2.5\n")
        self.assertEqual(figures["zero_ps"], -3.6)
        self.assertEqual(figures["lead_ps"], 2.5)

    def test_not_numbers(self):
        figures = crossings.read_figures("a = nan\nb = 1.2.3\nc = failed\nd = 1e999\n")
        self.assertEqual(figures, {"a": None, "b": None, "c": None, "d": None})


class Judge(unittest.TestCase):
    def test_pass(self):
        result = judged(DTC, DTC_LOG)
        self.assertEqual(result.status, "pass")
        self.assertEqual(result.figures["range_ps"], 479.75)
        self.assertEqual(result.minutes, 1.5)

    def test_range_short_and_long(self):
        for value, status in (("399.9", "fail"), ("400.0", "pass"), ("892.5", "pass"), ("892.6", "fail")):
            result = judged(DTC, DTC_LOG.replace("4.7975000000e+02", value))
            self.assertEqual(result.status, status, value)
        self.assertEqual(judged(DTC, DTC_LOG.replace("4.7975000000e+02", "200")).failed, ["range_ps 400 to 892.5"])

    def test_offset_either_sign(self):
        case = crossings.Case("tt_wcs", "bbpd_r5")
        log = ("failed_meas = 0\nsign_changes = 1\nzero_ps = {}\nwrong_beyond_5ps = 0\nunheld_steps = 0\n"
               "bb_delay_ps = 557\n")
        for value, status in (("-5.1", "fail"), ("-4.9", "pass"), ("4.9", "pass"), ("5.1", "fail")):
            self.assertEqual(judged(case, log.format(value)).status, status, value)
        self.assertEqual(judged(case, log.format("1").replace("bb_delay_ps = 557", "bb_delay_ps = 1001")).failed,
                         ["bb_delay_ps <= 1000"])

    def test_missing_figure(self):
        result = judged(DTC, DTC_LOG.replace("range_ps", "rangeps"))
        self.assertEqual((result.status, result.failed), ("fail", ["range_ps missing"]))

    def test_garbled_figure(self):
        result = judged(DTC, DTC_LOG.replace("4.7975000000e+02", "4.79.75"))
        self.assertEqual((result.status, result.failed), ("fail", ["range_ps not a number"]))

    def test_count_off_by_one(self):
        case = crossings.Case("ff_cold", "div_r1", (("fck", "5.2e9"),))
        log = "".join(f"ck8_per_div_p{p} = {c}\nn_p{p} = {16 + p}.002\n" for p, c in ((0, 2), (12, 3), (13, 3), (14, 3)))
        self.assertEqual(judged(case, log).status, "pass")
        result = judged(case, log.replace("ck8_per_div_p13 = 3", "ck8_per_div_p13 = 3.3333").replace("n_p14 = 30", "n_p14 = 31"))
        self.assertEqual(result.failed, ["ck8_per_div_p13 = 3", "n_p14 29.5 to 30.5"])

    def test_post_figures(self):
        case = crossings.Case("ff_hot_high", "stress")
        post = "vce_max_v = 1.5650\nbase_reversed = 0\n"
        self.assertEqual(judged(case, "f_dco_ghz = 3.1\n", post=post).status, "pass")
        self.assertEqual(judged(case, "f_dco_ghz = 3.1\n", post=post.replace("1.5650", "1.6010")).failed,
                         ["vce_max_v <= 1.6"])
        self.assertEqual(judged(case, "f_dco_ghz = 3.1\n").failed, ["vce_max_v missing", "base_reversed missing"])

    def test_failed_run(self):
        result = judged(DTC, DTC_LOG, returncode=1,
                        said="dtc_range ss, 1.14 V, -40 C: ngspice: Error: no such vector\nNot a sign-off.\n")
        self.assertEqual(result.status, "fail")
        self.assertIn("no such vector", result.reason)

    def test_timed_out(self):
        said = "bbpd_r5 ss: ngspice had not finished after 30 minutes (patience = 3 triples every time-out)\n"
        self.assertEqual(judged(DTC, "", returncode=1, said=said).status, "not finished")

    def test_garbled_record(self):
        self.assertEqual(judged(DTC, DTC_LOG, record="{returncode: 0").status, "fail")
        self.assertEqual(judged(DTC, DTC_LOG, record='{"returncode": "0"}').status, "fail")
        result = judged(DTC, DTC_LOG, record='{"returncode": 0, "minutes": "long"}')
        self.assertEqual(result.status, "pass")
        self.assertTrue(result.minutes != result.minutes)

    def test_no_record(self):
        folder = tempfile.mkdtemp()
        try:
            self.assertEqual(crossings.judge(DTC, folder).status, "not run")
        finally:
            shutil.rmtree(folder)

    def test_no_run_log(self):
        with Folder(DTC, DTC_LOG) as folder:
            os.remove(os.path.join(folder, "spec", "dtc_range", "ss_cold", "run.log"))
            self.assertEqual(crossings.judge(DTC, folder).status, "fail")


class WriteDoc(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "crossings.md")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_between_markers(self):
        with open(self.path, "w") as stream:
            stream.write(f"# title\n\nbefore\n\n{crossings.BEGIN}\nold table\n{crossings.END}\n\nafter\n")
        result = judged(DTC, DTC_LOG)
        crossings.write_doc([result], self.path)
        with open(self.path) as stream:
            text = stream.read()
        self.assertTrue(text.startswith("# title\n\nbefore\n"))
        self.assertTrue(text.endswith(f"{crossings.END}\n\nafter\n"))
        self.assertNotIn("old table", text)
        self.assertIn("commit abc1234", text)
        self.assertIn("| dtc_range | failed_edges 0, range_ps 479.8, delay0_ps 932.4, settle_ps 0.012 | pass | 1.5 |", text)
        self.assertIn("`signoff sim benches/crossings.toml dtc_range --corner ss_cold`", text)

    def test_no_markers(self):
        with open(self.path, "w") as stream:
            stream.write("# title\n")
        with self.assertRaises(ValueError):
            crossings.write_doc([], self.path)


class Cases(unittest.TestCase):
    def test_every_block_bench_at_every_crossing(self):
        names = {case.name for case in crossings.CASES}
        for corner in crossings.CROSSINGS:
            for bench in crossings.BLOCK_BENCHES:
                self.assertIn(f"{corner}/{bench}", names)
        self.assertIn("ff_hot_high/stress", names)
        self.assertIn("ff_cold/div_r1_fck5.2e9", names)
        self.assertEqual(len(names), len(crossings.CASES))

    def test_command(self):
        case = crossings.Case("ff_cold", "div_r1", (("fck", "5.2e9"),))
        self.assertEqual(case.command(), ["signoff", "sim", "benches/crossings.toml", "div_r1", "--corner", "ff_cold",
                                          "--at", "fck=5.2e9", "--out", "build/crossings/ff_cold/div_r1_fck5.2e9"])


if __name__ == "__main__":
    unittest.main()
