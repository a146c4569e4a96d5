import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import stb_probe  # noqa: E402
from stb_probe import StbError  # noqa: E402

CASES = ROOT / "tests/cases/stb"


def devices(text):
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] in "XxMm":
            found[tokens[0]] = stb_probe.positional(tokens)[1:-1]
    return found


class SplitTest(unittest.TestCase):
    def test_schematic_netlist(self):
        text, ports, gate = stb_probe.split_gate((ROOT / "cells/iref.spice").read_text())
        self.assertEqual(gate, "nd")
        self.assertEqual(ports, ["VDD", "VSS", "EN", "IOUT", "nd", "stb_gate"])
        found = devices(text)
        for half in ("XMN2_1", "XMN2_2"):
            self.assertEqual(found[half], ["PG", "stb_gate", "NX", "VSS"])
        self.assertEqual(found["XMCD"], ["VSS", "ND", "VSS", "VSS"])
        self.assertEqual(found["XMSP"], ["SU", "ND", "VDD", "VDD"])
        for half in ("XMN1_1", "XMN1_2"):
            self.assertEqual(found[half], ["ND", "NX", "VSS", "VSS"])
        self.assertIn(".subckt iref VDD VSS EN IOUT nd stb_gate", text)

    def test_extracted_fingers_in_both_orders(self):
        text, ports, gate = stb_probe.split_gate((CASES / "extracted_style.spice").read_text())
        self.assertEqual(gate, "nd")
        found = devices(text)
        self.assertEqual(found["X8"], ["pg", "stb_gate", "nx", "VSS"])
        self.assertEqual(found["X9"], ["nx", "stb_gate", "pg", "VSS"])
        self.assertEqual(found["X5"], ["VDD", "nd", "VDD", "VDD"])
        self.assertEqual(found["X10"], ["su", "nd", "VDD", "VDD"])
        self.assertEqual(found["X7"], ["nd", "nx", "VSS", "VSS"])
        self.assertIn("Cw0 nd pg 1.59e-14", text)
        # the continued line comes out whole, with its parameters
        self.assertIn("X8 pg stb_gate nx VSS sg13_lv_nmos ad=0.46p pd=3.1u as=0.46p ps=3.1u w=1.3775u l=1u", text)

    def test_upper_and_lower_case_nets(self):
        netlist = ".subckt iref VDD VSS EN IOUT\nXa Pg nD Nx VSS SG13_LV_NMOS w=1u l=1u\n.ends iref\n"
        text, _, gate = stb_probe.split_gate(netlist)
        self.assertEqual(gate, "nd")
        self.assertIn("Xa Pg stb_gate Nx VSS SG13_LV_NMOS w=1u l=1u", text)

    def test_pieces_of_nets_from_rc_extraction(self):
        netlist = ".subckt iref VDD VSS EN IOUT\nX1 pg__2 nd__1 nx__3 VSS sg13_lv_nmos w=1u l=1u\n.ends\n"
        text, ports, gate = stb_probe.split_gate(netlist)
        self.assertEqual(gate, "nd__1")
        self.assertEqual(ports[-2:], ["nd__1", "stb_gate"])

    def test_halves_on_two_pieces_of_nd(self):
        halves = {
            "nd first": ("XMN2a PG ND NX VSS", "XMN2b PG ND__2 NX VSS"),
            "nd second": ("XMN2a PG ND__2 NX VSS", "XMN2b PG ND NX VSS"),
        }
        for label, pair in halves.items():
            for lines in (pair, pair[::-1]):
                with self.subTest(label, first=lines[0]):
                    netlist = (
                        ".subckt iref VDD VSS EN IOUT\n"
                        + "".join(f"{line} sg13_lv_nmos w=1.39u l=1u\n" for line in lines)
                        + "Rnd ND ND__2 12.5\nXMCD VDD ND VDD VDD sg13_lv_pmos w=10u l=10u\n.ends iref\n"
                    )
                    text, ports, gate = stb_probe.split_gate(netlist)
                    self.assertEqual(gate, "nd")
                    self.assertEqual(ports, ["VDD", "VSS", "EN", "IOUT", "nd", "stb_gate"])
                    found = devices(text)
                    self.assertEqual(found["XMN2a"], ["PG", "stb_gate", "NX", "VSS"])
                    self.assertEqual(found["XMN2b"], ["PG", "stb_gate", "NX", "VSS"])
                    self.assertEqual(found["XMCD"], ["VDD", "ND", "VDD", "VDD"])
                    self.assertIn("Rnd ND ND__2 12.5", text)

    def test_nd_drives_when_no_gate_sits_on_it(self):
        netlist = (
            ".subckt iref VDD VSS EN IOUT\nX1 pg nd__2 nx VSS sg13_lv_nmos w=1u l=1u\n"
            "X2 pg nd__1 nx VSS sg13_lv_nmos w=1u l=1u\nR1 nd__1 nd 3\nR2 nd nd__2 3\n.ends\n"
        )
        text, ports, gate = stb_probe.split_gate(netlist)
        self.assertEqual(gate, "nd")
        self.assertEqual(ports[-2:], ["nd", "stb_gate"])
        self.assertEqual(text.count("stb_gate"), 3)

    def test_lowest_numbered_piece_drives_without_nd(self):
        for first, second in (("nd__10", "nd__9"), ("nd__9", "nd__10")):
            with self.subTest(first=first):
                netlist = (
                    f".subckt iref VDD VSS EN IOUT\nX1 pg {first} nx VSS sg13_lv_nmos w=1u l=1u\n"
                    f"X2 pg {second} nx VSS sg13_lv_nmos w=1u l=1u\nR1 {first} {second} 3\n.ends\n"
                )
                text, ports, gate = stb_probe.split_gate(netlist)
                self.assertEqual(gate, "nd__9")
                self.assertEqual(ports[-2:], ["nd__9", "stb_gate"])
                self.assertEqual(devices(text)["X1"], ["pg", "stb_gate", "nx", "VSS"])
                self.assertEqual(devices(text)["X2"], ["pg", "stb_gate", "nx", "VSS"])

    def test_spaces_around_equals(self):
        netlist = ".subckt iref VDD VSS EN IOUT\nX1 pg nd nx VSS sg13_lv_nmos w = 1u l = 1u\n.ends\n"
        text, _, _ = stb_probe.split_gate(netlist)
        self.assertIn("X1 pg stb_gate nx VSS sg13_lv_nmos w=1u l=1u", text)

    def test_only_the_iref_cell_is_touched(self):
        netlist = (
            ".subckt other a b\nX1 pg nd nx VSS sg13_lv_nmos w=1u l=1u\n.ends other\n"
            ".subckt iref VDD VSS EN IOUT\nX1 pg nd nx VSS sg13_lv_nmos w=1u l=1u\n.ends iref\n"
        )
        text, _, _ = stb_probe.split_gate(netlist)
        self.assertEqual(text.count("stb_gate"), 2)
        self.assertIn(".subckt other a b\nX1 pg nd nx VSS", text)

    def test_ports_map_to_the_bench(self):
        nets = stb_probe.instance_nets(["VDD", "VSS", "EN", "IOUT", "nd", "stb_gate"], "nd")
        self.assertEqual(nets, ["vdd", "0", "en", "iout", "stb_drive", "stb_gate"])
        nets = stb_probe.instance_nets(["IOUT", "EN", "VSS", "VDD", "nd", "stb_gate"], "nd")
        self.assertEqual(nets, ["iout", "en", "0", "vdd", "stb_drive", "stb_gate"])


class RefusedSplitTest(unittest.TestCase):
    def refused(self, netlist, message):
        with self.assertRaisesRegex(StbError, message):
            stb_probe.split_gate(netlist)

    def test_no_mn2(self):
        self.refused(".subckt iref VDD VSS EN IOUT\nX1 pg nd VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n", "no sg13_lv_nmos")

    def test_a_pmos_between_pg_and_nx_is_not_mn2(self):
        self.refused(".subckt iref VDD VSS EN IOUT\nX1 pg nd nx VDD sg13_lv_pmos w=1u l=1u\n.ends\n", "no sg13_lv_nmos")

    def test_gates_on_two_nets(self):
        self.refused(
            ".subckt iref VDD VSS EN IOUT\nX1 pg nd nx VSS sg13_lv_nmos w=1u l=1u\n"
            "X2 pg su nx VSS sg13_lv_nmos w=1u l=1u\n.ends\n",
            "more than one net: nd, su",
        )

    def test_gate_off_nd(self):
        self.refused(".subckt iref VDD VSS EN IOUT\nX1 pg ndx nx VSS sg13_lv_nmos w=1u l=1u\n.ends\n", "sits on ndx")

    def test_half_off_nd(self):
        for net in ("PG", "NX__1"):
            pair = ("XMN2a PG ND NX VSS", f"XMN2b PG {net} NX VSS")
            for lines in (pair, pair[::-1]):
                with self.subTest(net=net, first=lines[0]):
                    self.refused(
                        ".subckt iref VDD VSS EN IOUT\n"
                        + "".join(f"{line} sg13_lv_nmos w=1.39u l=1u\n" for line in lines)
                        + ".ends iref\n",
                        f"more than one net: nd, {net.lower()} \\({net.lower()} not on ND\\)",
                    )

    def test_halves_off_nd_on_pieces(self):
        self.refused(
            ".subckt iref VDD VSS EN IOUT\nX1 pg nd__1 nx VSS sg13_lv_nmos w=1u l=1u\n"
            "X2 pg nd__2 nx VSS sg13_lv_nmos w=1u l=1u\nX3 nx su pg VSS sg13_lv_nmos w=1u l=1u\n.ends\n",
            "nd__1, nd__2, su \\(su not on ND\\)",
        )

    def test_gate_net_name_taken(self):
        self.refused(
            ".subckt iref VDD VSS EN IOUT\nX1 pg nd nx VSS sg13_lv_nmos w=1u l=1u\nR1 stb_gate VSS 1k\n.ends\n",
            "stb_gate already exists",
        )

    def test_nd_already_a_port(self):
        self.refused(".subckt iref VDD VSS EN ND\nX1 pg nd nx VSS sg13_lv_nmos w=1u l=1u\n.ends\n", "already a port")

    def test_no_cell(self):
        self.refused(".subckt other a b\nX1 pg nd nx VSS sg13_lv_nmos w=1u l=1u\n.ends\n", "no .subckt iref")

    def test_two_cells(self):
        cell = ".subckt iref VDD VSS EN IOUT\nX1 pg nd nx VSS sg13_lv_nmos w=1u l=1u\n.ends\n"
        self.refused(cell + cell, "appears 2 times")

    def test_no_ends(self):
        self.refused(".subckt iref VDD VSS EN IOUT\nX1 pg nd nx VSS sg13_lv_nmos w=1u l=1u\n", "no .ends")

    def test_three_terminal_device(self):
        self.refused(".subckt iref VDD VSS EN IOUT\nX1 pg nd nx sg13_lv_nmos w=1u l=1u\n.ends\n", "3 terminals")

    def test_leading_continuation(self):
        self.refused("+ w=1u\n.subckt iref VDD VSS EN IOUT\n.ends\n", "continuation")

    def test_binary_garbage(self):
        self.refused("\x00\x17\xfe\xff garbage \x01\n", "no .subckt iref")

    def test_unknown_port(self):
        with self.assertRaisesRegex(StbError, "port VBIAS"):
            stb_probe.instance_nets(["VDD", "VSS", "EN", "IOUT", "VBIAS", "nd", "stb_gate"], "nd")

    def test_missing_port(self):
        with self.assertRaisesRegex(StbError, "lacks the ports en"):
            stb_probe.instance_nets(["VDD", "VSS", "IOUT", "nd", "stb_gate"], "nd")


if __name__ == "__main__":
    unittest.main()
