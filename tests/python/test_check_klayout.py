import shutil
import struct
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts/check_klayout.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)


def record(kind, data_type, payload=b""):
    return struct.pack(">HBB", len(payload) + 4, kind, data_type) + payload


def text(kind, value):
    raw = value.encode("ascii")
    if len(raw) % 2:
        raw += b"\0"
    return record(kind, 0x06, raw)


def real8(value):
    if value == 0:
        return bytes(8)
    sign = 0x80 if value < 0 else 0
    value = abs(value)
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    mantissa = round(value * 2**56)
    if mantissa >= 2**56:
        mantissa //= 16
        exponent += 1
    return bytes([sign | exponent]) + mantissa.to_bytes(7, "big")


def nm(value):
    return round(value * 1000)


def boundary(pair, x1, y1, x2, y2):
    corners = [(x1, y1), (x2, y1), (x2, y2), (x1, y2), (x1, y1)]
    xy = b"".join(struct.pack(">ii", nm(x), nm(y)) for x, y in corners)
    return (
        record(0x08, 0x00)
        + record(0x0D, 0x02, struct.pack(">h", pair[0]))
        + record(0x0E, 0x02, struct.pack(">h", pair[1]))
        + record(0x10, 0x03, xy)
        + record(0x11, 0x00)
    )


def placement(name, x, y, angle):
    body = record(0x0A, 0x00) + text(0x12, name)
    if angle:
        body += record(0x1A, 0x01, b"\0\0") + record(0x1C, 0x05, real8(angle))
    return body + record(0x10, 0x03, struct.pack(">ii", nm(x), nm(y))) + record(0x11, 0x00)


def gds(cells):
    # cells maps a name to its items: (layer, x1, y1, x2, y2) in um, or ("sref", cell, x, y, angle);
    # leaves go before the cells that place them
    stamp = struct.pack(">12h", 2025, 1, 1, 0, 0, 0, 2025, 1, 1, 0, 0, 0)
    out = record(0x00, 0x02, struct.pack(">h", 600)) + record(0x01, 0x02, stamp)
    out += text(0x02, "test") + record(0x03, 0x05, real8(1e-3) + real8(1e-9))
    for name, items in cells.items():
        out += record(0x05, 0x02, stamp) + text(0x06, name)
        for item in items:
            if item[0] == "sref":
                out += placement(*item[1:])
            else:
                out += boundary(*item)
        out += record(0x07, 0x00)
    return out + record(0x04, 0x00)


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


SPARE_METAL = [(METAL1, 50, 50, 52, 50.28)]
NEAR = (ACTIV, 4, 0, 5, 1)
FAR = (ACTIV, -8, 0, -7, 1)

CASES = {
    "straight": {
        "iref": [(ACTIV, 0, 0, 1, 1), *tie(19.995, 0, 20.995, 1),
                 (METAL1, 0, 10, 0.4, 15), (METAL1, 0.65, 10, 0.81, 15)],
    },
    "diagonal": {
        # the narrow arm 0.25 um from the wide part belongs to the same polygon, so only the
        # separate line 1 um to the left counts
        "iref": [(ACTIV, 0, 0, 1, 1), *tie(3, 4, 4, 5),
                 (METAL1, 0, 10, 0.4, 15), (METAL1, 0.4, 14.84, 0.81, 15), (METAL1, 0.65, 10, 0.81, 15),
                 (METAL1, -1.16, 10, -1, 15)],
    },
    "near_first": {"iref": [NEAR, FAR, *tie(0, 0, 1, 1), (METAL1, 0, 10, 0.28, 15), (METAL1, 0.5, 10, 0.78, 15)]},
    "far_first": {"iref": [FAR, NEAR, *tie(0, 0, 1, 1), (METAL1, 0, 10, 0.28, 15), (METAL1, 0.5, 10, 0.78, 15)]},
    "nwell": {
        "iref": [(ACTIV, 0, 0, 1, 1), *tie(3, 0, 4, 1), (NWELL, 2.5, -0.5, 4.5, 1.5), *tie(10, 0, 11, 1),
                 (ACTIV, -30, 0, -29, 1), (NWELL, -31, -1, -28, 2),
                 (METAL1, 0, 10, 1, 15), (METAL1, 8, 10, 8.16, 15)],
    },
    "leaves": {
        "ptap": tie(0, 0, 1, 2),
        "nfet": [(ACTIV, 0, 0, 1, 1)],
        "rail": [(METAL1, 0, 0, 0.4, 3)],
        "iref": [("sref", "ptap", 0, 0, 90), ("sref", "nfet", 6, 0, 0), ("sref", "rail", 0, 10, 90),
                 (METAL1, -3, 10.7, 0, 10.86)],
    },
    "ties_only": {"iref": [*tie(0, 0, 1, 1), *SPARE_METAL]},
    "no_ties": {"iref": [(ACTIV, 0, 0, 1, 1), (PSD, 5, 5, 6, 6), *SPARE_METAL]},
    "no_metal": {"iref": [(ACTIV, 0, 0, 1, 1), *tie(3, 0, 4, 1)]},
}

RUNS = {}
FOLDER = None


def setUpModule():
    global FOLDER
    if shutil.which("klayout") is None:
        raise RuntimeError("klayout is not on PATH")
    FOLDER = Path(tempfile.mkdtemp(prefix="check-klayout-"))
    jobs = {name: (FOLDER / f"{name}.gds", "iref") for name in CASES}
    for name, cells in CASES.items():
        jobs[name][0].write_bytes(gds(cells))
    jobs["missing_file"] = (FOLDER / "absent.gds", "iref")
    jobs["missing_top"] = (FOLDER / "straight.gds", "other")

    # every klayout start costs a second or two, so the cases run side by side
    started = {
        name: subprocess.Popen(
            ["klayout", "-zz", "-rd", f"gds={path}", "-rd", f"top={top}", "-r", str(SCRIPT)],
            stdout=subprocess.PIPE,
            stderr=subprocess.PIPE,
            text=True,
        )
        for name, (path, top) in jobs.items()
    }
    for name, process in started.items():
        stdout, stderr = process.communicate(timeout=120)
        RUNS[name] = (process.returncode, stdout, stderr)


def tearDownModule():
    if FOLDER is not None:
        shutil.rmtree(FOLDER)


def figures(name):
    code, stdout, stderr = RUNS[name]
    if code != 0:
        raise AssertionError(f"{name}: exit {code}: {stderr.strip()}")
    lines = stdout.splitlines()
    keys = [line.split(" = ")[0] for line in lines]
    if keys != ["lu_b_um", "lu_b_at", "metal1_wide_nearest_um"]:
        raise AssertionError(f"{name}: unexpected output {stdout!r}")
    return dict(line.split(" = ", 1) for line in lines)


class LatchUpTest(unittest.TestCase):
    def assertLocation(self, found, x, y, tolerance=0.01):
        fx, fy = (float(part) for part in found.split())
        self.assertLess(abs(fx - x), tolerance, found)
        self.assertLess(abs(fy - y), tolerance, found)

    def test_straight(self):
        found = figures("straight")
        self.assertAlmostEqual(float(found["lu_b_um"]), 19.995, delta=0.005)
        self.assertLocation(found["lu_b_at"], 0.0, 0.5)

    def test_diagonal(self):
        # the far corner of N+ at the origin to the near corner of the tie at (3, 4)
        found = figures("diagonal")
        self.assertAlmostEqual(float(found["lu_b_um"]), 5.0, delta=0.005)
        self.assertLocation(found["lu_b_at"], 0.0, 0.0)

    def test_farther_box_in_either_order(self):
        for name in ("near_first", "far_first"):
            with self.subTest(name=name):
                found = figures(name)
                self.assertAlmostEqual(float(found["lu_b_um"]), 8.0, delta=0.005)
                self.assertLocation(found["lu_b_at"], -8.0, 0.5)

    def test_nwell_hides_nplus_and_ties(self):
        # counting the tie in NWell would give 3 um, counting the N+ in NWell 40 um
        found = figures("nwell")
        self.assertAlmostEqual(float(found["lu_b_um"]), 10.0, delta=0.005)
        self.assertLocation(found["lu_b_at"], 0.0, 0.5)

    def test_rotated_leaves(self):
        # the ptap leaf turned by 90 degrees spans x from -2 to 0; unturned it would end at 1 um
        found = figures("leaves")
        self.assertAlmostEqual(float(found["lu_b_um"]), 7.0, delta=0.005)
        self.assertLocation(found["lu_b_at"], 7.0, 0.5)

    def test_no_nplus(self):
        found = figures("ties_only")
        self.assertEqual(found["lu_b_um"], "0.000")
        self.assertEqual(found["lu_b_at"], "none")

    def test_nplus_without_ties_fails(self):
        code, stdout, stderr = RUNS["no_ties"]
        self.assertEqual(code, 1)
        self.assertEqual(stdout, "")
        self.assertTrue(stderr.startswith("check_klayout: "), stderr)


class WideMetalTest(unittest.TestCase):
    def test_narrow_line_beside_wide(self):
        self.assertEqual(figures("straight")["metal1_wide_nearest_um"], "0.250")

    def test_own_polygon_not_counted(self):
        self.assertEqual(figures("diagonal")["metal1_wide_nearest_um"], "1.000")

    def test_no_wide_line(self):
        self.assertEqual(figures("near_first")["metal1_wide_nearest_um"], "none")

    def test_beyond_first_search_limit(self):
        self.assertEqual(figures("nwell")["metal1_wide_nearest_um"], "7.000")

    def test_rotated_leaf(self):
        self.assertEqual(figures("leaves")["metal1_wide_nearest_um"], "0.300")


class RefusalTest(unittest.TestCase):
    def test_refused(self):
        for name in ("missing_file", "missing_top", "no_metal"):
            with self.subTest(name=name):
                code, stdout, stderr = RUNS[name]
                self.assertEqual(code, 1, stderr)
                self.assertEqual(stdout, "")
                self.assertTrue(stderr.startswith("check_klayout: "), stderr)


if __name__ == "__main__":
    unittest.main()
