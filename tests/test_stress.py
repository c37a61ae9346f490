"""Tests of meas/stress.py and benches/stress_vce.py (bench stress: every HBT's Vce and the bias
devices' base currents), and of the stress deck's wiring against the analog top."""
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
from meas.edges import MeasureError  # noqa: E402
from meas.stress import base_currents, hbts, peak_vce, read_netlist, read_raw, worst_vce  # noqa: E402

POST = os.path.join(ROOT, "benches", "stress_vce.py")

NETLIST = """* cells
.subckt pair op on ip in t vcc vss
xq1 on ip t vss npn13G2 Nx=1
xq2 op in t vss npn13G2 Nx=1
rl1 vcc op 1k
.ends pair
.subckt blk out ib vcc vss
xp out outb ib ib te vcc vss pair
xqt te ib et vss npn13G2 Nx=2 m=3
+ dtemp=0
re et vss 100
.ends blk
.subckt quiet a vss
r1 a vss 1k
.ends quiet
"""

DECK = """stress test deck
.include cells.sp
Vc vcc 0 2.5
xa o1 b1 vcc 0 blk
xz o2 0 quiet
xf vcc b1 e9 0 npn13G2
.control
xnot a command
.endc
.end
"""


def write_raw(path, vectors, points, flags="real", body=None):
    """An ngspice binary raw file of the {name: values} vectors (time first)."""
    names = list(vectors)
    header = (f"Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: {flags}\n"
              f"No. Variables: {len(names)}\nNo. Points: {points}\nVariables:\n"
              + "".join(f"\t{k}\t{n}\t{'time' if k == 0 else 'voltage'}\n" for k, n in enumerate(names))
              + "Binary:\n")
    if body is None:
        body = np.array([vectors[n] for n in names], dtype="<f8").T.tobytes()
    with open(path, "wb") as handle:
        handle.write(header.encode("ascii") + body)


def put(path, text):
    with open(path, "w") as handle:
        handle.write(text)


class Netlist(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        put(os.path.join(self.folder, "cells.sp"), NETLIST)
        put(os.path.join(self.folder, "run.sp"), DECK)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_flat_names(self):
        subckts, top = read_netlist(os.path.join(self.folder, "run.sp"), deck=True)
        found = sorted(hbts(subckts, top, {"blk", "quiet"}))
        # ports take the parent's nodes, inner nodes the instance path; the fixture xf is no cell's
        self.assertEqual(found, [
            ("blk", "xa.xp.xq1", "xa.outb", "b1", "xa.te"),
            ("blk", "xa.xp.xq2", "o1", "b1", "xa.te"),
            ("blk", "xa.xqt", "xa.te", "b1", "xa.et"),
        ])

    def test_unbalanced_subckt(self):
        put(os.path.join(self.folder, "cells.sp"), NETLIST.replace(".ends blk\n", ""))
        with self.assertRaises(MeasureError):
            read_netlist(os.path.join(self.folder, "run.sp"), deck=True)

    def test_port_count(self):
        put(os.path.join(self.folder, "run.sp"), DECK.replace("xa o1 b1 vcc 0 blk", "xa o1 b1 0 blk"))
        subckts, top = read_netlist(os.path.join(self.folder, "run.sp"), deck=True)
        with self.assertRaises(MeasureError):
            hbts(subckts, top, {"blk"})

    def test_missing_include(self):
        os.remove(os.path.join(self.folder, "cells.sp"))
        with self.assertRaises(MeasureError):
            read_netlist(os.path.join(self.folder, "run.sp"), deck=True)


class Vce(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.raw = os.path.join(self.folder, "stress.raw")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def devices(self):
        return [("blk", "xa.xqt", "xa.te", "b1", "xa.et"), ("blk", "xa.xp.xq2", "o1", "b1", "xa.te"),
                ("other", "xb.xq", "c", "b", "0")]

    def vectors(self, te, o1):
        t = [0.0, 1e-9, 2e-9, 3e-9]
        return {"time": t, "v(xa.te)": te, "v(xa.et)": [0.2, 0.2, 0.3, 0.2], "v(o1)": o1, "v(b1)": [0.8] * 4,
                "v(c)": [1.0, 1.1, 0.9, 1.0], "v(b)": [0.7] * 4}

    def test_known_answer(self):
        # xqt: te - et peaks at 1.6 - 0.3 at 2 ns (te's peak less et's low would read 1.4);
        # xq2: o1 - te peaks at 2.95 - 1.6; xq: c against ground, 1.1
        write_raw(self.raw, self.vectors([1.0, 1.45, 1.6, 1.2], [2.3, 2.4, 2.95, 2.3]), 4)
        names, data = read_raw(self.raw)
        peaks = {path: v for _, path, v in peak_vce(self.devices(), names, data)}
        self.assertAlmostEqual(peaks["xa.xqt"], 1.3, places=12)
        self.assertAlmostEqual(peaks["xa.xp.xq2"], 1.35, places=12)
        self.assertAlmostEqual(peaks["xb.xq"], 1.1, places=12)

    def test_worst_either_order(self):
        for first, second in ((1.45, 1.52), (1.52, 1.45)):
            peaks = [("blk", "one", first), ("blk", "two", second), ("other", "three", 1.7)]
            worst = worst_vce(peaks)
            self.assertEqual(worst["blk"], (1.52, "one" if first > second else "two"))
            self.assertEqual(worst["other"], (1.7, "three"))

    def test_sign(self):
        # collector and emitter swapped would read a negative Vce
        write_raw(self.raw, self.vectors([1.0] * 4, [2.0] * 4), 4)
        names, data = read_raw(self.raw)
        swapped = [("blk", "xa.xqt", "xa.et", "b1", "xa.te")]
        self.assertLess(peak_vce(swapped, names, data)[0][2], 0)
        self.assertAlmostEqual(peak_vce(self.devices()[:1], names, data)[0][2], 0.8, places=12)

    def test_missing_node(self):
        vectors = self.vectors([1.0] * 4, [2.0] * 4)
        del vectors["v(o1)"]
        write_raw(self.raw, vectors, 4)
        names, data = read_raw(self.raw)
        with self.assertRaises(MeasureError):
            peak_vce(self.devices(), names, data)

    def test_no_devices(self):
        with self.assertRaises(MeasureError):
            worst_vce([])

    def test_garbled_raw(self):
        vectors = self.vectors([1.0] * 4, [2.0] * 4)
        with self.assertRaises(MeasureError):
            read_raw(self.raw)
        write_raw(self.raw, vectors, 5)
        with self.assertRaises(MeasureError):
            read_raw(self.raw)
        bad = dict(vectors, **{"v(o1)": [2.0, float("nan"), 2.0, 2.0]})
        write_raw(self.raw, bad, 4)
        with self.assertRaises(MeasureError):
            read_raw(self.raw)
        back = dict(vectors, time=[0.0, 2e-9, 1e-9, 3e-9])
        write_raw(self.raw, back, 4)
        with self.assertRaises(MeasureError):
            read_raw(self.raw)
        write_raw(self.raw, vectors, 4, flags="complex")
        with self.assertRaises(MeasureError):
            read_raw(self.raw)
        put(self.raw, "Title: test\nNo. Variables: 2\n")
        with self.assertRaises(MeasureError):
            read_raw(self.raw)


class BaseCurrents(unittest.TestCase):
    def test_means_and_names(self):
        folder = tempfile.mkdtemp()
        try:
            raw = os.path.join(folder, "stress.raw")
            # -1 uA for the first ns of three, +2 uA for the other two: a mean of +1 uA
            vectors = {"time": [0.0, 1e-9, 1e-9, 3e-9],
                       "i(@q.xdiv.xqvr.qnpn13g2[ib])": [-1e-6, -1e-6, 2e-6, 2e-6],
                       "i(@q.xdb0.xqr.qnpn13g2[ib])": [3e-8] * 4,
                       "v(a)": [1.0] * 4}
            write_raw(raw, vectors, 4)
            currents = base_currents(*read_raw(raw))
            self.assertEqual(set(currents), {"xdiv.xqvr", "xdb0.xqr"})
            self.assertAlmostEqual(currents["xdiv.xqvr"], (-1e-6 * 1 + 2e-6 * 2) / 3, delta=1e-15)
            self.assertAlmostEqual(currents["xdb0.xqr"], 3e-8, delta=1e-18)
            del vectors["i(@q.xdiv.xqvr.qnpn13g2[ib])"], vectors["i(@q.xdb0.xqr.qnpn13g2[ib])"]
            write_raw(raw, vectors, 4)
            with self.assertRaises(MeasureError):
                base_currents(*read_raw(raw))
        finally:
            shutil.rmtree(folder)


class PostScript(unittest.TestCase):
    """benches/stress_vce.py on a run folder: the figures, and a non-zero exit with no Vce figure when
    a block shows no HBT or the raw file is missing."""

    def run_post(self, folder):
        done = subprocess.run([sys.executable, POST], cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_DIR=folder))
        figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line
                       and not line.startswith("#"))
        return done.returncode, {k: float(v) for k, v in figures.items()}

    def folder_with(self, cells, saved=("xdiv.xq", "xbias.xq")):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        text = "".join(f".subckt {c} a b vss\nxq a b vss vss npn13G2\n.ends {c}\n" for c in cells)
        put(os.path.join(folder, "cells.spice"), text)
        put(os.path.join(folder, "run.sp"), "* run\n.include cells.spice\n"
            + "".join(f"x{c} a{c} b 0 {c}\n" for c in cells)
            + ".save all\n" + "".join(f"+ @q.{path}.qnpn13g2[ib]\n" for path in saved))
        vectors = {"time": [0.0, 1e-9], "v(b)": [0.8, 0.8],
                   "i(@q.xdiv.xq.qnpn13g2[ib])": [-2e-7, -2e-7], "i(@q.xbias.xq.qnpn13g2[ib])": [5e-8, 5e-8]}
        for k, c in enumerate(cells):
            vectors[f"v(a{c})"] = [1.0 + 0.1 * k, 1.05 + 0.1 * k]
        write_raw(os.path.join(folder, "stress.raw"), vectors, 2)
        return folder

    def test_figures(self):
        cells = ["bias", "dco", "divbuf", "phbuf", "div", "bbpd"]
        code, figures = self.run_post(self.folder_with(cells))
        self.assertEqual(code, 0)
        for k, c in enumerate(cells):
            self.assertAlmostEqual(figures[f"vce_{c}_v"], 1.05 + 0.1 * k, places=4)
        self.assertAlmostEqual(figures["vce_max_v"], 1.55, places=4)
        self.assertAlmostEqual(figures["ib_xdiv_xq_ua"], -0.2, places=4)
        self.assertAlmostEqual(figures["ib_xbias_xq_ua"], 0.05, places=4)
        self.assertEqual(figures["base_reversed"], 1)
        self.assertAlmostEqual(figures["ib_bias_min_ua"], -0.2, places=4)

    def test_block_without_hbts(self):
        code, figures = self.run_post(self.folder_with(["bias", "dco", "divbuf", "phbuf", "div"]))
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_saved_current_missing(self):
        code, figures = self.run_post(self.folder_with(["bias", "dco", "divbuf", "phbuf", "div", "bbpd"],
                                                       ("xdiv.xq", "xbias.xq", "xdco.xq")))
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_raw(self):
        folder = self.folder_with(["bias", "dco", "divbuf", "phbuf", "div", "bbpd"])
        os.remove(os.path.join(folder, "stress.raw"))
        code, figures = self.run_post(folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})


class Simulated(unittest.TestCase):
    """The kit's npn13G2 in ngspice with its collector and emitter held by sources, written as the
    stress deck writes its record. A missing ngspice or kit fails the test."""

    def test_known_vce(self):
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice is not on PATH")
        models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice",
                              "models", "cornerHBT.lib")
        self.assertTrue(os.path.exists(models), f"{models} is missing")
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        put(os.path.join(folder, "run.sp"), f"""known Vce
.lib {models} hbt_typ
.subckt blk c e vss
xq c b e vss npn13G2 Nx=1
rb b vss 1meg
vb b e 0.7
.ends blk
vc col 0 pwl(0 1.2 1n 1.75 2n 1.2)
ve emi 0 0.25
xdiv col emi 0 blk
.save all @q.xdiv.xq.qnpn13g2[ib]
.control
tran 10p 2n
set filetype=binary
write stress.raw
.endc
.end
""")
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=120)
        self.assertEqual(done.returncode, 0, done.stdout[-2000:] + done.stderr[-2000:])
        subckts, top = read_netlist(os.path.join(folder, "run.sp"), deck=True)
        devices = hbts(subckts, top, {"blk"})
        self.assertEqual(devices, [("blk", "xdiv.xq", "col", "xdiv.b", "emi")])
        names, data = read_raw(os.path.join(folder, "stress.raw"))
        (_, _, peak), = peak_vce(devices, names, data)
        self.assertAlmostEqual(peak, 1.5, delta=1e-6)
        currents = base_currents(names, data)
        self.assertEqual(list(currents), ["xdiv.xq"])
        self.assertGreater(currents["xdiv.xq"], 0)


class Wiring(unittest.TestCase):
    """benches/stress.sp wires the blocks exactly as circuits/sprigclk_analog.sp does: the same
    instances on the same nodes (the supplies may be the deck's ramped copies, and the buffers take the
    ring's nodes through the deck's start-up switches) and the same wire loads."""

    SUPPLY = {"vrh": "vddh", "vrl": "vdd", "0": "vss"}
    # the buffers' side of each start-up switch, and the ring node it closes onto
    HELD = {f"o{k}{side}_b": f"o{k}{side}" for k in range(4) for side in "pn"}

    def loads(self, path, first):
        with open(path) as handle:
            lines = handle.read().splitlines()[first:]
        found = {}
        for line in lines:
            match = re.match(r"(?i)^(cw_\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", line.strip())
            if match:
                name, a, b, value = (x.lower() for x in match.groups())
                found[name] = (self.SUPPLY.get(a, a), self.SUPPLY.get(b, b), value)
        return found

    def test_same_top(self):
        cells = {"bias", "dco", "divbuf", "phbuf", "div", "dtc", "bbpd", "refbuf"}
        deck = os.path.join(ROOT, "benches", "stress.sp")
        top = os.path.join(ROOT, "circuits", "sprigclk_analog.sp")
        _, instances = read_netlist(deck, deck=True)
        subckts, _ = read_netlist(top)
        mine = {name: ([self.SUPPLY.get(n, self.HELD.get(n, n)) for n in nodes], kind)
                for name, nodes, kind in instances if kind in cells}
        theirs = {name: (nodes, kind) for name, nodes, kind in subckts["sprigclk_analog"][1]}
        self.assertEqual(mine, theirs)
        self.assertEqual(self.loads(deck, 1), self.loads(top, 0))
        self.assertGreater(len(self.loads(top, 0)), 60)

    def test_switches(self):
        # every held node closes onto its own ring node, and is held on vrh before
        with open(os.path.join(ROOT, "benches", "stress.sp")) as handle:
            text = handle.read().lower()
        closing = set(re.findall(r"(?m)^s\S+\s+(\S+)\s+(\S+)\s+sw\s+0\s+ring_on\s*$", text))
        holding = set(re.findall(r"(?m)^s\S+\s+vrh\s+(\S+)\s+0\s+sw\s+hold_on\s*$", text))
        self.assertEqual(closing, {(ring, held) for held, ring in self.HELD.items()})
        self.assertEqual(holding, set(self.HELD))


if __name__ == "__main__":
    unittest.main()
