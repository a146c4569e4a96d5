import cmath
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts/stb_probe.py"
CASES = ROOT / "tests/cases/stb"
LINEAR_MODELS = CASES / "linear_models.spice"


class Run:
    def __init__(self, result, folder):
        self.code = result.returncode
        self.stdout = result.stdout
        self.stderr = result.stderr
        self.figures = {}
        for line in result.stdout.splitlines():
            name, _, value = line.partition(" = ")
            self.figures[name] = float(value)
        self.files = {path.name: path.read_text(errors="replace") for path in Path(folder).iterdir()}


def run_probe(netlist, header=LINEAR_MODELS, changes=None, removed=(), path=None, cell=None):
    with tempfile.TemporaryDirectory() as folder:
        environment = dict(os.environ)
        environment.pop("SPICE_USERINIT_DIR", None)
        environment.pop("SIGNOFF_CODE", None)
        environment.update(
            SIGNOFF_NETLIST=str(netlist),
            SIGNOFF_HEADER=str(header),
            SIGNOFF_DIR=folder,
            SIGNOFF_VDD="1.2",
            SIGNOFF_CBIAS="1p",
        )
        environment.update(changes or {})
        for name in removed:
            environment.pop(name, None)
        if path is not None:
            environment["PATH"] = path
        command = [sys.executable, str(SCRIPT)] + ([cell] if cell else [])
        result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
        return Run(result, folder)


def three_pole_margins(c1):
    """Phase and gain margin of the loop in loop_above.spice with C1 on PG."""
    time_constants = (10e3 * c1, 1e6 * 100e-12, 1e3 * 1e-12)
    dc_gain = 1e-3 * 100e-6 * 10e3 * 1e6

    def gain(frequency):
        value = complex(dc_gain)
        for tau in time_constants:
            value /= 1 + 2j * math.pi * frequency * tau
        return value

    def bisect(predicate):
        low, high = 1.0, 1e10
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if predicate(middle) else (low, middle)
        return low

    unity = bisect(lambda frequency: abs(gain(frequency)) > 1)
    flip = bisect(lambda frequency: sum(math.atan(2 * math.pi * frequency * tau) for tau in time_constants) < math.pi)
    return 180 + math.degrees(cmath.phase(gain(unity))), -20 * math.log10(abs(gain(flip)))


class LoopTest(unittest.TestCase):
    def test_just_above_60_degrees(self):
        run = run_probe(CASES / "loop_above.spice")
        self.assertEqual(run.code, 0, run.stderr)
        phase_margin, gain_margin = three_pole_margins(6.3e-12)
        self.assertAlmostEqual(phase_margin, 60.68, delta=0.01)
        self.assertAlmostEqual(run.figures["pm_deg"], phase_margin, delta=0.1)
        self.assertGreater(run.figures["pm_deg"], 60)
        self.assertAlmostEqual(run.figures["gm_db"], gain_margin, delta=0.1)
        self.assertAlmostEqual(run.figures["loop_gain_db"], 60, delta=0.01)

    def test_just_below_60_degrees(self):
        run = run_probe(CASES / "loop_below.spice")
        self.assertEqual(run.code, 0, run.stderr)
        phase_margin, gain_margin = three_pole_margins(6.7e-12)
        self.assertAlmostEqual(phase_margin, 59.47, delta=0.01)
        self.assertAlmostEqual(run.figures["pm_deg"], phase_margin, delta=0.1)
        self.assertLess(run.figures["pm_deg"], 60)
        self.assertAlmostEqual(run.figures["gm_db"], gain_margin, delta=0.1)

    def test_fingers_give_the_same_loop(self):
        single = run_probe(CASES / "loop_above.spice")
        fingers = run_probe(CASES / "loop_fingers.spice")
        self.assertEqual(fingers.code, 0, fingers.stderr)
        self.assertEqual(single.figures, fingers.figures)
        self.assertEqual(fingers.files["stb_cells.spice"].count("stb_gate"), 3)

    def test_pieces_of_nd_give_the_same_loop(self):
        single = run_probe(CASES / "loop_above.spice")
        pieces = run_probe(CASES / "two_gate_nets.spice")
        self.assertEqual(pieces.code, 0, pieces.stderr)
        for name, value in single.figures.items():
            self.assertAlmostEqual(pieces.figures[name], value, delta=1e-6 * (1 + abs(value)), msg=name)
        cells = pieces.files["stb_cells.spice"]
        self.assertIn("XMN2a PG stb_gate NX VSS sg13_lv_nmos", cells)
        self.assertIn("XMN2b PG stb_gate NX VSS sg13_lv_nmos", cells)
        self.assertIn(".subckt iref VDD VSS EN IOUT nd stb_gate", cells)

    def test_other_gates_stay_on_nd(self):
        run = run_probe(CASES / "loop_above.spice")
        cells = run.files["stb_cells.spice"]
        self.assertIn("XMN2 PG stb_gate NX VSS sg13_lv_nmos", cells)
        self.assertIn("XMCD VDD ND VDD VDD sg13_lv_pmos", cells)
        self.assertIn("XMSP SU ND VDD VDD sg13_lv_pmos", cells)

    def test_standard_load_and_supply(self):
        run = run_probe(CASES / "loop_above.spice", changes={"SIGNOFF_VDD": "1.08", "SIGNOFF_CBIAS": "2p"})
        self.assertEqual(run.code, 0, run.stderr)
        deck = run.files["stb.sp"]
        self.assertIn("vdd vdd 0 1.08\n", deck)
        self.assertIn("cbias iout 0 2p\n", deck)
        self.assertIn("xload load load 0 0 sg13_lv_nmos w=2u l=1u ng=1\n", deck)
        self.assertIn("set num_threads=1\n", deck)

    def test_cbias_defaults_to_the_row_value(self):
        run = run_probe(CASES / "loop_above.spice", removed=["SIGNOFF_CBIAS"])
        self.assertEqual(run.code, 0, run.stderr)
        self.assertIn("cbias iout 0 1p\n", run.files["stb.sp"])


class RefusedTest(unittest.TestCase):
    def refused(self, run, message):
        self.assertNotEqual(run.code, 0, run.stdout)
        self.assertEqual(run.figures, {}, run.stdout)
        self.assertIn(message, run.stderr)
        self.assertEqual(len(run.stderr.strip().splitlines()), 1, run.stderr)

    def test_no_mn2(self):
        self.refused(run_probe(CASES / "no_mn2.spice"), "no sg13_lv_nmos between PG and NX")

    def test_gate_off_nd(self):
        self.refused(run_probe(CASES / "gate_off_nd.spice"), "sits on su, not on ND")

    def test_truncated_netlist(self):
        self.refused(run_probe(CASES / "truncated.spice"), "no .ends")

    def test_ngspice_error(self):
        self.refused(run_probe(CASES / "unknown_model.spice"), "ngspice failed")

    def test_zero_current_operating_point(self):
        self.refused(run_probe(CASES / "zero_op.spice"), "zero-current state")

    def test_operating_point_apart_from_the_transient(self):
        self.refused(run_probe(CASES / "op_drift.spice"), "disagree")

    def test_positive_at_low_frequency(self):
        self.refused(run_probe(CASES / "positive.spice"), "not negative")

    def test_no_unity_crossing(self):
        self.refused(run_probe(CASES / "low_gain.spice"), "never crosses 0 dB")

    def test_phase_never_reaches_minus_180(self):
        self.refused(run_probe(CASES / "two_pole.spice"), "gain margin undecided")

    def test_failing_ngspice(self):
        self.refused(self.with_ngspice("error.sh"), "ngspice failed (Error: unknown subckt")

    def test_garbled_ngspice_output(self):
        self.refused(self.with_ngspice("garbled.sh"), "not numeric")

    def test_no_ngspice(self):
        with tempfile.TemporaryDirectory() as empty:
            self.refused(run_probe(CASES / "loop_above.spice", path=empty), "ngspice is not on PATH")

    def with_ngspice(self, stand_in):
        with tempfile.TemporaryDirectory() as bin_folder:
            shutil.copy(ROOT / "tests/cases/ngspice" / stand_in, Path(bin_folder) / "ngspice")
            os.chmod(Path(bin_folder) / "ngspice", 0o755)
            return run_probe(CASES / "loop_above.spice", path=f"{bin_folder}:{os.environ['PATH']}")

    def test_missing_netlist(self):
        self.refused(run_probe(CASES / "no_such_netlist.spice"), "no netlist")

    def test_missing_header(self):
        self.refused(run_probe(CASES / "loop_above.spice", header=CASES / "no_such_header.spice"), "no header")

    def test_missing_run_folder(self):
        run = run_probe(CASES / "loop_above.spice", changes={"SIGNOFF_DIR": str(CASES / "no_such_folder")})
        self.refused(run, "no run folder")

    def test_unset_supply(self):
        self.refused(run_probe(CASES / "loop_above.spice", removed=["SIGNOFF_VDD"]), "SIGNOFF_VDD is not set")

    def test_garbled_cbias(self):
        run = run_probe(CASES / "loop_above.spice", changes={"SIGNOFF_CBIAS": "1p; .end"})
        self.refused(run, "SIGNOFF_CBIAS is not a number")


class KitTest(unittest.TestCase):
    def test_schematic_at_tt_27(self):
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
        models = kit / "models"
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text(
                f".lib {models}/cornerMOSlv.lib mos_tt\n.lib {models}/cornerRES.lib res_typ\n.temp 27\n"
            )
            changes = {"SPICE_USERINIT_DIR": str(kit), "PDK": "ihp-sg13g2"}
            run = run_probe(ROOT / "cells/iref.spice", header=header, changes=changes)
        self.assertEqual(run.code, 0, run.stderr)
        self.assertGreater(run.figures["pm_deg"], 60)
        self.assertLess(run.figures["pm_deg"], 120)
        self.assertGreater(run.figures["loop_gain_db"], 0)


if __name__ == "__main__":
    unittest.main()
