import cmath
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/lna/crosscheck"
SCRIPT = ROOT / "scripts/lna_crosscheck.py"
NETLIST = ROOT / "build/netlist/lna.spice"
sys.path.insert(0, str(ROOT / "scripts"))

import lna_crosscheck  # noqa: E402
from lna_crosscheck import Stage, Unjudged  # noqa: E402

OMEGA = 2 * math.pi * 868e6

# values printed in canned/op.txt
XMN_1 = {"gm": 8.4116659594e-04, "gds": 4.7211830258e-05, "cgg": 1.4717605954e-15,
         "cgsol": 2.1313151174e-15, "cgdol": 2.0243944556e-15, "cjd": 7.3970305199e-16}
XMN_2 = {"gm": 8.2e-04, "gds": 4.5e-05, "cgg": 1.4e-15,
         "cgsol": 2.1e-15, "cgdol": 2.0e-15, "cjd": 7.0e-16}
XMP_1 = {"gm": 1.1531750748e-03, "gds": 5.5097842330e-05, "cgg": 9.4925904990e-15,
         "cgsol": 1.3925499704e-14, "cgdol": 1.2592285340e-14, "cjd": 5.7178811998e-15}


def stage(**values):
    plain = dict(gm_n=0.0, gm_p=0.0, gds_n=0.0, gds_p=0.0, cfn=0.0, cfp=0.0, cgp=0.0, cout=0.0,
                 rf=1e3, rb=1e15, cc=1.0)
    plain.update(values)
    return Stage(**plain)


def swapped_fingers(text):
    lines = text.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("XMN_1 "))
    second = next(index for index, line in enumerate(lines) if line.startswith("XMN_2 "))
    lines[first], lines[second] = lines[second], lines[first]
    return "\n".join(lines) + "\n"


def reordered_prints(text):
    lines = text.splitlines()
    prints = [line for line in lines if line.startswith("@n.")]
    others = [line for line in lines if not line.startswith("@n.")]
    return "\n".join(others[:-1] + prints[::-1] + others[-1:]) + "\n"


class Printed(unittest.TestCase):
    def figure(self, case, name):
        return lna_crosscheck.value(lna_crosscheck.printed((CASES / case).read_text()), name)

    def test_reads_the_bench_figures(self):
        self.assertEqual(self.figure("canned/ac.txt", "gain_db"), 1.24641)
        self.assertEqual(self.figure("canned/noise.txt", "nf_db"), 8.60026)
        self.assertEqual(self.figure("canned/oneport.txt", "s11_db"), -11.7142)

    def test_missing_figure(self):
        with self.assertRaisesRegex(Unjudged, "printed no gain_db"):
            self.figure("ac_missing.txt", "gain_db")

    def test_garbled_number(self):
        with self.assertRaisesRegex(Unjudged, "1.24.641 is not a number"):
            self.figure("ac_garbled.txt", "gain_db")

    def test_nan(self):
        with self.assertRaisesRegex(Unjudged, "nf_db is nan"):
            self.figure("noise_nan.txt", "nf_db")

    def test_infinite_and_empty(self):
        for text in ("gain_db = inf\n", "gain_db = -nan\n", "gain_db = \n"):
            with self.subTest(text=text), self.assertRaises(Unjudged):
                lna_crosscheck.value(lna_crosscheck.printed(text), "gain_db")

    def test_two_different_values(self):
        found = lna_crosscheck.printed("gain_db = 1.5\ngain_db = 2.5\n")
        with self.assertRaisesRegex(Unjudged, "1.5 and 2.5"):
            lna_crosscheck.value(found, "gain_db")

    def test_spice_numbers(self):
        for word, number in (("59.37u", 59.37e-6), ("1Meg", 1e6), ("2.5f", 2.5e-15), ("0.1", 0.1), ("3e-3m", 3e-6)):
            with self.subTest(word=word):
                found = lna_crosscheck.spice_number(word, "case")
                self.assertAlmostEqual(found, number, delta=abs(number) * 1e-12)
        for word in ("u1", "", "1.2.3u"):
            with self.subTest(word=word), self.assertRaises(Unjudged):
                lna_crosscheck.spice_number(word, "case")


class Netlist(unittest.TestCase):
    def setUp(self):
        self.text = (CASES / "two_fingers.spice").read_text()

    def test_finds_the_instances_of_lna_only(self):
        circuit = lna_crosscheck.parse_circuit(self.text)
        self.assertEqual(circuit.title, "* two-finger stand-in of the generated lna netlist")
        self.assertEqual(circuit.mn, ["xmn_1", "xmn_2"])
        self.assertEqual(circuit.mp, ["xmp_1"])
        self.assertEqual(circuit.rf.parameters, {"w": "1u", "l": "3.12u", "b": "0"})
        self.assertEqual([resistor.name for resistor in circuit.rb], ["xrb1", "xrb2"])
        self.assertAlmostEqual(lna_crosscheck.cmim_farad(circuit.cc), 900e-15, delta=1e-27)

    def test_refusals(self):
        for old, new, words in (
            ("XRF RFOUT", "XRX RFOUT", "no XRF"),
            ("XCC PGATE", "XCX PGATE", "no XCC"),
            ("XMN_1 RFOUT RFIN", "XMN_1 RFOUT PGATE", "xmn_1 sits on"),
            ("VDD VDD sg13_lv_pmos w=18.1u", "VDD VDD sg13_hv_pmos w=18.1u", "not a sg13_lv_pmos"),
            ("XMN_2 RFOUT RFIN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2", "XMN_2 RFOUT RFIN VSS VSS sg13_lv_nmos m=2", "m=2"),
            (".subckt lna", ".subckt amp", "no .subckt lna"),
            (".ends lna", "", "no .ends"),
        ):
            with self.subTest(words=words), self.assertRaisesRegex(Unjudged, words):
                lna_crosscheck.parse_circuit(self.text.replace(old, new))

    def test_op_deck_probes_every_finger(self):
        circuit = lna_crosscheck.parse_circuit(self.text)
        deck = lna_crosscheck.op_deck("title", Path("kit"), CASES / "two_fingers.spice", circuit)
        prints = [line for line in deck.splitlines() if line.startswith("print ")]
        self.assertEqual(len(prints), 3 * len(lna_crosscheck.QUANTITIES))
        self.assertIn("print @n.xdut.xmn_2.nsg13_lv_nmos[cgdol]", prints)
        self.assertIn("print @n.xdut.xmp_1.nsg13_lv_pmos[cjd]", prints)
        self.assertIn("set num_threads=1", deck)


class Sums(unittest.TestCase):
    def test_two_fingers_in_both_orders(self):
        netlist = (CASES / "two_fingers.spice").read_text()
        output = (CASES / "canned/op.txt").read_text()
        for label, text, printed in (
            ("netlist order", netlist, output),
            ("fingers swapped", swapped_fingers(netlist), output),
            ("prints reversed", netlist, reordered_prints(output)),
            ("both", swapped_fingers(netlist), reordered_prints(output)),
        ):
            with self.subTest(label):
                circuit = lna_crosscheck.parse_circuit(text)
                sums = lna_crosscheck.totals(lna_crosscheck.printed(printed), circuit.mn, circuit.mp)
                for quantity in lna_crosscheck.QUANTITIES:
                    expected = XMN_1[quantity] + XMN_2[quantity]
                    self.assertAlmostEqual(sums["mn", quantity], expected, delta=expected * 1e-12)
                    expected = XMP_1[quantity]
                    self.assertAlmostEqual(sums["mp", quantity], expected, delta=expected * 1e-12)
        self.assertEqual(lna_crosscheck.parse_circuit(swapped_fingers(netlist)).mn, ["xmn_2", "xmn_1"])

    def test_stage_from_sums(self):
        circuit = lna_crosscheck.parse_circuit((CASES / "two_fingers.spice").read_text())
        found = lna_crosscheck.printed((CASES / "canned/op.txt").read_text())
        sums = lna_crosscheck.totals(found, circuit.mn, circuit.mp)
        result = lna_crosscheck.stage_from(sums, 870.0, 6000.0, 900e-15)
        self.assertAlmostEqual(result.cfn, XMN_1["cgdol"] + XMN_2["cgdol"], delta=1e-27)
        self.assertAlmostEqual(result.cfp, XMP_1["cgdol"], delta=1e-27)
        self.assertAlmostEqual(result.cgp, XMP_1["cgg"] + XMP_1["cgsol"], delta=1e-27)
        self.assertAlmostEqual(result.cout, XMN_1["cjd"] + XMN_2["cjd"] + XMP_1["cjd"], delta=1e-27)

    def test_missing_finger(self):
        circuit = lna_crosscheck.parse_circuit((CASES / "two_fingers.spice").read_text())
        lines = (CASES / "canned/op.txt").read_text().splitlines()
        output = "\n".join(line for line in lines if "xmn_2" not in line)
        with self.assertRaisesRegex(Unjudged, r"xmn_2\.nsg13_lv_nmos\[gm\]"):
            lna_crosscheck.totals(lna_crosscheck.printed(output), circuit.mn, circuit.mp)


class Judge(unittest.TestCase):
    def test_just_inside_and_just_past(self):
        for tolerance in (lna_crosscheck.S11_TOLERANCE_DB, lna_crosscheck.GAIN_TOLERANCE_DB):
            for sign in (1, -1):
                for offset, status in ((-1e-3, "pass"), (1e-3, "FAIL")):
                    bench = -12.0 + sign * (tolerance + offset)
                    with self.subTest(tolerance=tolerance, sign=sign, offset=offset):
                        self.assertEqual(lna_crosscheck.judge(bench, -12.0, tolerance), status)

    def test_tolerances(self):
        self.assertEqual(lna_crosscheck.S11_TOLERANCE_DB, 0.2)
        self.assertEqual(lna_crosscheck.GAIN_TOLERANCE_DB, 1.0)
        self.assertEqual(lna_crosscheck.NF_TOLERANCE_DB, 1.0)

    def test_a_missing_value_never_passes(self):
        for bench, second in ((None, 1.0), (1.0, None), (math.nan, 1.0), (1.0, math.inf)):
            with self.subTest(bench=bench, second=second):
                self.assertEqual(lna_crosscheck.judge(bench, second, 1.0), "cannot judge")

    def test_verdict(self):
        def row(bench, second=0.0):
            return lna_crosscheck.Row("figure", 1.0, bench, second)

        self.assertEqual(lna_crosscheck.verdict([row(0.5), row(-0.5)]), 0)
        self.assertEqual(lna_crosscheck.verdict([row(0.5), row(1.5)]), 1)
        self.assertEqual(lna_crosscheck.verdict([row(0.5), row(None)]), 2)
        self.assertEqual(lna_crosscheck.verdict([row(1.5), row(None)]), 1)
        self.assertEqual(lna_crosscheck.verdict([]), 2)


class HandGain(unittest.TestCase):
    def test_resistive_limit(self):
        # CC and RB huge and no capacitance, so PGATE follows RFIN
        for gm_n, gm_p, gds_n, gds_p, rf in (
            (12e-3, 20e-3, 0.7e-3, 1.0e-3, 870.0),
            (1e-3, 0.5e-3, 0.1e-3, 0.2e-3, 5e3),
        ):
            with self.subTest(gm_n=gm_n, rf=rf):
                result = stage(gm_n=gm_n, gm_p=gm_p, gds_n=gds_n, gds_p=gds_p, rf=rf, cc=1e3, rb=1e18)
                output, gate = lna_crosscheck.hand_gain(result, load=0.0)
                expected = -(gm_n + gm_p - 1 / rf) / (gds_n + gds_p + 1 / rf)
                self.assertLess(abs(output - expected), 1e-9)
                self.assertLess(abs(gate - 1), 1e-9)

    def test_gate_decoupled(self):
        # in mS: 1/RF = gds = 1/RB = w CC = w (Cout + CL) = 1, gm_n = 5, gm_p = 2, no Cfp,
        # so vg = j / (1 + j) and vo = (1 - 5 - 2 vg) / (2 + j) = -2.2 + 0.6j
        result = stage(gm_n=5e-3, gm_p=2e-3, gds_n=0.4e-3, gds_p=0.6e-3, rf=1e3, rb=1e3,
                       cc=1e-3 / OMEGA, cout=1e-3 / OMEGA - 100e-15)
        output, gate = lna_crosscheck.hand_gain(result)
        self.assertLess(abs(gate - (0.5 + 0.5j)), 1e-12)
        self.assertLess(abs(output - (-2.2 + 0.6j)), 1e-9)

    def test_with_feedback_capacitance(self):
        # as above with w Cfp = 1 mS as well:
        #   RFOUT: (2 + 2j) vo + (2 - j) vg = -4
        #   PGATE: -j vo + (1 + 2j) vg = j
        # so vo = -5 / (3 + 2j) = (-15 + 10j) / 13 and vg = (1 + vo)(2 + j) / 5 = (-14 + 18j) / 65
        result = stage(gm_n=5e-3, gm_p=2e-3, gds_n=0.4e-3, gds_p=0.6e-3, rf=1e3, rb=1e3,
                       cc=1e-3 / OMEGA, cfp=1e-3 / OMEGA, cout=1e-3 / OMEGA - 100e-15)
        output, gate = lna_crosscheck.hand_gain(result)
        self.assertLess(abs(output - (-15 + 10j) / 13), 1e-9)
        self.assertLess(abs(gate - (-14 + 18j) / 65), 1e-9)

    def test_input_feedback_capacitance(self):
        # w Cfn = 1 mS turns YF into (1 + j) mS; with a decoupled gate and gm_p = 0,
        # vo = (YF - gm_n) / (YF + gds + j w (Cout + CL)) = (-4 + j) / (2 + 2j) = (-3 + 5j) / 4
        result = stage(gm_n=5e-3, gds_n=1e-3, rf=1e3, cfn=1e-3 / OMEGA, cout=1e-3 / OMEGA - 100e-15)
        output, _ = lna_crosscheck.hand_gain(result)
        self.assertLess(abs(output - (-3 + 5j) / 4), 1e-9)

    def test_noise_figure(self):
        # gm = 20 + 0.5 * 10 = 25 mS, F = 1 + 1 / 1.25 + 50 / 1000 = 1.85
        result = stage(gm_n=20e-3, gm_p=10e-3, rf=1e3)
        self.assertEqual(lna_crosscheck.ASSUMED_CHANNEL_NOISE_FACTOR, 1.0)
        figure = lna_crosscheck.noise_figure_db(result, 0.5)
        self.assertAlmostEqual(figure, 10 * math.log10(1.85), places=12)

    def test_decibels(self):
        self.assertAlmostEqual(lna_crosscheck.decibels(-3 + 4j), 20 * math.log10(5), places=12)
        for voltage in (0j, complex(math.nan, 0), cmath.inf):
            with self.subTest(voltage=voltage), self.assertRaises(Unjudged):
                lna_crosscheck.decibels(voltage)


class Kit(unittest.TestCase):
    def test_unknown_kit(self):
        with tempfile.TemporaryDirectory(prefix="kz-lna-") as folder:
            environment = dict(os.environ, PDK_ROOT=folder)
            with mock.patch.dict(os.environ, environment, clear=True):
                with self.assertRaisesRegex(Unjudged, "no nokit"):
                    lna_crosscheck.kit_folder("nokit")

    def test_unset(self):
        environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
        with mock.patch.dict(os.environ, environment, clear=True):
            with self.assertRaisesRegex(Unjudged, "PDK_ROOT is not set"):
                lna_crosscheck.kit_folder()


class Canned(unittest.TestCase):
    """The whole script against a stand-in ngspice that prints saved output."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="kz-lna-"))
        self.canned = self.folder / "canned"
        shutil.copytree(CASES / "canned", self.canned)
        self.kit = self.folder / "pdk"
        (self.kit / lna_crosscheck.KIT / "libs.tech/ngspice").mkdir(parents=True)
        (self.kit / lna_crosscheck.KIT / "libs.tech/ngspice/.spiceinit").write_text("* stand-in\n")
        self.bin = self.folder / "bin"
        self.bin.mkdir()
        self.out = self.folder / "out"

    def tearDown(self):
        shutil.rmtree(self.folder)

    def stand_in(self, script="ngspice_canned.sh"):
        shutil.copy(CASES / script, self.bin / "ngspice")
        os.chmod(self.bin / "ngspice", 0o755)

    def launch(self, netlist=CASES / "two_fingers.spice", path=None):
        environment = dict(os.environ, PDK_ROOT=str(self.kit), KZ_CANNED=str(self.canned))
        if path is None:
            path = f"{self.bin}{os.pathsep}{environment['PATH']}"
        environment["PATH"] = path
        return subprocess.run(
            [sys.executable, str(SCRIPT), "--netlist", str(netlist), "--out", str(self.out)],
            cwd=ROOT,
            env=environment,
            capture_output=True,
            text=True,
            timeout=120,
        )

    def replace(self, name, old, new):
        path = self.canned / name
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))

    def row(self, done, figure):
        return next(line.split() for line in done.stdout.splitlines() if line.startswith(figure + " "))

    def test_pass(self):
        self.stand_in()
        done = self.launch()
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        expected = ["s11_868_db", "-11.814", "-11.714", "-0.100", "0.2", "pass"]
        self.assertEqual(self.row(done, "s11_868_db"), expected)
        self.assertEqual(self.row(done, "gain_db")[-1], "pass")
        self.assertEqual(self.row(done, "nf_db")[-1], "pass")
        self.assertIn("verdict: pass", done.stdout)

        report = (self.out / "crosscheck.md").read_text().splitlines()
        self.assertTrue(report[0].startswith("Written by `scripts/lna_crosscheck.py`"))
        self.assertIn("two-finger stand-in of the generated lna netlist", report[0])
        self.assertIn("| gain_db |", "\n".join(report))

    def test_run_decks(self):
        self.stand_in()
        self.launch()
        models = self.kit / lna_crosscheck.KIT / "libs.tech/ngspice/models"
        for name in ("sp", "oneport", "op", "ac", "noise"):
            with self.subTest(name=name):
                deck = (self.out / name / "run.sp").read_text().splitlines()
                self.assertIn(f".lib {models}/cornerMOSlv.lib mos_tt", deck[1:7])
                self.assertIn(f".lib {models}/cornerCAP.lib cap_typ", deck[1:7])
                self.assertIn(".temp 27", deck[1:7])
                self.assertIn(".param vdd=1.2", deck[1:7])
                self.assertIn(f".include {(CASES / 'two_fingers.spice').resolve()}", deck[1:7])
                self.assertIn("set num_threads=1", deck)
                self.assertTrue((self.out / name / ".spiceinit").is_file())
        oneport = (self.out / "oneport/run.sp").read_text()
        self.assertIn("cload rfout 0 100f", oneport)
        self.assertNotIn("cblock2", oneport)
        self.assertIn("let s11_db = db(s_1_1)", oneport)
        resistors = (self.out / "resistors/run.sp").read_text()
        self.assertIn("xrb2 top_xrb2 0 0 rppd w=0.5u l=3.9425u b=0", resistors)
        self.assertIn("set num_threads=1", resistors)

    def test_outside_tolerance(self):
        self.stand_in()
        self.replace("ac.txt", "gain_db = 1.24641", "gain_db = 3.24641")
        done = self.launch()
        self.assertEqual(done.returncode, 1, done.stdout + done.stderr)
        self.assertEqual(self.row(done, "gain_db")[-1], "FAIL")
        self.assertIn("verdict: FAIL", done.stdout)

    def test_s11_outside_tolerance(self):
        self.stand_in()
        self.replace("oneport.txt", "s11_db = -11.7142", "s11_db = -11.5142")
        done = self.launch()
        self.assertEqual(done.returncode, 1, done.stdout + done.stderr)
        self.assertEqual(self.row(done, "s11_868_db")[-1], "FAIL")

    def test_figure_not_printed_garbled_or_nan(self):
        for name, case, figure in (
            ("ac.txt", "ac_missing.txt", "gain_db"),
            ("ac.txt", "ac_garbled.txt", "gain_db"),
            ("noise.txt", "noise_nan.txt", "nf_db"),
        ):
            with self.subTest(case=case):
                self.stand_in()
                shutil.copytree(CASES / "canned", self.canned, dirs_exist_ok=True)
                shutil.copy(CASES / case, self.canned / name)
                done = self.launch()
                self.assertEqual(done.returncode, 2, done.stdout + done.stderr)
                self.assertEqual(self.row(done, figure)[-2:], ["cannot", "judge"])
                self.assertIn("verdict: cannot judge", done.stdout)

    def test_op_value_garbled(self):
        self.stand_in()
        self.replace("op.txt", "pmos[gm] = 1.1531750748e-03", "pmos[gm] = 1.15317.50748e-03")
        done = self.launch()
        self.assertEqual(done.returncode, 2, done.stdout + done.stderr)
        self.assertEqual(self.row(done, "s11_868_db")[-1], "pass")
        self.assertEqual(self.row(done, "gain_db")[-2:], ["cannot", "judge"])
        self.assertEqual(self.row(done, "nf_db")[-2:], ["cannot", "judge"])

    def test_failure_outranks_a_missing_comparison(self):
        self.stand_in()
        self.replace("ac.txt", "gain_db = 1.24641", "gain_db = 3.24641")
        (self.canned / "lna.s2p").unlink()
        done = self.launch()
        self.assertEqual(done.returncode, 1, done.stdout + done.stderr)
        self.assertEqual(self.row(done, "s11_868_db")[-2:], ["cannot", "judge"])
        self.assertIn("lna.s2p does not exist", done.stdout)

    def test_ngspice_failing(self):
        self.stand_in("../../ngspice/error.sh")
        done = self.launch()
        self.assertEqual(done.returncode, 2, done.stdout + done.stderr)
        self.assertIn("ngspice failed", done.stdout)
        for figure in ("s11_868_db", "gain_db", "nf_db"):
            self.assertEqual(self.row(done, figure)[-2:], ["cannot", "judge"])

    def test_ngspice_missing(self):
        done = self.launch(path=str(self.bin))
        self.assertEqual(done.returncode, 2, done.stdout + done.stderr)
        self.assertIn("ngspice is not on PATH", done.stdout)

    def test_missing_netlist(self):
        self.stand_in()
        done = self.launch(netlist=CASES / "absent.spice")
        self.assertEqual(done.returncode, 2)
        self.assertIn("no netlist", done.stderr)

    def test_missing_kit(self):
        self.stand_in()
        shutil.rmtree(self.kit)
        done = self.launch()
        self.assertEqual(done.returncode, 2)
        self.assertIn("PDK_ROOT holds no ihp-sg13g2", done.stderr)


class EndToEnd(unittest.TestCase):
    def test_generated_netlist(self):
        # a missing netlist fails here, because a check that cannot run does not pass
        self.assertTrue(NETLIST.is_file(), f"{NETLIST.relative_to(ROOT)} does not exist")
        with tempfile.TemporaryDirectory(prefix="kz-lna-") as folder:
            done = subprocess.run(
                [sys.executable, str(SCRIPT), "--netlist", str(NETLIST), "--out", folder],
                cwd=ROOT,
                env=dict(os.environ, OMP_NUM_THREADS="1", PDK=lna_crosscheck.KIT),
                capture_output=True,
                text=True,
                timeout=1200,
            )
            self.assertIn(done.returncode, (0, 1), done.stdout + done.stderr)
            for figure in ("s11_868_db", "gain_db", "nf_db"):
                self.assertRegex(done.stdout, rf"(?m)^{figure} .* (pass|FAIL)$")
            self.assertIn(f"verdict: {'pass' if done.returncode == 0 else 'FAIL'}", done.stdout)
            report = (Path(folder) / "crosscheck.md").read_text().splitlines()
            self.assertTrue(report[0].startswith("Written by `scripts/lna_crosscheck.py`"))
            self.assertIn(NETLIST.read_text().splitlines()[0], report[0])


if __name__ == "__main__":
    unittest.main()
