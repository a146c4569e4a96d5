import os
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
VIEWS = ROOT / "views"
CELL = ROOT / "cells/iref.spice"
DC_BENCH = ROOT / "benches/iref/dc.sp"

# nets the testbench gives each iref pin
TESTBENCH_NETS = {"VDD": "VDD", "VSS": "GND", "EN": "VDD", "IOUT": "IOUT"}


class NetlistFailure(Exception):
    pass


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AssertionError("PDK_ROOT must name the kit's root for the xschem view tests")
    return Path(root) / "ihp-sg13g2/libs.tech"


def environment(folder):
    values = dict(os.environ)
    values.pop("SPICE_USERINIT_DIR", None)
    values.update(HOME=str(folder), PWD=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    return values


def subckt_pins(path):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == "iref":
            return words[2:]
    raise AssertionError(f"no .subckt iref line in {path}")


def symbol_pins(text):
    pins = []
    for line in text.splitlines():
        if line.startswith("B 5 ") and "name=" in line:
            pins.append(line.split("name=", 1)[1].split()[0].rstrip("}"))
    return pins


def swap_pins(text, first, second):
    lines = text.splitlines(keepends=True)
    where = {symbol_pins(line)[0]: i for i, line in enumerate(lines) if symbol_pins(line)}
    a, b = where[first], where[second]
    lines[a], lines[b] = lines[b], lines[a]
    return "".join(lines)


# the kit's xschemrc appends XSCHEM_USER_LIBRARY_PATH to the symbol path, so no private rc is needed
def netlist_testbench(symbols, folder):
    home = Path(folder) / "home"
    home.mkdir()
    values = environment(home)
    values["XSCHEM_USER_LIBRARY_PATH"] = str(symbols)
    command = [
        "xschem", "-n", "-s", "-q", "-x", "-r",
        "--rcfile", str(kit() / "xschem/xschemrc"),
        "-o", str(folder), "-N", "iref_tb.spice",
        str(VIEWS / "iref_tb.sch"),
    ]
    result = subprocess.run(command, cwd=folder, env=values, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    netlist = Path(folder) / "iref_tb.spice"
    if result.returncode != 0 or not netlist.exists():
        raise NetlistFailure(f"xschem could not netlist views/iref_tb.sch (exit {result.returncode}):\n{log}")
    return netlist.read_text(), log


def pin_order_problem(netlist, pins):
    expected = [TESTBENCH_NETS.get(pin, f"<no net for {pin}>") for pin in pins] + ["iref"]
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == "xdut":
            found = words[1:]
            if [word.lower() for word in found] == [word.lower() for word in expected]:
                return None
            return (
                f"Xdut carries {' '.join(found)}, but .subckt iref {' '.join(pins)} "
                f"needs {' '.join(expected)}"
            )
    return "no Xdut line in the testbench netlist: the iref symbol was not placed"


def run_ngspice(deck, folder):
    shutil.copy(kit() / "ngspice/.spiceinit", Path(folder) / ".spiceinit")
    (Path(folder) / "run.sp").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, env=environment(folder), capture_output=True, text=True, timeout=120
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            pass
    return result, figures


def dc_bench_deck():
    title, body = DC_BENCH.read_text().split("\n", 1)
    models = kit() / "ngspice/models"
    header = (
        f".lib {models}/cornerMOSlv.lib mos_tt\n"
        f".lib {models}/cornerRES.lib res_typ\n"
        ".temp 27\n"
        ".param vdd=1.2\n"
        ".include cell.spice\n"
    )
    return f"{title}\n{header}{body}"


class XschemViewTest(unittest.TestCase):
    def test_symbol_follows_subckt_pin_order(self):
        pins = subckt_pins(CELL)

        # EN shares the VDD net in the testbench, so a VDD/EN swap only shows in the symbol itself
        self.assertEqual(
            symbol_pins((VIEWS / "iref.sym").read_text()),
            pins,
            "views/iref.sym declares its pins out of .subckt iref order",
        )

        with tempfile.TemporaryDirectory() as folder:
            netlist, _ = netlist_testbench(VIEWS, folder)
        problem = pin_order_problem(netlist, pins)
        self.assertIsNone(problem, f"{problem}\n{netlist}")

    def test_testbench_current_matches_dc_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist, _ = netlist_testbench(VIEWS, folder)
            testbench, figures = run_ngspice(netlist, folder)
        self.assertEqual(testbench.returncode, 0, f"ngspice failed on the testbench netlist:\n{testbench.stdout}{testbench.stderr}")
        self.assertIn("iout_ua", figures, f"no iout_ua from the testbench:\n{testbench.stdout}")
        testbench_iout = figures["iout_ua"]

        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(CELL, Path(folder) / "cell.spice")
            bench, figures = run_ngspice(dc_bench_deck(), folder)
        self.assertEqual(bench.returncode, 0, f"ngspice failed on benches/iref/dc.sp:\n{bench.stdout}{bench.stderr}")
        self.assertIn("iout_ua", figures, f"no iout_ua from benches/iref/dc.sp:\n{bench.stdout}")
        bench_iout = figures["iout_ua"]

        self.assertGreater(bench_iout, 0, "benches/iref/dc.sp reports no output current")
        self.assertAlmostEqual(
            testbench_iout,
            bench_iout,
            delta=0.01 * bench_iout,
            msg=f"testbench gives {testbench_iout} uA, dc bench {bench_iout} uA at tt 27 C 1.2 V",
        )

    def test_swapped_pins_are_reported(self):
        pins = subckt_pins(CELL)
        with tempfile.TemporaryDirectory() as folder:
            symbols = Path(folder) / "symbols"
            symbols.mkdir()
            (symbols / "iref.sym").write_text(swap_pins((VIEWS / "iref.sym").read_text(), "EN", "IOUT"))
            netlist, _ = netlist_testbench(symbols, folder)
        self.assertIsNotNone(
            pin_order_problem(netlist, pins), f"a symbol with EN and IOUT swapped passed the pin-order check:\n{netlist}"
        )

    def test_missing_symbol_is_reported(self):
        pins = subckt_pins(CELL)
        with tempfile.TemporaryDirectory() as folder:
            symbols = Path(folder) / "symbols"
            symbols.mkdir()
            try:
                netlist, _ = netlist_testbench(symbols, folder)
            except NetlistFailure as failure:
                self.assertIn("iref", str(failure))
                return

        # xschem still writes a netlist, with the instance left out, and the deck then simulates to zero current
        self.assertIsNotNone(
            pin_order_problem(netlist, pins), f"a testbench without the iref symbol passed the pin-order check:\n{netlist}"
        )


if __name__ == "__main__":
    unittest.main()
