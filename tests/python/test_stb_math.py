import cmath
import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import stb_probe  # noqa: E402
from stb_probe import StbError  # noqa: E402

SWEEP = [10 ** (decade / 10) for decade in range(0, 101)]


def poles_gain(dc_gain, time_constants):
    def gain(frequency):
        s = 2j * math.pi * frequency
        value = complex(dc_gain)
        for tau in time_constants:
            value /= 1 + s * tau
        return value

    return gain


def bisect(predicate, low=1e-3, high=1e12):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if predicate(middle):
            low = middle
        else:
            high = middle
    return low


def exact_phase_margin(gain):
    unity = bisect(lambda frequency: abs(gain(frequency)) > 1)
    return 180 + math.degrees(cmath.phase(gain(unity)))


def exact_gain_margin(time_constants, gain):
    flip = bisect(
        lambda frequency: sum(math.atan(2 * math.pi * frequency * tau) for tau in time_constants) < math.pi
    )
    return -20 * math.log10(abs(gain(flip)))


def dc_gain_for_margin(margin, time_constants):
    # phase of the poles alone reaches margin - 180 at the unity frequency
    unity = bisect(
        lambda frequency: 180 - sum(math.degrees(math.atan(2 * math.pi * frequency * tau)) for tau in time_constants)
        > margin
    )
    return abs(1 / poles_gain(1, time_constants)(unity))


def solve(matrix, vector):
    (a, b), (c, d) = matrix
    determinant = a * d - b * c
    return [(vector[0] * d - b * vector[1]) / determinant, (a * vector[1] - c * vector[0]) / determinant]


def probe_runs(a, b, c, d):
    """Both probe runs on a two-port cut at the probe, solved directly.

    The port currents flowing into the cut network are ix = a vx + b vy at ND
    and iy = c vx + d vy at the gate side.
    """
    # 1 V with the gate side above ND, and the probe current leaves ND's side
    # unknowns vx, i: a vx + b (vx + 1) = -i, c vx + d (vx + 1) = i
    vx, _ = solve([[a + b, 1], [c + d, -1]], [-b, -d])
    drive, gate = vx, vx + 1

    # 1 A into ND with no voltage across the probe
    v = 1 / (a + b + c + d)
    through = (c + d) * v
    return drive, gate, through


class TianTest(unittest.TestCase):
    def test_recovers_the_loop_gain_with_the_gate_side_loaded(self):
        for frequency in (1.0, 1e5, 1e7):
            s = 2j * math.pi * frequency
            drive_side = 1e-6 + s * 80e-12
            gate_side = s * 20e-12
            forward = 1e-3 / (1 + s * 1e-7)
            drive, gate, through = probe_runs(drive_side, forward, 0, gate_side)
            expected = forward / (drive_side + gate_side)
            self.assertAlmostEqual(abs(stb_probe.tian(drive, gate, through) / expected - 1), 0, places=9)

    def test_the_voltage_ratio_alone_misses_the_gate_load(self):
        s = 2j * math.pi * 1e5
        drive, gate, through = probe_runs(1e-6 + s * 80e-12, 1e-3, 0, s * 80e-12)
        expected = 1e-3 / (1e-6 + s * 160e-12)
        self.assertGreater(abs(-drive / gate / expected - 1), 0.5)
        self.assertAlmostEqual(abs(stb_probe.tian(drive, gate, through) / expected - 1), 0, places=9)

    def test_a_swapped_probe_is_wrong(self):
        # a sign error in the current run only shows through the gate load, so the gate side
        # carries as much capacitance as ND here
        s = 2j * math.pi * 1e5
        drive_side, gate_side, forward = 1e-6 + s * 80e-12, s * 80e-12, 1e-3
        expected = forward / (drive_side + gate_side)
        drive, gate, through = probe_runs(drive_side, forward, 0, gate_side)
        # probe turned round: the sides exchange and the current changes sign
        swapped = stb_probe.tian(gate, drive, -through)
        flipped = stb_probe.tian(drive, gate, -through)
        for wrong in (swapped, flipped):
            self.assertGreater(abs(wrong / expected - 1), 0.5)

    def test_a_loop_running_the_other_way_reads_as_positive(self):
        # the gate side driven from ND: the formula gives a negative gain, which margins refuses
        drive_side, gate_side, backward = 1e-6, 1e-9, 1e-3
        drive, gate, through = probe_runs(drive_side, 0, backward, gate_side)
        gain = stb_probe.tian(drive, gate, through)
        self.assertLess(gain.real, 0)
        with self.assertRaisesRegex(StbError, "not negative"):
            stb_probe.margins(SWEEP, [gain] * len(SWEEP))


class MarginTest(unittest.TestCase):
    time_constants = (1e-4, 6.5e-8, 1e-9)

    def figures(self, dc_gain):
        gain = poles_gain(dc_gain, self.time_constants)
        return gain, stb_probe.margins(SWEEP, [gain(frequency) for frequency in SWEEP])

    def test_just_above_60_degrees(self):
        gain, figures = self.figures(dc_gain_for_margin(60.3, self.time_constants))
        self.assertAlmostEqual(exact_phase_margin(gain), 60.3, places=6)
        self.assertAlmostEqual(figures["pm_deg"], 60.3, delta=0.1)
        self.assertGreater(figures["pm_deg"], 60)

    def test_just_below_60_degrees(self):
        gain, figures = self.figures(dc_gain_for_margin(59.7, self.time_constants))
        self.assertAlmostEqual(exact_phase_margin(gain), 59.7, places=6)
        self.assertAlmostEqual(figures["pm_deg"], 59.7, delta=0.1)
        self.assertLess(figures["pm_deg"], 60)

    def test_gain_margin_and_low_frequency_gain(self):
        dc_gain = dc_gain_for_margin(60, self.time_constants)
        gain, figures = self.figures(dc_gain)
        self.assertAlmostEqual(figures["loop_gain_db"], 20 * math.log10(dc_gain), delta=1e-3)
        self.assertAlmostEqual(figures["gm_db"], exact_gain_margin(self.time_constants, gain), delta=0.1)

    def test_no_unity_crossing_is_undecided(self):
        with self.assertRaisesRegex(StbError, "never crosses 0 dB"):
            self.figures(0.5)

    def test_phase_short_of_minus_180_is_undecided(self):
        gain = poles_gain(1e3, (1e-4, 1e-7))
        with self.assertRaisesRegex(StbError, "never reaches -180"):
            stb_probe.margins(SWEEP, [gain(frequency) for frequency in SWEEP])

    def test_positive_loop_at_low_frequency(self):
        gain = poles_gain(-1e3, self.time_constants)
        with self.assertRaisesRegex(StbError, "not negative"):
            stb_probe.margins(SWEEP, [gain(frequency) for frequency in SWEEP])

    def test_sweep_must_rise(self):
        gain = poles_gain(1e3, self.time_constants)
        with self.assertRaisesRegex(StbError, "do not rise"):
            stb_probe.margins(SWEEP[::-1], [gain(frequency) for frequency in SWEEP[::-1]])


def polar(decibels, degrees):
    return [10 ** (magnitude / 20) * cmath.exp(1j * math.radians(phase)) for magnitude, phase in zip(decibels, degrees)]


class CrossingTest(unittest.TestCase):
    frequencies = [1, 10, 100, 1000, 10000, 100000]

    def test_interpolation_leans_toward_the_nearer_point(self):
        early = stb_probe.crossings([1, 10], [1.0, -3.0], 0.0)
        late = stb_probe.crossings([1, 10], [3.0, -1.0], 0.0)
        self.assertAlmostEqual(early[0][0], 10 ** 0.25)
        self.assertAlmostEqual(late[0][0], 10 ** 0.75)

    def test_two_unity_crossings_keep_the_least_margin_in_either_order(self):
        magnitudes = [20, 5, -5, 5, -5, -30]
        for first, second in ((-110, -130), (-130, -110)):
            phases = [0, first, first, second, second, -200]
            figures = stb_probe.margins(self.frequencies, polar(magnitudes, phases))
            self.assertAlmostEqual(figures["pm_deg"], 50)

    def test_two_phase_crossings_keep_the_least_gain_margin_in_either_order(self):
        phases = [0, -90, -170, -190, -170, -190]
        for first, second in ((-12, -20), (-20, -12)):
            magnitudes = [20, 0.5, first, first, second, second]
            figures = stb_probe.margins(self.frequencies, polar(magnitudes, phases))
            self.assertAlmostEqual(figures["gm_db"], 12)

    def test_phase_wrapping_past_minus_180_is_unwrapped(self):
        phases = [0, -90, -170, -190, -250, -350]
        magnitudes = [20, 10, 0.5, -0.5, -10, -20]
        figures = stb_probe.margins(self.frequencies, polar(magnitudes, phases))
        self.assertAlmostEqual(figures["pm_deg"], 0)
        self.assertAlmostEqual(figures["gm_db"], 0)


class TableTest(unittest.TestCase):
    def write(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "table.dat"
        path.write_text(text)
        return path

    def test_reads_rows(self):
        path = self.write(" frequency v(a) v(a)\n 1.0e+00 2.0e+00 -3.0e+00\n")
        self.assertEqual(stb_probe.read_table(path, 3), [[1.0, 2.0, -3.0]])

    def test_missing_file(self):
        with self.assertRaisesRegex(StbError, "wrote no"):
            stb_probe.read_table(Path(tempfile.gettempdir()) / "no-such-table.dat", 3)

    def test_header_only(self):
        with self.assertRaisesRegex(StbError, "no data"):
            stb_probe.read_table(self.write(" frequency v(a) v(a)\n"), 3)

    def test_garbled_number(self):
        with self.assertRaisesRegex(StbError, "not numeric"):
            stb_probe.read_table(self.write(" f v v\n 1.0 1.2.3 0.0\n"), 3)

    def test_short_row(self):
        with self.assertRaisesRegex(StbError, "2 fields"):
            stb_probe.read_table(self.write(" f v v\n 1.0 0.0 0.0\n 2.0 0.0\n"), 3)

    def test_nan(self):
        with self.assertRaisesRegex(StbError, "not finite"):
            stb_probe.read_table(self.write(" f v v\n 1.0 nan 0.0\n"), 3)


def probe_rows(frequencies=SWEEP, across=1.0, left=0.0):
    voltage = [[frequency, -0.9, 0.0, -0.9 + across, 0.0] for frequency in frequencies]
    current = [[frequency, -1e-7, 0.0, 1e5, 0.0, 1e5 + left, 0.0] for frequency in frequencies]
    return voltage, current


class SweepTest(unittest.TestCase):
    def test_reads_a_whole_sweep(self):
        frequencies, gains = stb_probe.loop_gains(*probe_rows())
        self.assertEqual(len(frequencies), 101)
        self.assertAlmostEqual(gains[0].real, 9.0, delta=1e-4)

    def test_refuses_a_sweep_that_stopped_early(self):
        with self.assertRaisesRegex(StbError, "100 points"):
            stb_probe.loop_gains(*probe_rows(SWEEP[:-1]))

    def test_refuses_a_sweep_with_the_wrong_end(self):
        with self.assertRaisesRegex(StbError, "to 2e\\+10 Hz"):
            stb_probe.loop_gains(*probe_rows([2 * frequency for frequency in SWEEP]))

    def test_refuses_a_voltage_run_without_1_volt_across_the_probe(self):
        with self.assertRaisesRegex(StbError, "does not hold 1 V"):
            stb_probe.loop_gains(*probe_rows(across=0.0))

    def test_refuses_a_current_run_with_voltage_across_the_probe(self):
        with self.assertRaisesRegex(StbError, "has a voltage across"):
            stb_probe.loop_gains(*probe_rows(left=1.0))


class OperatingPointTest(unittest.TestCase):
    def test_accepts_agreement_inside_two_percent(self):
        self.assertEqual(stb_probe.check_operating_point([[1.2, 2.03e-6]], [[0, 0], [stb_probe.ENABLE_END, 2.0e-6]]), 2.03e-6)

    def test_refuses_agreement_past_two_percent_either_way(self):
        for op in (2.05e-6, 1.95e-6):
            with self.assertRaisesRegex(StbError, "disagree"):
                stb_probe.check_operating_point([[1.2, op]], [[0, 0], [stb_probe.ENABLE_END, 2.0e-6]])

    def test_accepts_a_small_current_above_the_floor(self):
        self.assertEqual(stb_probe.check_operating_point([[1.2, 0.11e-6]], [[0, 0], [stb_probe.ENABLE_END, 0.11e-6]]), 0.11e-6)

    def test_refuses_the_zero_current_state(self):
        with self.assertRaisesRegex(StbError, "zero-current"):
            stb_probe.check_operating_point([[1.2, 0.09e-6]], [[0, 0], [stb_probe.ENABLE_END, 0.09e-6]])

    def test_refuses_a_short_transient(self):
        with self.assertRaisesRegex(StbError, "stopped"):
            stb_probe.check_operating_point([[1.2, 2e-6]], [[0, 0], [10e-6, 2e-6]])


if __name__ == "__main__":
    unittest.main()
