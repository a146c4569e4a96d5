import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import stb_crosscheck  # noqa: E402
from stb_probe import StbError  # noqa: E402


def second_order_step(zeta, size, start=1.0, stop=31.0, points=5000):
    # unit natural frequency, so the window holds about five periods
    rows = []
    damped = math.sqrt(1 - zeta**2)
    for index in range(points + 1):
        time = stop * index / points
        elapsed = max(time - start, 0.0)
        response = 1 - math.exp(-zeta * elapsed) * (
            math.cos(damped * elapsed) + zeta / damped * math.sin(damped * elapsed)
        )
        rows.append([time, 0.7 + size * response])
    return rows


class RelationTest(unittest.TestCase):
    def test_overshoot_to_damping(self):
        self.assertAlmostEqual(stb_crosscheck.damping(math.exp(-math.pi / math.sqrt(3))), 0.5)
        self.assertAlmostEqual(stb_crosscheck.damping(0.0432), 0.7071, places=3)

    def test_damping_to_phase_margin(self):
        self.assertAlmostEqual(stb_crosscheck.phase_margin_of(0.5), 51.83, places=2)
        self.assertAlmostEqual(stb_crosscheck.phase_margin_of(1 / math.sqrt(2)), 65.53, places=2)
        self.assertAlmostEqual(stb_crosscheck.phase_margin_of(0.6), 59.19, places=2)
        self.assertAlmostEqual(stb_crosscheck.phase_margin_of(0.62), 60.49, places=2)


class OvershootTest(unittest.TestCase):
    def test_reads_a_step_in_either_direction(self):
        expected = math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))
        for size in (1e-3, -1e-3):
            peak = stb_crosscheck.overshoot(second_order_step(0.5, size), 1.0, 31.0)
            self.assertAlmostEqual(peak, expected, places=3)

    def test_damping_on_both_sides_of_the_relation(self):
        for zeta in (0.3, 0.7):
            peak = stb_crosscheck.overshoot(second_order_step(zeta, -1e-3), 1.0, 31.0)
            self.assertAlmostEqual(stb_crosscheck.damping(peak), zeta, places=2)

    def test_refuses_a_run_that_stopped_early(self):
        with self.assertRaisesRegex(StbError, "stopped"):
            stb_crosscheck.overshoot(second_order_step(0.5, 1e-3, stop=20.0), 1.0, 31.0)

    def test_refuses_a_flat_response(self):
        with self.assertRaisesRegex(StbError, "where it was"):
            stb_crosscheck.overshoot(second_order_step(0.5, 0.0), 1.0, 31.0)

    def test_refuses_too_few_points(self):
        with self.assertRaisesRegex(StbError, "too few points"):
            stb_crosscheck.overshoot(second_order_step(0.5, 1e-3, points=50), 1.0, 31.0)


class CapacitorTest(unittest.TestCase):
    def test_drops_mcp_and_mcd_only(self):
        text = stb_crosscheck.without_capacitors((ROOT / "cells/iref.spice").read_text())
        self.assertNotIn("XMCP", text)
        self.assertNotIn("XMCD", text)
        for kept in ("XMN2", "XMSP", "XMP1", "XMEN1"):
            self.assertIn(kept, text)

    def test_drops_the_extracted_capacitors(self):
        text = stb_crosscheck.without_capacitors((ROOT / "tests/cases/stb/extracted_style.spice").read_text())
        self.assertNotIn("X5 ", text)
        self.assertNotIn("X6 ", text)
        self.assertIn("X10 su nd VDD VDD", text)

    def test_refuses_a_netlist_without_them(self):
        text = (ROOT / "cells/iref.spice").read_text().replace("XMCP VDD PG", "XMCP VSS PG")
        with self.assertRaisesRegex(StbError, "one capacitor on each"):
            stb_crosscheck.without_capacitors(text)


if __name__ == "__main__":
    unittest.main()
