"""Tests of meas/power.py and benches/power_post.py (bench power: each block's power from its own
supply sources over whole divider periods), and of the power deck's wiring against the analog top."""
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, HERE)
from meas.edges import MeasureError  # noqa: E402
from meas.power import (assign_sources, block_power, block_supplies, check_moduli, divider_window,  # noqa: E402
                        supply_power, voltage_sources, window_mean)
from meas.stress import read_netlist, read_raw  # noqa: E402
from test_stress import put, write_raw  # noqa: E402

POST = os.path.join(ROOT, "benches", "power_post.py")
DECK = os.path.join(ROOT, "benches", "power.sp")
CELLS = ["bias", "dco", "divbuf", "phbuf", "div", "dtc", "bbpd", "refbuf"]

NETLIST = """* cells
.subckt amp out in vddh vdd vss
r1 vddh out 1k
r2 vdd in 1k
.ends amp
.subckt buf out in vddh vss
r1 vddh out 1k
.ends buf
"""

TOP = """supplies test deck
.include cells.sp
Vh_a h_a 0 2.5
Vd_a d_a 0 pwl(0 0 1n 1.2)
Vh_b h_b 0 2.5
xa o1 i1 h_a d_a 0 amp
xb o2 o1 h_b 0 buf
.end
"""


class Supplies(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        put(os.path.join(self.folder, "cells.sp"), NETLIST)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def supplies(self, top):
        put(os.path.join(self.folder, "run.sp"), top)
        deck = os.path.join(self.folder, "run.sp")
        subckts, instances = read_netlist(deck, deck=True)
        return assign_sources(block_supplies(subckts, instances, {"amp", "buf"}), voltage_sources(deck))

    def test_own_sources(self):
        self.assertEqual(sorted(self.supplies(TOP)), [
            ("amp", "xa", "vdd", "d_a", "vd_a"),
            ("amp", "xa", "vddh", "h_a", "vh_a"),
            ("buf", "xb", "vddh", "h_b", "vh_b"),
        ])

    def test_shared_node(self):
        with self.assertRaises(MeasureError):
            self.supplies(TOP.replace("xb o2 o1 h_b 0 buf", "xb o2 o1 h_a 0 buf"))

    def test_node_on_another_instance(self):
        with self.assertRaises(MeasureError):
            self.supplies(TOP.replace("xb o2 o1 h_b 0 buf", "xb h_a o1 h_b 0 buf"))

    def test_no_source(self):
        with self.assertRaises(MeasureError):
            self.supplies(TOP.replace("Vh_b h_b 0 2.5", "Rh_b h_b 0 1k"))

    def test_two_sources(self):
        with self.assertRaises(MeasureError):
            self.supplies(TOP.replace("Vh_b h_b 0 2.5", "Vh_b h_b 0 2.5\nVh_c h_b 0 2.5"))

    def test_source_not_to_ground(self):
        with self.assertRaises(MeasureError):
            self.supplies(TOP.replace("Vh_b h_b 0 2.5", "Vh_b h_b h_a 0"))

    def test_supply_on_ground(self):
        with self.assertRaises(MeasureError):
            self.supplies(TOP.replace("xb o2 o1 h_b 0 buf", "xb o2 o1 0 0 buf"))

    def test_port_count(self):
        with self.assertRaises(MeasureError):
            self.supplies(TOP.replace("xa o1 i1 h_a d_a 0 amp", "xa o1 h_a d_a 0 amp"))


def square(times, edges, high, level=1.2):
    """A signal at `level` for `high` s after each edge, else 0, with 10 ps ramps."""
    values = np.zeros_like(times)
    for edge in edges:
        values = np.maximum(values, level * np.clip((times - edge) / 10e-12, 0, 1)
                            * np.clip((edge + high + 10e-12 - times) / 10e-12, 0, 1))
    return values


class Window(unittest.TestCase):
    PERIOD = 1 / 2.875e9

    def record(self, moduli, offset=0.3):
        # div_out rises `offset` of a ring period after a ring rising crossing
        times = np.arange(0, (sum(moduli) + 4) * self.PERIOD, self.PERIOD / 40)
        ring = 0.3 * np.sin(2 * np.pi * times / self.PERIOD - np.pi)
        starts = np.cumsum([1] + list(moduli)) * self.PERIOD + (0.5 + offset) * self.PERIOD
        return times, square(times, starts, 2e-9), ring, starts

    def test_known_window(self):
        times, div_out, ring, starts = self.record([29, 28, 29, 29, 28])
        start, end, moduli = divider_window(times, div_out, ring, 0.6, 4, 0.0)
        self.assertEqual(moduli, [29, 28, 29, 29])
        self.assertAlmostEqual(start, starts[0] + 0.5 * 10e-12, delta=1e-13)
        self.assertAlmostEqual(end - start, 115 * self.PERIOD, delta=1e-13)

    def test_after(self):
        # the window starts at the first edge after `after`
        times, div_out, ring, starts = self.record([29, 28, 29, 29, 28])
        start, end, moduli = divider_window(times, div_out, ring, 0.6, 4, starts[0] + 1e-9)
        self.assertEqual(moduli, [28, 29, 29, 28])
        self.assertAlmostEqual(start, starts[1] + 0.5 * 10e-12, delta=1e-13)
        with self.assertRaises(MeasureError):
            divider_window(times, div_out, ring, 0.6, 4, starts[1] + 1e-9)

    def test_too_few_edges(self):
        times, div_out, ring, _ = self.record([29, 28, 29])
        with self.assertRaises(MeasureError):
            divider_window(times, div_out, ring, 0.6, 4, 0.0)

    def test_still_ring(self):
        times, div_out, _, _ = self.record([29, 28, 29, 29, 28])
        with self.assertRaises(MeasureError):
            divider_window(times, div_out, np.zeros_like(times), 0.6, 4, 0.0)

    def test_edge_before_first_cycle(self):
        # a div_out edge before the ring's first counted crossing starts no period
        times, div_out, ring, starts = self.record([29, 28, 29, 29, 28])
        early = square(times, [0.2 * self.PERIOD], 0.3 * self.PERIOD)
        start, _, moduli = divider_window(times, np.maximum(div_out, early), ring, 0.6, 4, 0.0)
        self.assertEqual(moduli, [29, 28, 29, 29])
        self.assertGreater(start, starts[0])

    def test_moduli(self):
        check_moduli([29, 29, 28, 29], [28, 29, 29, 29])
        check_moduli([28, 29, 29, 29], [28, 29, 29, 29])
        for wrong in ([29, 29, 29, 29], [28, 28, 29, 29], [28, 29, 29], [27, 29, 29, 29]):
            with self.assertRaises(MeasureError):
                check_moduli(wrong, [28, 29, 29, 29])


class Power(unittest.TestCase):
    def test_window_mean(self):
        times = [0.0, 1.0, 3.0, 4.0]
        values = [0.0, 1.0, 3.0, 4.0]
        self.assertAlmostEqual(window_mean(times, values, 0.5, 2.5), 1.5, places=12)
        self.assertAlmostEqual(window_mean(times, [2.0, 2.0, 6.0, 6.0], 0.0, 4.0), 4.0, places=12)
        with self.assertRaises(MeasureError):
            window_mean(times, values, 0.5, 4.5)
        with self.assertRaises(MeasureError):
            window_mean(times, values, 2.0, 2.0)

    def vectors(self, i_amp_h=-4e-3):
        times = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
        return {"time": times,
                "v(h_a)": [2.5] * 5, "i(vh_a)": [i_amp_h] * 5,
                "v(d_a)": [1.2] * 5, "i(vd_a)": [-1e-3, -1e-3, -3e-3, -3e-3, -1e-3],
                "v(h_b)": [2.5] * 5, "i(vh_b)": [-2e-3] * 5,
                "v(h_c)": [2.5] * 5, "i(vh_c)": [-3e-3] * 5}

    SUPPLIES = [("amp", "xa", "vddh", "h_a", "vh_a"), ("amp", "xa", "vdd", "d_a", "vd_a"),
                ("buf", "xb", "vddh", "h_b", "vh_b"), ("buf", "xc", "vddh", "h_c", "vh_c")]

    def power(self, vectors, supplies=None):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        raw = os.path.join(folder, "power.raw")
        write_raw(raw, vectors, len(vectors["time"]))
        names, data = read_raw(raw)
        return supply_power(names, data, supplies or self.SUPPLIES, 1e-9, 3e-9)

    def test_known_answer(self):
        powers = self.power(self.vectors())
        self.assertAlmostEqual(powers[("amp", "xa", "vddh")], 10e-3, delta=1e-12)
        # 1 mA rising to 3 mA over the first ns and held: a mean of 2.5 mA
        self.assertAlmostEqual(powers[("amp", "xa", "vdd")], 1.2 * 2.5e-3, delta=1e-12)
        totals, largest, ports = block_power(powers)
        self.assertAlmostEqual(totals["amp"], 13e-3, delta=1e-12)
        self.assertAlmostEqual(totals["buf"], 12.5e-3, delta=1e-12)
        self.assertAlmostEqual(ports[("amp", "vdd")], 3e-3, delta=1e-12)

    def test_largest_either_order(self):
        for first, second in ((-2e-3, -3e-3), (-3e-3, -2e-3)):
            vectors = dict(self.vectors(), **{"i(vh_b)": [first] * 5, "i(vh_c)": [second] * 5})
            _, largest, _ = block_power(self.power(vectors))
            self.assertAlmostEqual(largest["buf"][0], 7.5e-3, delta=1e-12)
            self.assertEqual(largest["buf"][1], "xc" if second < first else "xb")

    def test_sign(self):
        # a source taking power in, as a swapped source would read
        powers = self.power(self.vectors(i_amp_h=+4e-3))
        self.assertLess(powers[("amp", "xa", "vddh")], 0)
        with self.assertRaises(MeasureError):
            block_power(powers)

    def test_missing_vector(self):
        vectors = self.vectors()
        del vectors["i(vh_c)"]
        with self.assertRaises(MeasureError):
            self.power(vectors)


class PostScript(unittest.TestCase):
    """benches/power_post.py on a run folder holding every block once (divbuf 4 times, phbuf 8 times)."""

    def folder_with(self, copies=None, moduli=(29, 28, 29, 29, 29), raw=True):
        copies = copies or {"divbuf": 4, "phbuf": 8}
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        put(os.path.join(folder, "cells.spice"),
            "".join(f".subckt {c} a vddh vdd vss\nr1 vddh a 1k\n.ends {c}\n" for c in CELLS))
        lines, vectors = [], {}
        # the deck's record starts at 24 ns, the window at the first edge after 25 ns
        period = 1 / 2.875e9
        first = 24e-9
        times = first + np.arange(0, (sum(moduli) + 7) * period, period / 20)
        vectors["time"] = times
        for c in CELLS:
            for k in range(copies.get(c, 1)):
                name = f"{c}{k}"
                lines += [f"Vh_{name} h_{name} 0 2.5", f"Vd_{name} d_{name} 0 1.2",
                          f"x{name} a_{name} h_{name} d_{name} 0 {c}"]
                # 1 mA from vddh and 0.5 mA from vdd a copy, the dco twice that
                scale = 2 if c == "dco" else 1
                vectors[f"v(h_{name})"] = np.full(len(times), 2.5)
                vectors[f"i(vh_{name})"] = np.full(len(times), -1e-3 * scale)
                vectors[f"v(d_{name})"] = np.full(len(times), 1.2)
                vectors[f"i(vd_{name})"] = np.full(len(times), -0.5e-3 * scale)
        put(os.path.join(folder, "run.sp"), "* run\n.include cells.spice\n" + "\n".join(lines) + "\n")
        # an edge before 25 ns, then the window's
        starts = first + np.cumsum([1, 3] + list(moduli)) * period + 0.7 * period
        vectors["v(div_out)"] = square(times, starts, 0.5e-9)
        phase = 2 * np.pi * (times - first) / period - np.pi
        vectors["v(o0p)"] = 2.2 + 0.15 * np.sin(phase)
        vectors["v(o0n)"] = 2.2 - 0.15 * np.sin(phase)
        if raw:
            write_raw(os.path.join(folder, "power.raw"), vectors, len(times))
        return folder

    def run_post(self, folder):
        done = subprocess.run([sys.executable, POST], cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_DIR=folder))
        figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line
                       and not line.startswith("#"))
        return done.returncode, {k: float(v) for k, v in figures.items()}

    def test_figures(self):
        code, figures = self.run_post(self.folder_with())
        self.assertEqual(code, 0)
        each = 2.5 + 0.6
        self.assertAlmostEqual(figures["power_bias_mw"], each, places=4)
        self.assertAlmostEqual(figures["power_dco_mw"], 2 * each, places=4)
        self.assertAlmostEqual(figures["power_dco_vddh_mw"], 5.0, places=4)
        self.assertAlmostEqual(figures["power_dco_vdd_mw"], 1.2, places=4)
        self.assertAlmostEqual(figures["power_divbuf_mw"], 4 * each, places=4)
        self.assertAlmostEqual(figures["power_divbuf_max_mw"], each, places=4)
        self.assertAlmostEqual(figures["power_phbuf_mw"], 8 * each, places=4)
        self.assertAlmostEqual(figures["total_mw"], 19 * each, places=4)
        self.assertAlmostEqual(figures["modulus_mean"], 28.75, places=4)
        self.assertAlmostEqual(figures["f_dco_ghz"], 2.875, places=3)
        self.assertAlmostEqual(figures["window_ns"], 115 / 2.875, places=2)
        self.assertAlmostEqual(figures["window_start_ns"], 24 + 4.7 / 2.875, delta=0.02)

    def test_missing_copy(self):
        code, figures = self.run_post(self.folder_with({"divbuf": 3, "phbuf": 8}))
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_wrong_moduli(self):
        code, figures = self.run_post(self.folder_with(moduli=(29, 29, 29, 29, 29)))
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_raw(self):
        code, figures = self.run_post(self.folder_with(raw=False))
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})


class Simulated(unittest.TestCase):
    """Source currents as ngspice writes them in a binary raw file: names and sign. A missing ngspice
    fails the test."""

    def test_resistor_power(self):
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice is not on PATH")
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        put(os.path.join(folder, "run.sp"), """known power
.subckt blk vddh vdd vss
r1 vddh vss 1k
r2 vdd vss 2k
.ends blk
Vvddh_a vddh_a 0 pwl(0 0 1n 2.5)
Vvdd_a vdd_a 0 1.2
xa vddh_a vdd_a 0 blk
.save time v(vddh_a) v(vdd_a) i(vvddh_a) i(vvdd_a)
.control
tran 10p 4n 1n
set filetype=binary
write power.raw
.endc
.end
""")
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=120)
        self.assertEqual(done.returncode, 0, done.stdout[-2000:] + done.stderr[-2000:])
        deck = os.path.join(folder, "run.sp")
        subckts, top = read_netlist(deck, deck=True)
        supplies = assign_sources(block_supplies(subckts, top, {"blk"}), voltage_sources(deck))
        names, data = read_raw(os.path.join(folder, "power.raw"))
        powers = supply_power(names, data, supplies, 1.5e-9, 3.5e-9)
        self.assertAlmostEqual(powers[("blk", "xa", "vddh")], 2.5 ** 2 / 1e3, delta=1e-9)
        self.assertAlmostEqual(powers[("blk", "xa", "vdd")], 1.2 ** 2 / 2e3, delta=1e-9)
        self.assertTrue(math.isclose(block_power(powers)[0]["blk"], 6.97e-3, rel_tol=1e-6))


class Wiring(unittest.TestCase):
    """benches/power.sp wires the blocks as circuits/sprigclk_analog.sp does (the supplies read as
    vddh and vdd, the buffers' switched inputs as the ring's nodes), with the same wire loads, and
    gives every block its own supply sources."""

    HELD = {f"o{k}{side}_b": f"o{k}{side}" for k in range(4) for side in "pn"}

    def top_name(self, node):
        if node == "0":
            return "vss"
        match = re.fullmatch(r"(vddh|vdd)_\w+", node)
        return match.group(1) if match else self.HELD.get(node, node)

    def loads(self, path, first):
        with open(path) as handle:
            lines = handle.read().splitlines()[first:]
        found = {}
        for line in lines:
            match = re.match(r"(?i)^(cw_\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", line.strip())
            if match:
                name, a, b, value = (x.lower() for x in match.groups())
                found[name] = (self.top_name(a), self.top_name(b), value)
        return found

    def test_same_top(self):
        _, instances = read_netlist(DECK, deck=True)
        subckts, _ = read_netlist(os.path.join(ROOT, "circuits", "sprigclk_analog.sp"))
        mine = {name: ([self.top_name(n) for n in nodes], kind) for name, nodes, kind in instances
                if kind in CELLS}
        theirs = {name: (nodes, kind) for name, nodes, kind in subckts["sprigclk_analog"][1]}
        self.assertEqual(mine, theirs)
        self.assertEqual(self.loads(DECK, 1), self.loads(os.path.join(ROOT, "circuits", "sprigclk_analog.sp"), 0))

    def test_own_sources(self):
        subckts = {}
        for cell in CELLS:
            subckts.update(read_netlist(os.path.join(ROOT, "circuits", f"{cell}.sp"))[0])
        _, instances = read_netlist(DECK, deck=True)
        supplies = assign_sources(block_supplies(subckts, instances, set(CELLS)), voltage_sources(DECK))
        self.assertEqual(len({name for _, name, *_ in supplies}), 18)
        # the lanes' supply is no block's
        self.assertNotIn("vddl", {node for _, _, _, node, _ in supplies})

    def test_start(self):
        # the deck's record and stop counter against the post's window start
        sys.path.insert(0, os.path.join(ROOT, "benches"))
        import power_post
        with open(DECK) as handle:
            text = handle.read().lower()
        arm = re.search(r"(?m)^varm arm 0 pwl\(0 0 \S+ 0 (\S+)n ", text)
        record = re.search(r"(?m)^tran \S+ \S+ (\S+)n ", text)
        self.assertAlmostEqual(float(arm.group(1)) * 1e-9, power_post.START, delta=1e-15)
        self.assertLess(float(record.group(1)) * 1e-9, power_post.START - 0.5e-9)

    def test_saved(self):
        # the deck saves every block supply's voltage and current
        with open(DECK) as handle:
            text = handle.read().lower()
        for source, (plus, _) in voltage_sources(DECK).items():
            if re.fullmatch(r"(vddh|vdd)_\w+", plus):
                self.assertIn(f"v({plus})", text)
                self.assertIn(f"i({source})", text)


if __name__ == "__main__":
    unittest.main()
