import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import stb_probe  # noqa: E402
from stb_probe import StbError  # noqa: E402
import test_stb_bench  # noqa: E402
from test_stb_bench import CASES, run_probe  # noqa: E402

TRIM_PINS = [f"TRIM{bit}" for bit in range(6)]


def run_trim(netlist=CASES / "trim_loop.spice", code="0", **options):
    changes = dict(options.pop("changes", {}))
    if code is not None:
        changes["SIGNOFF_CODE"] = code
    return run_probe(netlist, changes=changes, cell=options.pop("cell", "iref_trim"), **options)


def pin_ties(run):
    """Net of every port of the cell in the deck's instance line."""
    header = next(line for line in run.files["stb_cells.spice"].splitlines() if line.startswith(".subckt"))
    instance = next(line for line in run.files["stb.sp"].splitlines() if line.startswith("xdut "))
    ports = header.split()[2:]
    nets = instance.split()[1:]
    if nets[-1] != "iref_trim" or len(nets) != len(ports) + 1:
        raise AssertionError(f"instance line does not match {header}: {instance}")
    return dict(zip(ports, nets))


class TieTest(unittest.TestCase):
    def measured(self, code):
        run = run_trim(code=str(code))
        self.assertEqual(run.code, 0, run.stderr)
        return run

    def test_code_0_ties_every_pin_low(self):
        ties = pin_ties(self.measured(0))
        self.assertEqual([ties[pin] for pin in TRIM_PINS], ["0"] * 6)
        self.assertEqual(ties["VDD"], "vdd")
        self.assertEqual(ties["VSS"], "0")
        self.assertEqual(ties["nd"], "stb_drive")
        self.assertEqual(ties["stb_gate"], "stb_gate")

    def test_code_63_ties_every_pin_high(self):
        ties = pin_ties(self.measured(63))
        self.assertEqual([ties[pin] for pin in TRIM_PINS], ["vdd"] * 6)

    def test_code_37_is_100101(self):
        ties = pin_ties(self.measured(37))
        self.assertEqual([ties[pin] for pin in TRIM_PINS], ["vdd", "0", "vdd", "0", "0", "vdd"])

    def test_figures_and_code_printed(self):
        run = self.measured(63)
        self.assertEqual(run.figures["code"], 63)
        self.assertIn("code = 63\n", run.stdout)
        self.assertTrue(run.files["stb.sp"].startswith("stb: loop gain of iref_trim "))

        # the trim loads stay off the loop, so the figures are those of the plain cell
        plain = run_probe(CASES / "loop_above.spice")
        self.assertEqual(plain.code, 0, plain.stderr)
        self.assertNotIn("code", plain.figures)
        for name, value in plain.figures.items():
            self.assertAlmostEqual(run.figures[name], value, delta=1e-6 * (1 + abs(value)), msg=name)

    def test_only_the_gate_of_mn2_moves(self):
        cells = self.measured(0).files["stb_cells.spice"]
        self.assertIn(".subckt iref_trim VDD VSS EN IOUT " + " ".join(TRIM_PINS) + " nd stb_gate", cells)
        self.assertIn("XMN2 PG stb_gate NX VSS sg13_lv_nmos", cells)
        self.assertIn("XMCD VDD ND VDD VDD sg13_lv_pmos", cells)
        self.assertIn("rtrim5 TRIM5 VSS 1meg", cells)

    def test_port_map(self):
        ports = ["VDD", "VSS", "EN", "IOUT", *TRIM_PINS, "nd", "stb_gate"]
        nets = stb_probe.instance_nets(ports, "nd", "iref_trim", 37)
        self.assertEqual(nets, ["vdd", "0", "en", "iout", "vdd", "0", "vdd", "0", "0", "vdd", "stb_drive", "stb_gate"])


class RefusedTrimTest(unittest.TestCase):
    refused = test_stb_bench.RefusedTest.refused

    def test_no_mn2(self):
        self.refused(run_trim(CASES / "trim_no_mn2.spice"), "no sg13_lv_nmos between PG and NX (MN2) in iref_trim")

    def test_missing_code(self):
        self.refused(run_trim(code=None, removed=["SIGNOFF_CODE"]), "SIGNOFF_CODE is not set")
        self.refused(run_trim(code=""), "SIGNOFF_CODE is not set")

    def test_garbled_code(self):
        for code in ("3x", "2.5", "0x3f", "6 3"):
            with self.subTest(code=code):
                self.refused(run_trim(code=code), "SIGNOFF_CODE is not a whole number")

    def test_code_out_of_range(self):
        for code in ("-1", "64", "1000"):
            with self.subTest(code=code):
                self.refused(run_trim(code=code), "is outside 0 to 63")

    def test_code_for_a_cell_without_trim(self):
        self.refused(run_trim(CASES / "loop_above.spice", cell=None), "iref has no trim code")
        self.refused(run_trim(CASES / "loop_above.spice", cell="iref"), "iref has no trim code")

    def test_unknown_cell(self):
        self.refused(run_trim(cell="iref_trim2"), "no bench for cell iref_trim2")
        self.refused(run_trim(cell="IREF_TRIM"), "no bench for cell IREF_TRIM")

    def test_cell_not_in_the_netlist(self):
        self.refused(run_trim(CASES / "loop_above.spice"), "no .subckt iref_trim")
        self.refused(run_trim(code=None, cell="iref"), "no .subckt iref in the netlist")

    def test_missing_trim_port(self):
        ports = ["VDD", "VSS", "EN", "IOUT", *TRIM_PINS[:5], "nd", "stb_gate"]
        with self.assertRaisesRegex(StbError, "iref_trim lacks the ports trim5"):
            stb_probe.instance_nets(ports, "nd", "iref_trim", 0)

    def test_trim_port_on_the_plain_cell(self):
        with self.assertRaisesRegex(StbError, "iref has a port TRIM0"):
            stb_probe.instance_nets(["VDD", "VSS", "EN", "IOUT", "TRIM0", "nd", "stb_gate"], "nd")


if __name__ == "__main__":
    unittest.main()
