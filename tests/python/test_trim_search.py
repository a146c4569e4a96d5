import itertools
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches/iref_trim"))
import decks  # noqa: E402

# the cases give their currents against 2 uA, and every cell is shifted by the
# deck's own target less 2 uA, which leaves each decision of the search alone
TARGET = float(decks.TARGET)
SHIFT = TARGET - 2e-6
STEP = 20e-9
BITS = 6
PINS = "VDD VSS EN IOUT " + " ".join(f"TRIM{bit}" for bit in range(BITS))


class Cell:
    def __init__(self, base, weights):
        self.base = base + SHIFT
        self.weights = weights

    @classmethod
    def linear(cls, base, step=STEP):
        return cls(base, [step * 2**bit for bit in range(BITS)])

    def current(self, code, order=range(BITS)):
        """IOUT at `code` when bit k of the code reaches pin TRIM`order[k]`."""
        return self.base + sum(self.weights[order[bit]] for bit in range(BITS) if code >> bit & 1)

    def netlist(self):
        half = "v(VDD, VSS) / 2"
        # EN turns the current on over 0.1 V around VDD/2 rather than as a step,
        # to keep the enable transient at the end of the deck free of an edge
        enable = f"min(max(0.5 + 10 * (v(EN, VSS) - {half}), 0), 1)"
        bits = " + ".join(f"{weight:.6g} * u(v(TRIM{bit}, VSS) - {half})" for bit, weight in enumerate(self.weights))
        # PG, ND and NX only give the deck's nodeset its nodes
        return f""".subckt iref_trim {PINS}
bout VDD IOUT i = {enable} * ({self.base:.6g} + {bits})
rpg PG VSS 1meg
rnd ND VSS 1meg
rnx NX VSS 1meg
.ends iref_trim
"""


def reference_search(current):
    """The deck's search over a current function, used to show that a case tells bit orders apart."""
    code = 0
    for weight in (32, 16, 8, 4, 2, 1):
        if current(code + weight) <= TARGET:
            code += weight
    if code < 63 and abs(current(code + 1) - TARGET) < abs(TARGET - current(code)):
        code += 1
    return code


class Run:
    def __init__(self, result, written):
        self.returncode = result.returncode
        self.stdout = result.stdout
        self.written = written
        self.log = "\n".join((result.stdout + result.stderr).splitlines()[-12:])

    def lines(self, name):
        return [line.partition(" = ")[2] for line in self.stdout.splitlines() if line.startswith(f"{name} = ")]


class TrimSearchTest(unittest.TestCase):
    def setUp(self):
        root = os.environ.get("PDK_ROOT")
        if not root:
            self.fail("PDK_ROOT is not set, so the load's sg13_lv_nmos model cannot be found")
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not on PATH")
        self.kit = Path(root) / "ihp-sg13g2/libs.tech/ngspice"
        for needed in (self.kit / "models/cornerMOSlv.lib", self.kit / ".spiceinit"):
            if not needed.is_file():
                self.fail(f"the kit's {needed} is missing")

    def run_dc(self, cell):
        title, body = decks.DC.split("\n", 1)
        self.assertTrue(title.startswith("iref_trim dc:"), title)
        header = f"""trim search on a stand-in cell
.lib {self.kit}/models/cornerMOSlv.lib mos_tt
.option seed=1
.temp 27
.param vdd=1.2
.include cells.spice
"""
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        environment.pop("SPICE_USERINIT_DIR", None)

        with tempfile.TemporaryDirectory(prefix="trim_search_") as folder:
            folder = Path(folder)
            # the psp103 models of the load are loaded by the kit's .spiceinit
            shutil.copy(self.kit / ".spiceinit", folder / ".spiceinit")
            (folder / "cells.spice").write_text(cell.netlist())
            (folder / "run.sp").write_text(header + body)
            result = subprocess.run(
                ["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=120
            )
            code_file = folder / "code.txt"
            written = code_file.read_text() if code_file.is_file() else None
        return Run(result, written)

    def assert_code(self, cell, expected):
        run = self.run_dc(cell)
        self.assertEqual(run.returncode, 0, run.log)
        self.assertEqual(run.lines("code"), [str(expected)], run.log)
        self.assertEqual(run.written, f"{expected}\n")

        # the deck's own operating point after the search sees the code on the pins
        iout = run.lines("iout_ua")
        self.assertEqual(len(iout), 1, run.log)
        self.assertAlmostEqual(float(iout[0]), cell.current(expected) * 1e6, delta=1e-3)

    def test_target_on_a_code(self):
        # 1.5 uA + 25 * 20 nA = 2.0 uA
        self.assert_code(Cell.linear(1.5e-6), 25)

    def test_target_nearer_the_lower_code(self):
        # base 2.0 uA - 25.4 * 20 nA = 1.492 uA, so code 25 gives 1.992 uA (8 nA low)
        # and code 26 gives 2.012 uA (12 nA high)
        self.assert_code(Cell.linear(1.492e-6), 25)

    def test_target_nearer_the_upper_code(self):
        # base 2.0 uA - 25.6 * 20 nA = 1.488 uA, so code 25 gives 1.988 uA (12 nA low)
        # and code 26 gives 2.008 uA (8 nA high); the search alone would stop at 25
        self.assert_code(Cell.linear(1.488e-6), 26)

    def test_above_target_at_code_0(self):
        self.assert_code(Cell.linear(2.5e-6), 0)

    def test_below_target_at_code_63(self):
        # 0.5 uA + 63 * 10 nA = 1.13 uA
        self.assert_code(Cell.linear(0.5e-6, step=10e-9), 63)

    def test_zero_current_guard(self):
        # a falling cell reads 1.22 uA at code 32, 0.58 uA at 48 and 0.26 uA at 56
        run = self.run_dc(Cell.linear(2.5e-6, step=-40e-9))
        self.assertNotEqual(run.returncode, 0, run.log)
        self.assertIn("at code 56, the zero-current state", run.stdout, run.log)
        self.assertEqual(run.lines("code"), [], run.log)
        self.assertIsNone(run.written)

    def test_bit_order(self):
        # codes 32, 40 and 42 are kept (1.795, 1.955 and 1.995 uA), 48, 44 and 43 are
        # dropped (2.165, 2.035 and 2.015 uA), and 42 is nearer than 43
        cell = Cell(1.005e-6, [20e-9, 40e-9, 80e-9, 160e-9, 370e-9, 790e-9])
        for order in itertools.permutations(range(BITS)):
            if order != tuple(range(BITS)):
                found = reference_search(lambda code: cell.current(code, order))
                self.assertNotEqual(found, 42, f"bits on pins {order} would also give code 42")
        self.assert_code(cell, 42)


if __name__ == "__main__":
    unittest.main()
