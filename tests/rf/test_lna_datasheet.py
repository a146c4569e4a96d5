import contextlib
import io
import math
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy
import skrf

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/datasheet/lna"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
import lna_datasheet  # noqa: E402
import lna_rf  # noqa: E402
from spec_files import Refused  # noqa: E402

CORNER = {"name": "tt_27", "process": "tt", "vdd": 1.2, "temp": 27.0}


def network(freq, s):
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=numpy.array(s, dtype=complex), z0=50)


def rollett(s):
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def two_port(k_low):
    # a reciprocal pad whose K falls with its S12 S21, so that each point can be placed low or high
    through = 0.9 if k_low else 0.3
    return [[0.2, through], [through, 0.2]]


class Stability(unittest.TestCase):
    def test_rollett_by_hand(self):
        path = CASES / "stability.s2p"
        read = lna_rf.read_touchstone(path)
        index = 1
        self.assertAlmostEqual(read.f[index], 891.2509e6, delta=1)
        self.assertAlmostEqual(read.stability[index], rollett(read.s[index]), places=12)
        self.assertAlmostEqual(rollett(read.s[index]), 0.9072, places=3)

        found = lna_rf.stability(read, path)
        self.assertAlmostEqual(found["k"], rollett(read.s[index]), places=12)
        self.assertEqual(found["k_hz"], read.f[index])

    def test_mu_of_a_unilateral_two_port_is_one_over_s22(self):
        s = numpy.array([[[0.5 + 0.2j, 0], [2.0, 0.4 - 0.3j]]])
        self.assertAlmostEqual(lna_rf.edwards_mu(s)[0], 1 / abs(0.4 - 0.3j), places=12)

    def test_mu_above_one_where_k_above_one_and_delta_below_one(self):
        rng = numpy.random.default_rng(7)
        s = (rng.uniform(-0.7, 0.7, (400, 2, 2)) + 1j * rng.uniform(-0.7, 0.7, (400, 2, 2)))
        delta = numpy.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
        k = numpy.array([rollett(point) for point in s])
        unconditional = (k > 1) & (delta < 1)
        self.assertTrue(unconditional.any() and not unconditional.all())
        numpy.testing.assert_array_equal(lna_rf.edwards_mu(s) > 1, unconditional)

    def test_least_k_and_mu_at_either_end(self):
        freq = [1e7, 1e9]
        for low_first in (True, False):
            with self.subTest(low_first=low_first):
                s = [two_port(low_first), two_port(not low_first)]
                found = lna_rf.stability(network(freq, s), "case")
                self.assertEqual(found["k_hz"], freq[0] if low_first else freq[1])
                self.assertEqual(found["mu_hz"], freq[0] if low_first else freq[1])
                self.assertLess(found["k"], rollett(numpy.array(two_port(False))))

    def test_least_over_corners_in_both_orders(self):
        first, second = {"corner": "tt_27", "k": 0.9, "mu": 1.2}, {"corner": "ff_125", "k": 1.1, "mu": 0.95}
        for results in ([first, second], [second, first]):
            self.assertEqual(lna_rf.least_over(results, "k")["corner"], "tt_27")
            self.assertEqual(lna_rf.least_over(results, "mu")["corner"], "ff_125")

    def test_infinite_k_is_passed_over_and_nan_refused(self):
        self.assertEqual(lna_rf.least([1, 2, 3], [math.inf, 2.0, 3.0], "K", "case"), (2.0, 2))
        with self.assertRaisesRegex(Refused, "K is infinite at every point"):
            lna_rf.least([1, 2], [math.inf, math.inf], "K", "case")
        with self.assertRaisesRegex(Refused, "mu is not a number at 2 Hz"):
            lna_rf.least([1, 2], [1.0, math.nan], "mu", "case")

    def test_band_of_the_wide_run(self):
        freq = 1e7 * 10 ** (numpy.arange(166) / 50)
        lna_rf.check_band(network(freq, [two_port(True)] * 166), "case", 10e6, 20e9, 50)
        with self.assertRaisesRegex(Refused, "in 165 points, not from 1e\\+07 to .* in 166"):
            lna_rf.check_band(network(freq[:-1], [two_port(True)] * 165), "case", 10e6, 20e9, 50)

    def test_missing_and_garbled_touchstone(self):
        with self.assertRaisesRegex(Refused, "nothing.s2p does not exist"):
            lna_rf.read_touchstone(CASES / "nothing.s2p")
        with self.assertRaisesRegex(Refused, "stability_garbled.s2p:4: '-1.48x116e\\+00' is not a number"):
            lna_rf.read_touchstone(CASES / "stability_garbled.s2p")

    def test_no_point_at_the_carrier(self):
        read = lna_rf.read_touchstone(CASES / "stability.s2p")
        with self.assertRaisesRegex(Refused, "no point within 1000 Hz of 868 MHz"):
            lna_rf.parameters_at(read, "stability.s2p")


class Output(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="kz-lna-ds-"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def columns(self, text):
        path = self.folder / "pulse.dat"
        path.write_text(text)
        return lna_rf.read_columns(path, ["time", "v(rfout)", "v(rfin)"])

    def test_printed_figures(self):
        text = "noise\nisupply_ma = 1.25946\nrfout_dc_v = 0.463003\nisupply_ma = 1.25946\n"
        self.assertEqual(lna_rf.printed(text, ["isupply_ma", "rfout_dc_v"], "here"), {"isupply_ma": 1.25946, "rfout_dc_v": 0.463003})
        with self.assertRaisesRegex(Refused, "here: ngspice printed no rfout_dc_v"):
            lna_rf.printed("isupply_ma = 1.2\n", ["isupply_ma", "rfout_dc_v"], "here")
        with self.assertRaisesRegex(Refused, "'1.2.3' is not a number"):
            lna_rf.printed("isupply_ma = 1.2.3\n", ["isupply_ma"], "here")
        with self.assertRaisesRegex(Refused, "printed isupply_ma twice, as 1.2 and 1.3"):
            lna_rf.printed("isupply_ma = 1.2\nisupply_ma = 1.3\n", ["isupply_ma"], "here")

    def test_waveform_file(self):
        time, rfout, rfin = self.columns(" time v(rfout) v(rfin)\n 0 0.46 0.46\n 1e-12 0.47 0.46\n")
        self.assertEqual(list(time), [0, 1e-12])
        self.assertEqual(list(rfout), [0.46, 0.47])

    def test_garbled_waveform_files(self):
        cases = [
            ("", "does not start with the columns time v\\(rfout\\) v\\(rfin\\)"),
            (" time v(rfout)\n 0 1\n", "does not start with the columns"),
            (" time v(rfout) v(rfin)\n 0 1 1\n 1e-12 1\n", "line 3 has 2 columns, not 3"),
            (" time v(rfout) v(rfin)\n 0 1 1\n 1e-12 1.2.3 1\n", "line 3: '1.2.3' is not a number"),
            (" time v(rfout) v(rfin)\n 0 1 1\n 1e-12 nan 1\n", "line 3: 'nan' is not a finite number"),
            (" time v(rfout) v(rfin)\n 0 1 1\n", "holds fewer than two points"),
            (" time v(rfout) v(rfin)\n 0 1 1\n 2e-12 1 1\n 1e-12 1 1\n", "time does not rise at line 4"),
        ]
        for text, message in cases:
            with self.subTest(message=message), self.assertRaisesRegex(Refused, message):
                self.columns(text)

    def test_waveform_not_written(self):
        with self.assertRaisesRegex(Refused, "pulse.dat was not written"):
            lna_rf.read_columns(self.folder / "pulse.dat", ["time"])


def pulse_response(time, start, end, peak, tau, period=None, baseline=0.5):
    level = numpy.full_like(time, baseline)
    during = (time >= start) & (time < end)
    level[during] = baseline + peak * (1 - numpy.exp(-(time[during] - start) / 50e-12))
    after = time >= end
    top = peak * (1 - math.exp(-(end - start) / 50e-12))
    shape = numpy.exp(-(time[after] - end) / tau)
    if period:
        shape = shape * numpy.cos(2 * math.pi * (time[after] - end) / period)
    level[after] = baseline + top * shape
    return level


class RingDown(unittest.TestCase):
    start, end, stop, tail = 0.5e-9, 1.6e-9, 10e-9, 2e-9
    time = numpy.linspace(0, 10e-9, 10001)

    def measure(self, level):
        return lna_rf.ring_down(self.time, level, self.start, self.end, self.stop, self.tail)

    def test_exponential_settles_where_it_enters_the_band(self):
        tau = 0.4e-9
        found = self.measure(pulse_response(self.time, self.start, self.end, -0.05, tau))
        self.assertTrue(found["settled"])
        self.assertAlmostEqual(found["peak"], -0.05, delta=1e-6)
        self.assertAlmostEqual(found["settle"], tau * math.log(100), delta=2e-12)
        self.assertAlmostEqual(found["baseline"], 0.5)
        self.assertAlmostEqual(found["overshoot"], 0.0)

    def test_ringing_just_inside_and_just_outside_the_window(self):
        # the envelope enters the 1% band tau ln(100) after the pulse, and the window's last stretch starts at 8 ns
        limit = self.stop - self.tail - self.end
        for margin, settled in ((-0.05e-9, True), (0.05e-9, False)):
            with self.subTest(margin=margin):
                tau = (limit + margin) / math.log(100)
                level = pulse_response(self.time, self.start, self.end, 0.05, tau, period=0.21e-9)
                found = self.measure(level)
                self.assertIs(found["settled"], settled)
                if settled:
                    self.assertLess(found["settle"], limit)
                    self.assertGreater(found["settle"], limit - 0.3e-9)
                else:
                    self.assertIsNone(found["settle"])
                self.assertGreater(found["overshoot"], 0.5)

    def test_peak_is_the_larger_excursion_in_either_order(self):
        for first, late, expected in ((-0.05, 0.08, 0.08), (-0.08, 0.05, -0.08)):
            with self.subTest(first=first, late=late):
                level = pulse_response(self.time, self.start, self.end, first, 0.3e-9)
                level[(self.time > 3e-9) & (self.time < 3.1e-9)] += late
                self.assertAlmostEqual(self.measure(level)["peak"], expected, delta=1e-3)

    def test_transient_short_flat_or_without_a_rest(self):
        level = pulse_response(self.time, self.start, self.end, -0.05, 0.3e-9)
        with self.assertRaisesRegex(Refused, "runs from 0 to 9.999e-09 s, not from 0 to 1e-08 s"):
            lna_rf.ring_down(self.time[:-1], level[:-1], self.start, self.end, self.stop, self.tail)
        with self.assertRaisesRegex(Refused, "RFOUT does not move"):
            self.measure(numpy.full_like(self.time, 0.5))
        with self.assertRaisesRegex(Refused, "no point before the pulse"):
            lna_rf.ring_down(self.time, level, 0.0, self.end, self.stop, self.tail)
        with self.assertRaisesRegex(Refused, "fewer than two points in its last 1e-13 s"):
            lna_rf.ring_down(self.time, level, self.start, self.end, self.stop, 1e-13)


class Compression(unittest.TestCase):
    def test_available_power(self):
        self.assertAlmostEqual(lna_rf.amplitude(0), math.sqrt(0.4), places=12)
        self.assertAlmostEqual(lna_rf.amplitude(-40), 6.324555e-3, places=9)

    def test_fundamental_over_whole_periods(self):
        hz = 868e6
        time = numpy.sort(numpy.concatenate([numpy.linspace(0, 12e-9, 900), numpy.random.default_rng(3).uniform(0, 12e-9, 300)]))
        level = 0.46 + 0.1 * numpy.cos(2 * math.pi * hz * time - 0.6) + 0.02 * numpy.cos(4 * math.pi * hz * time + 0.3) + 0.01 * numpy.cos(6 * math.pi * hz * time)
        found = lna_rf.fundamental(time, level, hz, 5 / hz, 5)
        self.assertAlmostEqual(abs(found), 0.1, delta=2e-4)
        self.assertAlmostEqual(numpy.angle(found), -0.6, delta=2e-3)
        with self.assertRaisesRegex(Refused, "not over"):
            lna_rf.fundamental(time, level, hz, 6 / hz, 5)

    def test_point_interpolated_between_levels(self):
        levels = [-40, -20, -19, -18, -17]
        gains = [20.0, 19.95, 19.7, 18.6, 17.0]
        point, compression = lna_rf.compression_point(levels, gains)
        self.assertAlmostEqual(compression[2], 0.3)
        self.assertAlmostEqual(point, -19 + 0.7 / 1.1)

    def test_compression_that_ends_just_under_and_just_at_one_db(self):
        levels = [-40, -3, -2, -1]
        with self.assertRaisesRegex(Refused, "compressed by only 0.990 dB at -1 dBm, the last level"):
            lna_rf.compression_point(levels, [12.0, 11.5, 11.2, 11.01])
        self.assertAlmostEqual(lna_rf.compression_point(levels, [12.0, 11.5, 11.2, 11.0])[0], -1.0)

    def test_expansion_before_compression_takes_the_first_crossing(self):
        levels = [-40, -20, -19, -18, -17, -16]
        point, _ = lna_rf.compression_point(levels, [12.0, 12.2, 10.9, 12.1, 10.0, 9.0])
        self.assertAlmostEqual(point, -20 + 1.2 / 1.3)

    def test_sweeps_that_cannot_give_a_point(self):
        with self.assertRaisesRegex(Refused, "already compressed by 1.500 dB at -20 dBm"):
            lna_rf.compression_point([-40, -20, -19], [12.0, 10.5, 10.0])
        with self.assertRaisesRegex(Refused, "do not rise"):
            lna_rf.compression_point([-40, -19, -20], [12.0, 11.0, 10.0])
        with self.assertRaisesRegex(Refused, "at least two more"):
            lna_rf.compression_point([-40, -19], [12.0, 11.0])

    def test_fine_levels_round_the_first_point(self):
        levels = lna_datasheet.fine_levels(-8.62)
        self.assertEqual(levels[0], -40)
        self.assertEqual(levels[1:], [-9.5 + 0.25 * index for index in range(9)])


class Decks(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="kz-lna-ds-"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def head(self, text, corner=CORNER):
        deck = self.folder / "run.sp"
        deck.write_text(text)
        return lna_rf.run_head(deck, corner)

    def test_head_of_the_run(self):
        library = self.folder / "cornerMOSlv.lib"
        library.write_text("* models\n")
        text = f"* run at tt\n.lib {library} mos_tt\n.temp 27\n.param vdd=1.2\n.include cells.spice\nxdut a b lna\n"
        self.assertEqual(self.head(text)[-1], ".include cells.spice")
        with self.assertRaisesRegex(Refused, "takes mos_ff, and tt_27 is process tt"):
            self.head(text.replace("mos_tt", "mos_ff"))
        with self.assertRaisesRegex(Refused, "sets .temp \\[125.0\\], and tt_27 is at 27 C"):
            self.head(text.replace(".temp 27", ".temp 125"))
        with self.assertRaisesRegex(Refused, "sets vdd to \\[1.32\\], not 1.2 V"):
            self.head(text.replace("vdd=1.2", "vdd=1.32"))
        with self.assertRaisesRegex(Refused, "has no line .include cells.spice"):
            self.head(text.replace(".include cells.spice", ".include other.spice"))
        with self.assertRaisesRegex(Refused, "names /nokit/models/cornerMOSlv.lib, which is not on this machine"):
            self.head(text.replace(str(library), "/nokit/models/cornerMOSlv.lib"))

    def test_settings_ahead_of_the_deck(self):
        text = lna_rf.compose(lna_rf.DECKS / "pulse.sp", [".temp 27", ".include cells.spice"], {"pulse_v": "0.01"}, {"tran_stop": "1e-08"})
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith("lna pulse:"))
        self.assertEqual(lines[1:7], [".temp 27", ".include cells.spice", ".param pulse_v=0.01", ".control", "set tran_stop = 1e-08", ".endc"])
        self.assertIn("tran $tran_step $tran_stop", lines)

    def test_missing_kit(self):
        with mock.patch.dict(os.environ, {"PDK_ROOT": str(self.folder)}):
            with self.assertRaisesRegex(Refused, "PDK_ROOT holds no ihp-sg13g2"):
                lna_rf.kit_folder()


class Rows(unittest.TestCase):
    def test_worst_of_a_row_with_an_upper_limit_in_both_orders(self):
        for entries in ([("tt_27", 1.40), ("ff_125", 1.60)], [("ff_125", 1.60), ("tt_27", 1.40)]):
            found = lna_datasheet.worst(entries, None, 1.5)
            self.assertEqual((found["corner"], found["value"]), ("ff_125", 1.60))
            self.assertAlmostEqual(found["margin"], -0.1)

    def test_worst_of_a_row_with_a_lower_limit_in_both_orders(self):
        for entries in ([("tt_27", 12.5), ("fs_125", 10.8)], [("fs_125", 10.8), ("tt_27", 12.5)]):
            found = lna_datasheet.worst(entries, 15, None)
            self.assertEqual(found["corner"], "fs_125")
            self.assertAlmostEqual(found["margin"], -4.2)

    def test_worst_of_a_row_with_two_limits(self):
        for entries in ([("a", 1.6), ("b", 2.45)], [("b", 2.45), ("a", 1.6)]):
            found = lna_datasheet.worst(entries, 1.5, 2.5)
            self.assertEqual(found["corner"], "b")
            self.assertAlmostEqual(found["margin"], 0.05)

    def test_values_placed_on_corners_and_supplies(self):
        corners = lna_datasheet.read_corners(CASES / "limits.toml")
        specs = {spec["name"]: spec for spec in datasheet.read_specs(CASES / "limits.toml")}
        values = datasheet.read_values(CASES / "run/spec/values.csv")
        placed = lna_datasheet.place(values, list(specs.values()), corners, "values.csv")
        self.assertEqual(placed["isupply"][("ff_125", 1.32)], 1.6)
        self.assertEqual(placed["wake"], {("tt_27", 1.2): 1.4, ("ff_125", 1.2): 1.0})

        short = {name: entries[1:] if name == "gain" else entries for name, entries in values.items()}
        with self.assertRaisesRegex(Refused, "row gain has no value at tt_27 and 1.08 V"):
            lna_datasheet.place(short, list(specs.values()), corners, "values.csv")
        stray = values | {"wake": values["wake"] + [{"where": "ss_27", "value": 1.0, "unit": "us", "netlist": "layout"}]}
        with self.assertRaisesRegex(Refused, "row wake names 'ss_27', which is no corner of the run"):
            lna_datasheet.place(stray, list(specs.values()), corners, "values.csv")
        twice = values | {"wake": values["wake"] + values["wake"][:1]}
        with self.assertRaisesRegex(Refused, "row wake has two values at tt_27 and 1.2 V"):
            lna_datasheet.place(twice, list(specs.values()), corners, "values.csv")


class Netlist(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="kz-lna-ds-"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_groups_and_an_unknown_device(self):
        devices = lna_datasheet.read_devices(CASES / "netlist.spice")
        names = [entry["name"] for entry in devices]
        self.assertEqual(names, ["X1", "MB1", "MB2", "MB3", "MEN", "MN", "MP", "RF", "CC", "RB", "CD"])
        by_name = {entry["name"]: entry for entry in devices}
        self.assertEqual(by_name["MN"]["count"], 3)
        self.assertEqual(by_name["MP"]["count"], 2)
        self.assertEqual((by_name["MP"]["w"], by_name["MP"]["l"], by_name["MP"]["ng"]), ("43.23", "0.13", "22"))
        self.assertEqual(by_name["X1"]["model"], "iref")
        self.assertEqual(by_name["CD"]["model"], "cap_cmim")

    def test_the_committed_netlist(self):
        devices = {entry["name"]: entry for entry in lna_datasheet.read_devices(ROOT / "cells/lna.spice")}
        self.assertTrue(set(lna_datasheet.REQUIRED) <= set(devices))

    def test_picture_committed_after_the_run(self):
        picture = ROOT / "docs/lna-layout.png"
        self.assertIn(", after the run's commit 03f22de", lna_datasheet.committed(picture, "03f22de"))
        self.assertNotIn("after the run's commit", lna_datasheet.committed(picture, "HEAD"))
        outside = Path(tempfile.gettempdir()) / "picture.png"
        self.assertEqual(lna_datasheet.committed(outside, "HEAD"), f"`{outside}`, outside the repository")
        with self.assertRaisesRegex(Refused, "commit 0000000 is not in this repository"):
            lna_datasheet.committed(picture, "0000000")

    def test_missing_group_and_wrong_ports(self):
        text = (CASES / "netlist.spice").read_text()
        path = self.folder / "lna.spice"
        path.write_text(text.replace("XRF RFOUT RFIN VSS rppd w=1u l=2.865u b=0\n", ""))
        with self.assertRaisesRegex(Refused, "lacks RF"):
            lna_datasheet.read_devices(path)
        path.write_text(text.replace(".subckt lna VDD VSS EN RFIN RFOUT", ".subckt lna VDD VSS RFIN RFOUT"))
        with self.assertRaisesRegex(Refused, "the ports of lna are VDD VSS RFIN RFOUT"):
            lna_datasheet.read_devices(path)

    def test_design_notes_go_one_level_down(self):
        path = self.folder / "notes.md"
        path.write_text("## Sizing\n\nText.\n\n```\n# a comment in code\n```\n")
        self.assertEqual(lna_datasheet.design_notes(path), ["### Sizing", "", "Text.", "", "```", "# a comment in code", "```"])


class Command(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="kz-lna-ds-"))
        self.picture = self.folder / "lna-layout.png"
        self.picture.write_bytes(b"png")
        self.out = self.folder / "docs"

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_folder(self, edit=None):
        run = self.folder / "run"
        shutil.copytree(CASES / "run", run)
        if edit:
            edit(run)
        return run

    def launch(self, run=CASES / "run", stand_in=None, extra=()):
        argv = [
            "--block", "lna", str(run),
            "--limits", str(CASES / "limits.toml"),
            "--config", str(CASES / "config.toml"),
            "--netlist", str(CASES / "netlist.spice"),
            "--layout-picture", str(self.picture),
            "--out", str(self.out),
            "--work", str(self.folder / "work"),
            "--commit", "HEAD",
            "--command", "signoff run signoff/lna.toml",
            *extra,
        ]
        environment = {}
        if stand_in:
            bin_folder = self.folder / "bin"
            bin_folder.mkdir(exist_ok=True)
            shutil.copy(stand_in, bin_folder / "ngspice")
            environment = {"PATH": f"{bin_folder}{os.pathsep}{os.environ['PATH']}", "KZ_REAL_NGSPICE": shutil.which("ngspice") or "ngspice"}
        output, errors = io.StringIO(), io.StringIO()
        with mock.patch.dict(os.environ, environment), contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = datasheet.main(argv)
        return status, output.getvalue(), errors.getvalue()

    def test_whole_datasheet(self):
        notes = self.folder / "notes.md"
        notes.write_text("## Sizing\n\nThe sizes come from the recipe.\n")
        status, output, errors = self.launch(extra=["--design", str(notes)])
        self.assertEqual(status, 0, errors)
        text = (self.out / "lna.md").read_text()
        self.assertTrue(text.startswith("<!-- generated by `"))
        for heading in ("## Pins", "## Circuit", "## Specification", "### 1.32 V", "## S-parameters at 868 MHz", "## Stability",
                        "## Pulse response", "## Compression", "## Enable and off current", "## Design notes", "### Sizing", "## Layout"):
            self.assertIn(f"\n{heading}\n", text)
        self.assertIn("| isupply | total current drawn from VDD | at most 1.5 | 1.08 | 1.1 | mA | ff_125 | +0.4 | met |", text)
        self.assertIn("|  |  |  | 1.32 | 1.6 | mA | ff_125 | -0.1 | missed |", text)
        self.assertIn("| ff_125 | **11.9** | 1 |", text)
        self.assertIn("The off current is at most 11.9 uA (ff_125) and the wake time at most 1.4 us (tt_27).", text)
        self.assertIn("| CD | cap_cmim | 1 | 5 | 5 | - | - |", text)
        self.assertIn("The layout measures 250.48 by 137.94 um (34551 um2)", text)
        self.assertIn("the netlist of the run", text)
        for name in ("lna-pulse.png", "lna-compression.png", "lna-layout.png"):
            self.assertTrue((self.out / name).is_file())
        self.assertTrue((self.folder / "work/stability/tt_27/wideband.s2p").is_file())
        self.assertIn("compression tt_27: P1dB", output)
        self.assertIn("pulse ff_125: peak", output)

    def test_garbled_values(self):
        def garble(run):
            path = run / "spec/values.csv"
            path.write_text(path.read_text().replace("-10.7,dB", "-10.7.1,dB"))

        status, _, errors = self.launch(self.run_folder(garble))
        self.assertEqual(status, 1)
        self.assertIn("values.csv line 2: '-10.7.1' is not a number", errors)
        self.assertFalse((self.out / "lna.md").exists())

    def test_missing_touchstone(self):
        status, _, errors = self.launch(self.run_folder(lambda run: (run / "spec/sp/ff_125_vdd_1.2/lna.s2p").unlink()))
        self.assertEqual(status, 1)
        self.assertIn("ff_125_vdd_1.2/lna.s2p does not exist", errors)

    def test_garbled_touchstone(self):
        def garble(run):
            path = run / "spec/sp/tt_27_vdd_1.2/lna.s2p"
            path.write_text(path.read_text().replace("-2.2376e+00", "-2.2376f+00"))

        status, _, errors = self.launch(self.run_folder(garble))
        self.assertEqual(status, 1)
        self.assertIn("lna.s2p:4: '-2.2376f+00' is not a number", errors)

    def test_ngspice_that_prints_nothing(self):
        status, _, errors = self.launch(stand_in=CASES / "ngspice_silent.sh")
        self.assertEqual(status, 1)
        self.assertIn("stability at tt_27: ngspice printed no isupply_ma and no rfout_dc_v", errors)

    def test_ngspice_that_fails(self):
        status, _, errors = self.launch(stand_in=CASES / "ngspice_error.sh")
        self.assertEqual(status, 1)
        self.assertIn("ngspice exited 1", errors)
        self.assertIn("Error: unknown subckt", errors)

    def test_garbled_waveform(self):
        status, _, errors = self.launch(stand_in=CASES / "ngspice_garbled_pulse.sh")
        self.assertEqual(status, 1)
        self.assertIn("pulse.dat line 3: '1.2.3e-12' is not a number", errors)

    def test_deck_that_does_not_match_the_run(self):
        def other_supply(run):
            path = run / "spec/values.csv"
            path.write_text(path.read_text().replace("isupply,ff_125 vdd=1.2,1.2,", "isupply,ff_125 vdd=1.2,1.2015,"))

        status, _, errors = self.launch(self.run_folder(other_supply))
        self.assertEqual(status, 1)
        self.assertIn("stability at ff_125: the operating point draws 1.2 mA, and the run's ac bench drew 1.2015 mA", errors)

    def test_small_signal_gain_that_does_not_match_the_ac_bench(self):
        def other_gain(run):
            path = run / "spec/values.csv"
            path.write_text(path.read_text().replace("gain,tt_27 vdd=1.2,23.5314,", "gain,tt_27 vdd=1.2,23.75,"))

        status, _, errors = self.launch(self.run_folder(other_gain))
        self.assertEqual(status, 1)
        self.assertIn("compression at tt_27, coarse sweep: RFOUT over RFIN at -40 dBm is 23.52", errors)
        self.assertIn("the run's ac bench gave 23.750 dB, more than 0.2 dB apart", errors)

    def test_missing_design_notes(self):
        status, _, errors = self.launch(extra=["--design", str(self.folder / "nothing.md")])
        self.assertEqual(status, 1)
        self.assertIn("nothing.md does not exist", errors)


if __name__ == "__main__":
    unittest.main()
