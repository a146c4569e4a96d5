import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/trim"
SCRIPT = ROOT / "benches/iref_trim/trim_post.py"
sys.path.insert(0, str(ROOT / "benches/iref_trim"))

import trim_post  # noqa: E402
from trim_post import Refused  # noqa: E402

STEP_NA = 10.0


def sweep(steps_na, first_ua=1.5):
    currents = [first_ua]
    for step in steps_na:
        currents.append(currents[-1] + step * 1e-3)
    return currents


def steps(changes):
    found = [STEP_NA] * 63
    for index, value in changes.items():
        found[index] = value
    return found


def sweep_text(currents):
    return "".join(f"{code} {current:.9e}\n" for code, current in enumerate(currents))


def run(argv, files=None, folder=True):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    with tempfile.TemporaryDirectory(prefix="kz-trim-") as place:
        for name, text in (files or {}).items():
            Path(place, name).write_text(text)
        if folder:
            environment["SIGNOFF_DIR"] = place
        result = subprocess.run(
            [sys.executable, str(SCRIPT), *argv],
            cwd=ROOT,
            env=environment,
            capture_output=True,
            text=True,
            timeout=60,
        )
    return result


def figures(text):
    found = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


class Sweep(unittest.TestCase):
    def test_linear_case(self):
        currents = trim_post.read_sweep(CASES / "linear.txt")
        self.assertEqual(len(currents), 64)
        self.assertAlmostEqual(currents[17], 1.67, places=12)
        self.assertLess(trim_post.dnl(currents), 1e-9)
        self.assertAlmostEqual(trim_post.mean_step(currents) * 1e3, STEP_NA, places=9)

    def test_echo_forms_of_the_code(self):
        text = "".join(f"{code:.6e} {current:.6e}\n" for code, current in enumerate(sweep(steps({}))))
        with tempfile.TemporaryDirectory(prefix="kz-trim-") as place:
            path = Path(place, "trimsweep.txt")
            path.write_text(text.replace("1.700000e+01 ", "17 ").replace(" ", "\t", 3))
            currents = trim_post.read_sweep(path)
        self.assertEqual(len(currents), 64)
        self.assertLess(trim_post.dnl(currents), 1e-9)

    def test_falling_step_departs_over_one_lsb(self):
        # step 30 falls by 2 nA and steps 31 and 32 take up the 12 nA it lost: 1 + 2 / 10 = 1.2
        currents = sweep(steps({30: -2.0, 31: 16.0, 32: 16.0}))
        self.assertAlmostEqual(trim_post.dnl(currents), 1.2, places=9)

    def test_flat_sweep_refused(self):
        with self.assertRaises(Refused):
            trim_post.dnl([2.0] * 64)


class HalfLsb(unittest.TestCase):
    # a mean step of 10 nA, step 20 long by 5.001 nA and steps 40 and 41 short by 2.5005 nA each,
    # so I63 - I0 stays 630 nA, step 20 departs by 15.001 / 10 - 1 = 0.5001 and the short ones by 0.25005
    def test_just_over(self):
        currents = sweep(steps({20: 15.001, 40: 7.4995, 41: 7.4995}))
        self.assertAlmostEqual(trim_post.mean_step(currents) * 1e3, STEP_NA, places=9)
        self.assertAlmostEqual(trim_post.dnl(currents), 0.5001, places=9)
        self.assertGreater(trim_post.dnl(currents), 0.5)

        result = run(["sweep"], {"trimsweep.txt": sweep_text(currents)})
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "dnl_lsb = 0.5001\nstep_na = 10\n")

    # the same with 14.999 nA and two of 7.5005 nA: 14.999 / 10 - 1 = 0.4999
    def test_just_under(self):
        currents = sweep(steps({20: 14.999, 40: 7.5005, 41: 7.5005}))
        self.assertAlmostEqual(trim_post.dnl(currents), 0.4999, places=9)
        self.assertLess(trim_post.dnl(currents), 0.5)

        result = run(["sweep"], {"trimsweep.txt": sweep_text(currents)})
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "dnl_lsb = 0.4999\nstep_na = 10\n")


class Placement(unittest.TestCase):
    # every sweep below has one step departing by 0.3 (13 or 7 nA) and two by 0.15 the other way
    def test_worst_step_early_or_late(self):
        early = trim_post.dnl(sweep(steps({0: 13.0, 30: 8.5, 31: 8.5})))
        late = trim_post.dnl(sweep(steps({62: 13.0, 30: 8.5, 31: 8.5})))
        self.assertAlmostEqual(early, 0.3, places=9)
        self.assertAlmostEqual(late, early, places=12)

    def test_departures_reversed(self):
        forward = steps({2: 13.0, 9: 8.5, 50: 8.5, 51: 10.5, 52: 9.5})
        self.assertAlmostEqual(trim_post.dnl(sweep(forward)), 0.3, places=9)
        self.assertAlmostEqual(trim_post.dnl(sweep(forward[::-1])), trim_post.dnl(sweep(forward)), places=12)

    def test_short_or_long_worst_step(self):
        long = trim_post.dnl(sweep(steps({25: 13.0, 40: 8.5, 41: 8.5})))
        short = trim_post.dnl(sweep(steps({25: 7.0, 40: 11.5, 41: 11.5})))
        self.assertAlmostEqual(long, 0.3, places=9)
        self.assertAlmostEqual(short, 0.3, places=9)


class Margin(unittest.TestCase):
    def test_either_side_of_the_limit(self):
        for code, margin in ((3, 3), (60, 3), (4, 4), (59, 4), (0, 0), (63, 0), (31, 31), (32, 31)):
            with self.subTest(code=code):
                self.assertEqual(trim_post.code_margin(code), margin)

    def test_outside_the_range(self):
        for code in (-1, 64):
            with self.subTest(code=code), self.assertRaises(Refused):
                trim_post.code_margin(code)

    def test_echo_forms(self):
        with tempfile.TemporaryDirectory(prefix="kz-trim-") as place:
            path = Path(place, "code.txt")
            for text, code in (("37\n", 37), ("3.700000e+01\n", 37), ("  4\n\n", 4), ("3.7000000001e+01", 37), ("0", 0)):
                with self.subTest(text=text):
                    path.write_text(text)
                    self.assertEqual(trim_post.read_code(path), code)
            for text in ("37.5\n", "3.700001e+01\n", "37 38\n", "37\n38\n"):
                with self.subTest(text=text), self.assertRaises(Refused):
                    path.write_text(text)
                    trim_post.read_code(path)

    def test_script(self):
        for text, line in (("3.700000e+01\n", "code_margin = 26\n"), ("60\n", "code_margin = 3\n"), ("4\n", "code_margin = 4\n")):
            with self.subTest(text=text):
                result = run(["code"], {"code.txt": text})
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertEqual(result.stdout, line)
                self.assertEqual(result.stderr, "")


class Script(unittest.TestCase):
    def test_linear_case(self):
        result = run(["sweep"], {"trimsweep.txt": (CASES / "linear.txt").read_text()})
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stderr, "")
        found = figures(result.stdout)
        self.assertEqual(list(found), ["dnl_lsb", "step_na"])
        self.assertLess(found["dnl_lsb"], 1e-9)
        self.assertAlmostEqual(found["step_na"], STEP_NA, places=9)


class Failures(unittest.TestCase):
    def assertRefused(self, argv, words, files=None, folder=True):
        result = run(argv, files, folder)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertEqual(result.stdout, "")
        self.assertEqual(len(result.stderr.splitlines()), 1, result.stderr)
        self.assertTrue(result.stderr.startswith("trim_post: "), result.stderr)
        self.assertIn(words, result.stderr)

    def assertSweepRefused(self, case, words):
        self.assertRefused(["sweep"], words, {"trimsweep.txt": (CASES / case).read_text()})

    def test_missing_file(self):
        self.assertRefused(["sweep"], "trimsweep.txt does not exist")
        self.assertRefused(["code"], "code.txt does not exist")

    def test_empty_file(self):
        for text in ("", "\n  \n"):
            with self.subTest(text=text):
                self.assertRefused(["sweep"], "trimsweep.txt is empty", {"trimsweep.txt": text})
                self.assertRefused(["code"], "code.txt is empty", {"code.txt": text})

    def test_garbled_line(self):
        self.assertSweepRefused("garbled.txt", "trimsweep.txt:12: '1.610000e' is not a number")

    def test_wrong_word_count(self):
        currents = sweep(steps({}))
        for line, words in (("5 1.55e+00 1.55e+00", "3 words"), ("5", "one word")):
            lines = sweep_text(currents).splitlines()
            lines[5] = line
            with self.subTest(line=line):
                self.assertRefused(["sweep"], f"trimsweep.txt:6: {words}", {"trimsweep.txt": "\n".join(lines)})

    def test_not_finite(self):
        for word in ("nan", "inf", "1e999", "1_5"):
            lines = sweep_text(sweep(steps({}))).splitlines()
            lines[7] = f"7 {word}"
            with self.subTest(word=word):
                self.assertRefused(["sweep"], "trimsweep.txt:8:", {"trimsweep.txt": "\n".join(lines)})

    def test_63_lines(self):
        self.assertSweepRefused("short.txt", "holds 63 codes, not 64, and lacks code 63")

    def test_repeated_code(self):
        self.assertSweepRefused("repeated.txt", "trimsweep.txt:22: code 20 appears twice")

    def test_codes_out_of_order(self):
        self.assertSweepRefused("out_of_order.txt", "trimsweep.txt:32: code 30 follows code 31")

    def test_code_out_of_range_in_the_sweep(self):
        lines = sweep_text(sweep(steps({}))).splitlines()
        self.assertRefused(["sweep"], "code 64 is outside 0 to 63", {"trimsweep.txt": "\n".join(lines + ["64 2.14"])})
        self.assertRefused(["sweep"], "code 2.5 is not a whole number", {"trimsweep.txt": "\n".join(lines[:2] + ["2.5 1.525"])})

    def test_negative_or_zero_current(self):
        self.assertSweepRefused("negative.txt", "trimsweep.txt:1: the current at code 0 is -5.000000e-03 uA, not above zero")
        self.assertSweepRefused("zero.txt", "trimsweep.txt:1: the current at code 0 is 0.000000e+00 uA, not above zero")

    def test_falling_sweep(self):
        self.assertSweepRefused("falling.txt", "does not rise with the code")

    def test_flat_sweep(self):
        self.assertRefused(["sweep"], "does not rise with the code", {"trimsweep.txt": sweep_text([2.0] * 64)})

    def test_code_out_of_range_or_not_a_code(self):
        for text, words in (
            ("64\n", "code 64 is outside 0 to 63"),
            ("-1\n", "code -1 is outside 0 to 63"),
            ("37.5\n", "code 37.5 is not a whole number"),
            ("thirty\n", "'thirty' is not a number"),
        ):
            with self.subTest(text=text):
                self.assertRefused(["code"], f"code.txt:1: {words}", {"code.txt": text})

    def test_signoff_dir_missing(self):
        self.assertRefused(["sweep"], "SIGNOFF_DIR is not set", {"trimsweep.txt": "0 1.5\n"}, folder=False)
        self.assertRefused(["code"], "SIGNOFF_DIR is not set", folder=False)

    def test_no_mode(self):
        self.assertRefused([], "no mode", {"code.txt": "37\n"})

    def test_unknown_mode(self):
        self.assertRefused(["dnl"], "unknown mode 'dnl'", {"code.txt": "37\n"})
        self.assertRefused(["sweep", "code"], "unknown mode 'sweep code'", {"code.txt": "37\n"})


if __name__ == "__main__":
    unittest.main()
