import os
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
VIEWS = ROOT / "views"
CELLS = ROOT / "cells"
CASES = ROOT / "tests/cases/xschem"
DC_BENCH = ROOT / "benches/iref/dc.sp"

# nets each testbench gives the pins of its cell
TESTBENCH_NETS = {
    "iref": {"VDD": "VDD", "VSS": "GND", "EN": "VDD", "IOUT": "IOUT"},
    "lna": {"VDD": "VDD", "VSS": "GND", "EN": "VDD", "RFIN": "RFIN", "RFOUT": "RFOUT"},
}


class NetlistFailure(Exception):
    pass


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AssertionError("PDK_ROOT must name the kit's root for the xschem view tests")
    folder = Path(root) / "ihp-sg13g2/libs.tech"

    # check the kit here, so that xschem failing on a missing rcfile is never read as a missing symbol
    for setup in ("xschem/xschemrc", "ngspice/.spiceinit"):
        if not (folder / setup).is_file():
            raise AssertionError(f"PDK_ROOT holds no ihp-sg13g2 kit: {folder / setup} is missing")
    return folder


def environment(folder):
    values = dict(os.environ)
    values.pop("SPICE_USERINIT_DIR", None)
    values.update(HOME=str(folder), PWD=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    return values


def subckt_pins(path, cell):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise AssertionError(f"no .subckt {cell} line in {path}")


def read_symbol(folder, cell):
    path = Path(folder) / f"{cell}.sym"
    if not path.is_file():
        raise AssertionError(f"no xschem symbol {path} for the {cell} testbench")
    return path.read_text()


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
def netlist_testbench(symbols, folder, cell):
    home = Path(folder) / "home"
    home.mkdir()
    values = environment(home)
    values["XSCHEM_USER_LIBRARY_PATH"] = str(symbols)
    command = [
        "xschem", "-n", "-s", "-q", "-x", "-r",
        "--rcfile", str(kit() / "xschem/xschemrc"),
        "-o", str(folder), "-N", f"{cell}_tb.spice",
        str(VIEWS / f"{cell}_tb.sch"),
    ]
    result = subprocess.run(command, cwd=folder, env=values, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    netlist = Path(folder) / f"{cell}_tb.spice"
    if result.returncode != 0 or not netlist.exists():
        raise NetlistFailure(f"xschem could not netlist views/{cell}_tb.sch (exit {result.returncode}):\n{log}")
    return netlist.read_text(), log


def pin_order_problem(netlist, pins, cell):
    nets = TESTBENCH_NETS[cell]
    expected = [nets.get(pin, f"<no net for {pin}>") for pin in pins] + [cell]
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == "xdut":
            found = words[1:]
            if [word.lower() for word in found] == [word.lower() for word in expected]:
                return None
            return (
                f"Xdut carries {' '.join(found)}, but .subckt {cell} {' '.join(pins)} "
                f"needs {' '.join(expected)}"
            )
    return f"no Xdut line in the testbench netlist: the {cell} symbol was not placed"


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


class SymbolChecks:
    cell = None
    swapped = None

    def pins(self):
        return subckt_pins(CELLS / f"{self.cell}.spice", self.cell)

    def test_symbol_follows_subckt_pin_order(self):
        pins = self.pins()

        # EN shares the VDD net in the testbench, so a VDD/EN swap only shows in the symbol itself
        self.assertEqual(
            symbol_pins(read_symbol(VIEWS, self.cell)),
            pins,
            f"views/{self.cell}.sym declares its pins out of .subckt {self.cell} order",
        )

        with tempfile.TemporaryDirectory() as folder:
            netlist, _ = netlist_testbench(VIEWS, folder, self.cell)
        problem = pin_order_problem(netlist, pins, self.cell)
        self.assertIsNone(problem, f"{problem}\n{netlist}")

    def test_swapped_pins_are_reported(self):
        pins = self.pins()
        first, second = self.swapped
        with tempfile.TemporaryDirectory() as folder:
            symbols = Path(folder) / "symbols"
            symbols.mkdir()
            (symbols / f"{self.cell}.sym").write_text(swap_pins(read_symbol(VIEWS, self.cell), first, second))
            netlist, _ = netlist_testbench(symbols, folder, self.cell)
        self.assertIsNotNone(
            pin_order_problem(netlist, pins, self.cell),
            f"a symbol with {first} and {second} swapped passed the pin-order check:\n{netlist}",
        )

    def test_missing_symbol_is_reported(self):
        pins = self.pins()
        with tempfile.TemporaryDirectory() as folder:
            symbols = Path(folder) / "symbols"
            symbols.mkdir()
            try:
                netlist, _ = netlist_testbench(symbols, folder, self.cell)
            except NetlistFailure as failure:
                self.assertIn(f"{self.cell}.sym", str(failure))
                return

        # xschem still writes a netlist, with the instance left out, and the deck then simulates without the cell
        problem = pin_order_problem(netlist, pins, self.cell)
        self.assertIsNotNone(problem, f"a testbench without the {self.cell} symbol passed the pin-order check:\n{netlist}")
        self.assertIn(f"the {self.cell} symbol was not placed", problem)


class IrefViewTest(SymbolChecks, unittest.TestCase):
    cell = "iref"
    swapped = ("EN", "IOUT")

    def test_testbench_current_matches_dc_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist, _ = netlist_testbench(VIEWS, folder, "iref")
            testbench, figures = run_ngspice(netlist, folder)
        self.assertEqual(testbench.returncode, 0, f"ngspice failed on the testbench netlist:\n{testbench.stdout}{testbench.stderr}")
        self.assertIn("iout_ua", figures, f"no iout_ua from the testbench:\n{testbench.stdout}")
        testbench_iout = figures["iout_ua"]

        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(CELLS / "iref.spice", Path(folder) / "cell.spice")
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


class LnaViewTest(SymbolChecks, unittest.TestCase):
    cell = "lna"
    swapped = ("RFIN", "RFOUT")

    # loose bounds, because the sizes are still moving
    def test_testbench_gain_and_supply_current(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist, _ = netlist_testbench(VIEWS, folder, "lna")
            testbench, figures = run_ngspice(netlist, folder)
        self.assertEqual(testbench.returncode, 0, f"ngspice failed on the testbench netlist:\n{testbench.stdout}{testbench.stderr}")

        self.assertIn("isupply_ma", figures, f"no isupply_ma from the testbench:\n{testbench.stdout}")
        supply = figures["isupply_ma"]
        self.assertTrue(0.5 < supply < 2.0, f"testbench draws {supply} mA at tt 27 C 1.2 V, outside 0.5 to 2 mA")

        self.assertIn("gain_db", figures, f"no gain_db from the testbench:\n{testbench.stdout}")
        gain = figures["gain_db"]
        self.assertGreater(gain, 5.0, f"testbench gain is {gain} dB at 868 MHz, tt 27 C 1.2 V")

    def test_missing_subckt_is_reported(self):
        with self.assertRaises(AssertionError) as caught:
            subckt_pins(CASES / "lna_without_subckt.spice", "lna")
        self.assertIn("no .subckt lna line", str(caught.exception))


if __name__ == "__main__":
    unittest.main()
