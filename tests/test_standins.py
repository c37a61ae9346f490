"""The settling run's oscillator stand-in (benches/behav/dco.sp): its phase on bh_phi, in ring cycles,
must be the integral of its frequency plus jump times the fine code's change, however ngspice cuts its
time steps. A missing ngspice fails the test."""
import os
import shutil
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
JUMP = -7.6e-5
F_GHZ = 3.0

# fine code 1060 (binary 36 on fb, thermometer 8 on ft) stepped to 1085 (binary 61) and back with ever
# sharper edges, ending at 1085; a 1 ps pulse on an RC beside it cuts the time steps short
BINARY_STEPS = "0 0 1n 0 1.02n 1 3n 1 3.02n 0 5n 0 5.001n 1 7n 1 7.0005n 0 8n 0 8.0002n 1"


def deck(stop):
    lines = [f"stand-in phase check\n.include {os.path.join(ROOT, 'benches', 'behav', 'dco.sp')}",
             "Vvdd vdd 0 1", "Vvddh vddh 0 2.5", "Iib 0 ib 10u"]
    fine = 1060
    for k in range(15):
        lines.append(f"Vft{k} ft{k} 0 {1 if k < fine // 128 else 0}")
    changed = 1085 ^ 1060
    for k in range(7):
        if changed >> k & 1:
            low, high = (1060 >> k & 1), (1085 >> k & 1)
            points = " ".join(f"{t} {high if v == '1' else low}"
                              for t, v in zip(BINARY_STEPS.split()[::2], BINARY_STEPS.split()[1::2]))
            lines.append(f"Vfb{k} fb{k} 0 pwl({points})")
        else:
            lines.append(f"Vfb{k} fb{k} 0 {1060 >> k & 1}")
    lines += ["Vcut cut 0 pulse(0 1 0.1n 1p 1p 0.3n 0.7n)", "Rcut cut c 1k", "Ccut c 0 1f"]
    flat = " ".join(f"y{k}={F_GHZ}" for k in range(6))
    lines.append("xdco o0p o0n o1p o1n o2p o2n o3p o3n cb5 cb4 cb3 cb2 cb1 cb0 "
                 + " ".join(f"ft{k}" for k in range(14, -1, -1)) + " "
                 + " ".join(f"fb{k}" for k in range(6, -1, -1))
                 + f" ib vddh vdd 0 dco {flat} tau=1e-11 jump={JUMP}")
    lines += [".options method=trap reltol=1e-4 rshunt=1e12", ".control", f"tran 1p {stop} 0 50p",
              "let phi = v(bh_phi)",
              f"let rest = phi[length(phi)-1] - {F_GHZ * 1e9 * stop:.12g}", "print rest", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(test, text, name):
    """ngspice on a deck; the value it prints as `name = value`."""
    test.assertIsNotNone(shutil.which("ngspice"), "ngspice is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "check.sp")
        with open(path, "w") as handle:
            handle.write(text)
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, SPICE_USERINIT_DIR=folder), timeout=120)
    test.assertEqual(done.returncode, 0, done.stdout[-2000:] + done.stderr[-2000:])
    for line in done.stdout.splitlines():
        if line.strip().startswith(name + " ="):
            return float(line.split("=")[1])
    test.fail(f"no {name} was printed: " + done.stdout[-1000:])


class PhaseJump(unittest.TestCase):
    def run_deck(self, stop):
        return printed(self, deck(stop), "rest")

    def test_jump_kept_over_cut_steps(self):
        self.assertAlmostEqual(self.run_deck(9e-9), JUMP * (1085 - 1060), delta=1e-7)

    def test_jump_sign_and_size(self):
        self.assertAlmostEqual(self.run_deck(0.9e-9), 0.0, delta=1e-8)
        self.assertAlmostEqual(self.run_deck(2e-9), JUMP * 25, delta=1e-7)


def bend_deck(fine):
    """The stand-in held at one fine code, flat at F_GHZ but for the binary node's bend: 2 MHz at 48
    units, 1 MHz at 96; prints the settled frequency in GHz."""
    lines = [f"stand-in bend check\n.include {os.path.join(ROOT, 'benches', 'behav', 'dco.sp')}",
             "Vvdd vdd 0 1", "Vvddh vddh 0 2.5", "Iib 0 ib 10u"]
    lines += [f"Vft{k} ft{k} 0 {1 if k < fine // 128 else 0}" for k in range(15)]
    lines += [f"Vfb{k} fb{k} 0 {fine >> k & 1}" for k in range(7)]
    flat = " ".join(f"y{k}={F_GHZ}" for k in range(6))
    lines.append("xdco o0p o0n o1p o1n o2p o2n o3p o3n cb5 cb4 cb3 cb2 cb1 cb0 "
                 + " ".join(f"ft{k}" for k in range(14, -1, -1)) + " "
                 + " ".join(f"fb{k}" for k in range(6, -1, -1))
                 + f" ib vddh vdd 0 dco {flat} d3=0.002 d6=0.001 tau=1e-11")
    lines += [".options method=trap reltol=1e-4 rshunt=1e12", ".control", "tran 1p 1n", "let f = v(bh_fghz)",
              "let last = f[length(f)-1]", "print last", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class Bend(unittest.TestCase):
    def frequency(self, fine):
        return printed(self, bend_deck(fine), "last")

    def test_bend_by_units(self):
        # the node's units alone set the bend: 48 units in any segment, 40 halfway to 32's zero
        self.assertAlmostEqual(self.frequency(5 * 128 + 48), F_GHZ + 0.002, delta=1e-9)
        self.assertAlmostEqual(self.frequency(2 * 128 + 48), F_GHZ + 0.002, delta=1e-9)
        self.assertAlmostEqual(self.frequency(5 * 128 + 40), F_GHZ + 0.001, delta=1e-9)
        self.assertAlmostEqual(self.frequency(5 * 128 + 96), F_GHZ + 0.001, delta=1e-9)
        self.assertAlmostEqual(self.frequency(5 * 128), F_GHZ, delta=1e-9)


if __name__ == "__main__":
    unittest.main()
