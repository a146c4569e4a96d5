import contextlib
import io
import shutil
import sys
import tempfile
import types
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/datasheet"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402

COMMANDS = ["--commit", "HEAD", "--command", "signoff run signoff/iref.toml", "--crossings-command", "signoff run signoff/iref-crossings.toml"]


def arguments(**changes):
    paths = {
        "run": CASES / "run",
        "crossings": CASES / "crossings",
        "limits": CASES / "limits.toml",
        "config": CASES / "config.toml",
        "budget": CASES / "budget.md",
        "mc": CASES / "mc.md",
        "netlist": CASES / "netlist.spice",
        "extracted": CASES / "extracted.spice",
    } | changes
    argv = [str(paths.pop("run")), str(paths.pop("crossings"))]
    for key, value in paths.items():
        argv += [f"--{key.replace('_', '-')}", str(value)]
    return argv + COMMANDS


def run_main(argv):
    errors = io.StringIO()
    with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
        status = datasheet.main(argv)
    return status, errors.getvalue()


class Inputs(unittest.TestCase):
    def test_known_run_joins(self):
        data = datasheet.gather(datasheet.parse_arguments(arguments()))
        rows = {row["name"]: row for row in data["rows"]}
        self.assertEqual(list(rows), ["iout", "iout_mismatch", "line", "line_own"])
        self.assertAlmostEqual(rows["iout"]["margin"], 0.3, places=9)
        self.assertAlmostEqual(rows["line_own"]["margin"], 1.5, places=9)
        self.assertTrue(rows["line"]["locked"])
        self.assertFalse(rows["line_own"]["locked"])
        self.assertEqual(data["cross"]["table"]["ss_125_rbcs"][1.32], 2.64)
        self.assertEqual(sorted(data["budget"]["groups"]), ["MN2", "MP1", "MP2"])
        self.assertEqual(data["mc"]["figures"]["mean"], 2.0301)

    def test_table_without_its_table(self):
        with self.assertRaisesRegex(datasheet.Refused, "has no table with the columns Row | Limit"):
            datasheet.read_table(CASES / "table_without_rows.md")

    def test_report_without_checks(self):
        with self.assertRaisesRegex(datasheet.Refused, "has no checks"):
            datasheet.read_report(CASES / "report_without_checks.json")

    def test_garbled_value(self):
        with self.assertRaisesRegex(datasheet.Refused, r"line 6: '1.8S' is not a number"):
            datasheet.read_values(CASES / "values_garbled.csv")

    def test_short_values_line(self):
        with self.assertRaisesRegex(datasheet.Refused, "line 12 has 4 fields, not 5"):
            datasheet.read_values(CASES / "values_short_line.csv")

    def test_limits_row_without_values(self):
        table = datasheet.read_table(CASES / "run/spec/table.md")
        values = datasheet.read_values(CASES / "run/spec/values.csv")
        report = datasheet.read_report(CASES / "run/report.json")
        locked = datasheet.read_specs(CASES / "limits_extra_row.toml")
        own = datasheet.read_specs(CASES / "config.toml")
        with self.assertRaisesRegex(datasheet.Refused, "row tempco of .* has no value in values.csv"):
            datasheet.join_rows(table, values, report, locked, own, "limits_extra_row.toml")

    def test_limit_that_disagrees_with_the_table(self):
        table = datasheet.read_table(CASES / "run/spec/table.md")
        values = datasheet.read_values(CASES / "run/spec/values.csv")
        report = datasheet.read_report(CASES / "run/report.json")
        locked = datasheet.read_specs(CASES / "limits.toml")
        own = datasheet.read_specs(CASES / "config.toml")
        own[0]["max"] = 3
        with self.assertRaisesRegex(datasheet.Refused, "row line_own: table.md gives the limit 'at most 4'"):
            datasheet.join_rows(table, values, report, locked, own, "limits.toml")

    def test_limit_text(self):
        self.assertEqual(datasheet.parse_limit("at least 1.5, at most 2.5", "t"), (1.5, 2.5))
        self.assertEqual(datasheet.parse_limit("at least 60", "t"), (60, None))
        self.assertEqual(datasheet.parse_limit("at most 0.03", "t"), (None, 0.03))
        with self.assertRaises(datasheet.Refused):
            datasheet.parse_limit("below 3", "t")


class Command(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="kz-datasheet-"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_folder(self, **replaced):
        run = self.folder / "run"
        shutil.copytree(CASES / "run", run)
        for name, source in replaced.items():
            shutil.copyfile(CASES / source, run / name)
        return run

    def test_table_without_its_table_fails(self):
        run = self.run_folder(**{"spec/table.md": "table_without_rows.md"})
        status, errors = run_main(arguments(run=run))
        self.assertEqual(status, 1)
        self.assertIn("has no table with the columns", errors)

    def test_report_without_checks_fails(self):
        run = self.run_folder(**{"report.json": "report_without_checks.json"})
        status, errors = run_main(arguments(run=run))
        self.assertEqual(status, 1)
        self.assertIn("has no checks", errors)

    def test_garbled_values_fail(self):
        run = self.run_folder(**{"spec/values.csv": "values_garbled.csv"})
        status, errors = run_main(arguments(run=run))
        self.assertEqual(status, 1)
        self.assertIn("is not a number", errors)

    def test_limits_row_without_values_fails(self):
        status, errors = run_main(arguments(limits=CASES / "limits_extra_row.toml"))
        self.assertEqual(status, 1)
        self.assertIn("row tempco", errors)

    def test_missing_matplotlib_fails(self):
        out = self.folder / "docs"
        out.mkdir()
        (out / "iref-layout.png").write_bytes(b"")
        with mock.patch.dict(sys.modules, {"matplotlib": None}):
            status, errors = run_main(arguments(out=out))
        self.assertEqual(status, 1)
        self.assertIn("matplotlib is missing", errors)
        self.assertFalse((out / "iref.md").exists())

    def test_other_extraction_fails(self):
        extracted = self.folder / "iref.spice"
        extracted.write_text((CASES / "extracted.spice").read_text().replace("w=0.875u", "w=0.9u"))
        out = self.folder / "docs"
        out.mkdir()
        (out / "iref-layout.png").write_bytes(b"")
        status, errors = run_main(arguments(extracted=extracted, out=out))
        self.assertEqual(status, 1)
        self.assertIn("differs from the cell that the run simulated", errors)


class Block(unittest.TestCase):
    def test_iref_is_the_default(self):
        self.assertEqual(datasheet.block_of(arguments()), "iref")
        self.assertEqual(datasheet.parse_arguments(arguments()).block, "iref")
        self.assertEqual(datasheet.parse_arguments(["--block", "iref"] + arguments()).run, CASES / "run")

    def test_lna_is_handed_the_whole_command(self):
        handed = []
        stand_in = types.SimpleNamespace(main=lambda argv: handed.append(argv) or 7)
        argv = ["--block", "lna", "build/signoff/lna", "--commit", "HEAD", "--command", "signoff run signoff/lna.toml"]
        with mock.patch.dict(sys.modules, {"lna_datasheet": stand_in}):
            self.assertEqual(datasheet.main(argv), 7)
        self.assertEqual(handed, [argv])

    def test_unknown_block(self):
        with contextlib.redirect_stderr(io.StringIO()) as errors, self.assertRaises(SystemExit) as raised:
            datasheet.main(["--block", "mixer"] + COMMANDS)
        self.assertEqual(raised.exception.code, 2)
        self.assertIn("invalid choice: 'mixer'", errors.getvalue())


if __name__ == "__main__":
    unittest.main()
