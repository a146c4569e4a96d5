import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches/iref_trim"
sys.path.insert(0, str(BENCHES))

import decks  # noqa: E402


class CommittedDecks(unittest.TestCase):
    def test_every_deck_is_the_generators(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(BENCHES / "decks.py"), folder], capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            written = sorted(path.name for path in Path(folder).iterdir())
            self.assertEqual(written, sorted(decks.DECKS))
            for name in written:
                self.assertEqual((Path(folder) / name).read_text(), (BENCHES / name).read_text(), name)

    def test_search_aims_at_the_recipes_target(self):
        recipe = (ROOT / "src/blocks/iref_trim/recipe.rs").read_text()
        found = re.search(r"^\s*target:\s*([0-9.eE+-]+),", recipe, re.MULTILINE)
        self.assertIsNotNone(found, "no target in the iref_trim recipe")
        self.assertEqual(float(found.group(1)), float(decks.TARGET))
        for name, text in decks.DECKS.items():
            if "trim search" in text:
                self.assertIn(f"i(vload) > {decks.TARGET}", text, name)

    def test_each_trim_pin_is_its_bit_of_the_code(self):
        # the pin expressions evaluated here as ngspice would, for every code
        expressions = re.findall(r"^btrim(\d) trim\d 0 v = v\(vdd\) \* (.*)$", decks.TRIM_SOURCES, re.MULTILINE)
        self.assertEqual([int(bit) for bit, _ in expressions], list(range(6)))
        for code in range(64):
            for bit, expression in expressions:
                value = eval(expression.replace("v(code)", str(code)), {"floor": __import__("math").floor})
                self.assertEqual(value, (code >> int(bit)) & 1, f"code {code} bit {bit}")


if __name__ == "__main__":
    unittest.main()
