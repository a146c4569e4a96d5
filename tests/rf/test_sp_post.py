import contextlib
import io
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/lna"
SCRIPT = ROOT / "benches/lna/sp_post.py"
sys.path.insert(0, str(ROOT / "benches/lna"))

import sp_post  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (-?\d+\.\d+)$")

# S11, S21, S12, S22 written into bilateral.s2p at 0.4, 0.6, 0.868 and 1.0 GHz
BILATERAL = (0.3 + 0.2j, 2.5 - 1.0j, 0.08 + 0.03j, 0.6 - 0.3j)
BILATERAL_GHZ = (0.4, 0.6, 0.868, 1.0)


def by_hand(freq, s11, s21, s12, s22, farad=100e-15):
    load = 1 / (1j * 2 * math.pi * freq * farad)
    reflection = (load - 50) / (load + 50)
    return s11 + s12 * s21 * reflection / (1 - s22 * reflection)


def db(value):
    return 20 * math.log10(abs(value))


def run(argv, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    out, err = io.StringIO(), io.StringIO()
    with mock.patch.dict(os.environ, environment, clear=True):
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = sp_post.main(argv)
    return code, out.getvalue(), err.getvalue()


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


class Refusals(unittest.TestCase):
    def assertRefused(self, argv, words, folder=None):
        code, out, err = run(argv, folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(out, "")
        self.assertEqual(len(err.splitlines()), 1, err)
        self.assertIn(words, err)

    def test_missing_file(self):
        with tempfile.TemporaryDirectory(prefix="kz-sp-") as folder:
            self.assertRefused([], "does not exist", folder=folder)
        self.assertRefused(["--file", str(CASES / "absent.s2p")], "does not exist")

    def test_signoff_dir_unset(self):
        self.assertRefused([], "SIGNOFF_DIR")

    def test_signoff_dir_empty(self):
        self.assertRefused([], "SIGNOFF_DIR", folder="")

    def test_garbled_lines(self):
        for case, words in (
            ("garbled_columns.s2p", "8 columns"),
            ("garbled_word.s2p", "'open' is not a number"),
        ):
            with self.subTest(case=case):
                self.assertRefused(["--file", str(CASES / case)], f"{case}:6:")
                self.assertRefused(["--file", str(CASES / case)], words)

    def test_value_not_finite(self):
        self.assertRefused(["--file", str(CASES / "nan.s2p")], "nan is not finite")

    def test_frequencies_must_rise(self):
        # scikit-rf takes a falling frequency as the start of noise data and drops the rest
        self.assertRefused(["--file", str(CASES / "falling.s2p")], "does not rise")

    def test_not_a_50_ohm_two_port(self):
        for case, words in (
            ("r75.s2p", "R 75"),
            ("y_parameters.s2p", "S-parameters"),
            ("one_port.s1p", "3 columns"),
        ):
            with self.subTest(case=case):
                self.assertRefused(["--file", str(CASES / case)], words)

    def test_no_point_in_band(self):
        self.assertRefused(["--file", str(CASES / "above_band.s2p")], "no point from 0.4 to 1 GHz")

    def test_no_point_at_868(self):
        # its nearest point is 868.002 MHz
        self.assertRefused(["--file", str(CASES / "off_868.s2p")], "of 868 MHz")


class Band(unittest.TestCase):
    def test_worst_at_either_edge(self):
        for case, ghz in (("worst_at_400.s2p", 0.4), ("worst_at_1000.s2p", 1.0)):
            with self.subTest(case=case):
                code, out, err = run(["--file", str(CASES / case)])
                self.assertEqual(code, 0, err)
                found = figures(out)
                self.assertAlmostEqual(found["s11_max_db"], db(0.5), places=5)
                self.assertAlmostEqual(found["s11_worst_ghz"], ghz, places=6)

    def test_edges_inclusive_and_outside_ignored(self):
        freq = [0.39e9, 0.4e9, 0.7e9, 1.0e9, 1.01e9]
        for values, value, where in (
            ([0.0, -5.0, -20.0, -30.0, 0.0], -5.0, 0.4e9),
            ([0.0, -30.0, -20.0, -5.0, 0.0], -5.0, 1.0e9),
            ([0.0, -30.0, -2.0, -5.0, 0.0], -2.0, 0.7e9),
        ):
            with self.subTest(values=values):
                self.assertEqual(sp_post.worst_in_band(freq, values, 0.4e9, 1.0e9), (value, where))

    def test_empty_band(self):
        with self.assertRaises(sp_post.Refused):
            sp_post.worst_in_band([0.39e9, 1.01e9], [0.0, 0.0], 0.4e9, 1.0e9)

    def test_point_within_one_kilohertz(self):
        self.assertEqual(sp_post.at([0.8e9, 868.0009e6, 0.9e9], [1, 2, 3], 868e6), 2)
        self.assertEqual(sp_post.at([0.8e9, 867.9991e6, 0.9e9], [1, 2, 3], 868e6), 2)
        for near in (868.0011e6, 867.9989e6):
            with self.subTest(near=near), self.assertRaises(sp_post.Refused):
                sp_post.at([0.8e9, near, 0.9e9], [1, 2, 3], 868e6)


class Known(unittest.TestCase):
    def test_load_is_100_ff(self):
        self.assertEqual(sp_post.LOAD_F, 100e-15)

    def test_unilateral_reflection_is_s11(self):
        network = sp_post.read(CASES / "worst_at_400.s2p")
        numpy.testing.assert_allclose(sp_post.terminated(network), network.s[:, 0, 0], rtol=0, atol=1e-12)

    def test_bilateral_by_hand(self):
        network = sp_post.read(CASES / "bilateral.s2p")
        numpy.testing.assert_allclose(network.f, [ghz * 1e9 for ghz in BILATERAL_GHZ])
        reflection = sp_post.terminated(network)
        expected = [by_hand(ghz * 1e9, *BILATERAL) for ghz in BILATERAL_GHZ]
        for ghz, got, want in zip(BILATERAL_GHZ, reflection, expected):
            with self.subTest(ghz=ghz):
                self.assertLess(abs(db(got) - db(want)), 1e-6)
                self.assertLess(abs(got - want), 1e-9)

        code, out, err = run(["--file", str(CASES / "bilateral.s2p")])
        self.assertEqual(code, 0, err)
        found = figures(out)
        worst = max(range(len(expected)), key=lambda index: db(expected[index]))
        self.assertLess(abs(found["s11_max_db"] - db(expected[worst])), 1e-6)
        self.assertAlmostEqual(found["s11_worst_ghz"], BILATERAL_GHZ[worst], places=6)
        self.assertLess(abs(found["s11_868_db"] - db(expected[2])), 1e-6)
        self.assertLess(abs(found["s21_db"] - db(BILATERAL[1])), 1e-6)

    def test_bilateral_case_tells_mistakes_apart(self):
        # the case is only useful if a swapped port or a sign error in the load moves the answer
        s11, s21, s12, s22 = BILATERAL
        freq = 868e6
        right = db(by_hand(freq, s11, s21, s12, s22))
        swapped = db(by_hand(freq, s22, s12, s21, s11))
        load = 1 / (1j * 2 * math.pi * freq * 100e-15)
        flipped = -(load - 50) / (load + 50)
        negated = db(s11 + s12 * s21 * flipped / (1 - s22 * flipped))
        for wrong in (swapped, negated):
            self.assertGreater(abs(wrong - right), 0.5)


class Gain(unittest.TestCase):
    def test_s21_at_868(self):
        # |S21| is 10, 12, 5 and 2 at 0.4, 0.6, 0.868 and 1.0 GHz
        code, out, err = run(["--file", str(CASES / "gain_slope.s2p")])
        self.assertEqual(code, 0, err)
        found = figures(out)
        self.assertLess(abs(found["s21_db"] - db(5)), 1e-6)
        for other in (db(10), db(12), db(2)):
            self.assertGreater(abs(found["s21_db"] - other), 1)


class Signoff(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="kz-sp-"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def launch(self, folder):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        if folder is not None:
            environment["SIGNOFF_DIR"] = str(folder)
        return subprocess.run(
            [sys.executable, str(SCRIPT.relative_to(ROOT))],
            cwd=ROOT,
            env=environment,
            capture_output=True,
            text=True,
            timeout=120,
        )

    def test_run_folder(self):
        shutil.copy(CASES / "bilateral.s2p", self.folder / "lna.s2p")
        done = self.launch(self.folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.splitlines()
        self.assertTrue(lines)
        for line in lines:
            self.assertRegex(line, FIGURE)
        self.assertEqual(
            sorted(figures(done.stdout)),
            ["s11_868_db", "s11_max_db", "s11_worst_ghz", "s21_db"],
        )

    def test_unset_voids_the_run(self):
        done = self.launch(None)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertEqual(len(done.stderr.splitlines()), 1, done.stderr)

    def test_missing_file_voids_the_run(self):
        done = self.launch(self.folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertEqual(len(done.stderr.splitlines()), 1, done.stderr)


if __name__ == "__main__":
    unittest.main()
