import argparse
import hashlib
import json
import math
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import datasheet
import lna_crosscheck
import lna_rf
import spec_files
from spec_files import Refused, number

ROOT = Path(__file__).resolve().parents[1]
PORTS = ["VDD", "VSS", "EN", "RFIN", "RFOUT"]
WHERE = re.compile(r"^(\w+)(?: vdd=(\S+))?$")

PINS = [
    ("VDD", "power", "supply"),
    ("VSS", "ground", "ground and substrate"),
    ("EN", "input", "at VDD the reference and with it the amplifier run, at VSS the cell draws only leakage"),
    ("RFIN", "input", "from a 50 Ohm source, ac-coupled outside the cell"),
    ("RFOUT", "output", "drives 100 fF on the chip, and a test port only through a dc-blocking capacitor"),
]

ROLES = {
    "X1": "`iref`, sources the bias current into IB while EN is high",
    "MB1": "diode on IB, the standard load of `iref`",
    "MB2": "first mirror step, from IB into PB",
    "MB3": "PMOS diode on PB, sets the bias of MP",
    "MEN": "holds PB and with it PGATE at VDD while EN is low",
    "MN": "NMOS amplifier, gate on RFIN",
    "MP": "PMOS current source and second amplifier, gate on PGATE",
    "RF": "feedback from RFOUT to RFIN",
    "CC": "couples RFIN to PGATE, top plate on RFIN",
    "RB": "feeds PB to PGATE",
    "MSW": "opens the common source of MB1 and MB2 while EN is low",
}
REQUIRED = ["X1", "MB1", "MB2", "MB3", "MEN", "MN", "MP", "RF", "CC", "RB"]

FIGURES = {
    "gain": "ac.gain_db",
    "isupply": "ac.isupply_ma",
    "wake": "wake.t_settle_us",
    "off": "wake.isupply_off_ua",
}

SWEEP = {"start": 10e6, "stop": 20e9, "per_decade": 50}
PULSE = {"v": 10e-3, "delay": 0.5e-9, "edge": 50e-12, "width": 1e-9, "step": 20e-12, "stop": 10e-9, "tail": 2e-9, "band": 0.01}
COMPRESSION_CORNERS = ["tt_27", "ff_125"]
COMPRESSION = {
    "reference_dbm": -40.0,
    "coarse": [float(level) for level in range(-20, 1)],
    "fine_step": 0.25,
    "fine_span": 1.0,
    "points_per_period": 32,
    "settle_periods": 5,
    "periods": 5,
}
GAIN_TOLERANCE_DB = 0.2
SUPPLY_TOLERANCE = 1e-3


def spice_microns(word, where):
    if word is None:
        return "-"
    try:
        metres = lna_crosscheck.spice_number(word, where)
    except lna_crosscheck.Unjudged as error:
        raise Refused(f"{error}, so it is not a size") from None
    return f"{metres * 1e6:.6g}"


# run

def read_corners(*paths):
    corners = {}
    for path in paths:
        for corner in spec_files.read_toml(path).get("corner", []):
            missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
            if missing:
                raise Refused(f"{path}: a [[corner]] has no {missing[0]}")
            corners[corner["name"]] = {
                "name": corner["name"],
                "process": corner["process"],
                "vdd": float(corner["vdd"]),
                "temp": float(corner["temp"]),
            }
    if not corners:
        raise Refused(f"{' and '.join(str(path) for path in paths)} list no corner")
    return corners


def supplies_of(spec):
    supplies = spec.get("at", {}).get("vdd")
    if supplies is None:
        return None
    if not isinstance(supplies, list) or not all(isinstance(vdd, (int, float)) for vdd in supplies):
        raise Refused(f"row {spec['name']}: at.vdd is not a list of numbers")
    return [float(vdd) for vdd in supplies]


def place(values, specs, corners, path):
    placed = {}
    for spec in specs:
        name = spec["name"]
        supplies = supplies_of(spec)
        entries = {}
        for entry in values.get(name, []):
            found = WHERE.match(entry["where"])
            if not found or found[1] not in corners:
                raise Refused(f"{path}: row {name} names {entry['where']!r}, which is no corner of the run")
            if (found[2] is None) != (supplies is None):
                raise Refused(f"{path}: row {name} gives {entry['where']!r}, and its supplies are {supplies or 'those of the corners'}")
            vdd = number(found[2], f"{path}, row {name}") if found[2] else corners[found[1]]["vdd"]
            key = (found[1], vdd)
            if key in entries:
                raise Refused(f"{path}: row {name} has two values at {found[1]} and {vdd:g} V")
            entries[key] = entry["value"]

        expected = [(corner, vdd) for corner in corners for vdd in (supplies or [corners[corner]["vdd"]])]
        for key in expected:
            if key not in entries:
                raise Refused(f"{path}: row {name} has no value at {key[0]} and {key[1]:g} V")
        for key in entries:
            if key not in expected:
                raise Refused(f"{path}: row {name} has a value at {key[0]} and {key[1]:g} V, which is not one of its supplies")
        placed[name] = entries
    return placed


def worst(entries, low, high):
    chosen = None
    for corner, value in entries:
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        margin = min(margins)
        if chosen is None or margin < chosen["margin"]:
            chosen = {"corner": corner, "value": value, "margin": margin}
    if chosen is None:
        raise Refused("no value to take the worst of")
    return chosen


def supply_rows(rows, placed, specs, corners):
    result = []
    for row in rows:
        spec = specs[row["name"]]
        supplies = supplies_of(spec) or sorted({corner["vdd"] for corner in corners.values()})
        low, high = row["limits"]
        for vdd in supplies:
            entries = [(corner, placed[row["name"]][(corner, vdd)]) for corner in corners if (corner, vdd) in placed[row["name"]]]
            found = worst(entries, low, high)
            result.append(found | {"row": row, "vdd": vdd, "stretch": bool(spec.get("stretch"))})
    return result


def figure_row(specs, figure):
    for spec in specs.values():
        if spec.get("figure") == figure:
            return spec["name"]
    raise Refused(f"no [[spec]] row takes the figure {figure}")


def read_report_json(path):
    try:
        return json.loads(datasheet.read_text(path))
    except json.JSONDecodeError as error:
        raise Refused(f"{path} is not JSON: {error}") from None


def lef_size(report, path):
    for item in report["checks"].get("lef", {}).get("items", []):
        if item.get("name") == "lna/size":
            return item["text"]
    raise Refused(f"{path} has no lna/size item under lef")


def checks_rows(report):
    rows = []
    for name, check in report["checks"].items():
        if not isinstance(check, dict) or "status" not in check:
            raise Refused(f"report.json: check {name} has no status")
        items = check.get("items", [])
        if not items:
            notes = check.get("notes", [])
            rows.append((name, "-", check["status"], notes[0] if notes else "-"))
        for item in items:
            rows.append((name, item.get("name", "-"), item.get("status", "-"), item.get("text", "-")))
    return rows


def parasitics(config):
    cells = [cell for cell in spec_files.read_toml(config).get("cell", []) if cell.get("name") == "lna"]
    return " with wire resistance" if cells and cells[0].get("parasitics") == "rc" else ""


def typical_parts(report):
    notes = report["checks"].get("spec", {}).get("notes", [])
    parts = [part for part in ("resistors", "capacitors") if f"{part} were typical in every run" in " ".join(notes)]
    return f", with typical {' and '.join(parts)}" if parts else ""


def pending_rows(report):
    spec = report["checks"].get("spec", {})
    return [(item["name"], item["pending"]) for item in spec.get("items", []) if item.get("pending")]


# netlist

def device_name(instance):
    if instance[:1] in "Xx" and instance[1:2].isalpha():
        return instance[1:]
    return instance


def group_of(name):
    base = name.split("_")[0]
    for candidate in (name, base, re.sub(r"\d+$", "", base)):
        if candidate in ROLES:
            return candidate
    return base


def read_devices(path):
    try:
        lines = lna_crosscheck.logical_lines(datasheet.read_text(path))
        body = lna_crosscheck.cell_lines(lines, "lna")
    except lna_crosscheck.Unjudged as error:
        raise Refused(f"{path}: {error}") from None
    header = next(line for line in lines if line.lower().split()[:2] == [".subckt", "lna"])
    if header.split()[2:] != PORTS:
        raise Refused(f"{path}: the ports of lna are {' '.join(header.split()[2:])}, not {' '.join(PORTS)}")

    groups = {}
    for line in body:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        plain = [word for word in words if "=" not in word]
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        name = device_name(words[0])
        group = group_of(name)
        model = plain[-1]
        where = f"{path}, {words[0]}"
        key = (group, model, sizes.get("w"), sizes.get("l"), sizes.get("ng"))
        entry = groups.setdefault(key, {
            "name": group,
            "model": model,
            "count": 0,
            "w": spice_microns(sizes.get("w"), where),
            "l": spice_microns(sizes.get("l"), where),
            "ng": sizes.get("ng", "-"),
        })
        entry["count"] += 1

    names = [entry["name"] for entry in groups.values()]
    missing = [name for name in REQUIRED if name not in names]
    if missing:
        raise Refused(f"{path}: .subckt lna lacks {', '.join(missing)}")
    known = [entry for name in ROLES for entry in groups.values() if entry["name"] == name]
    return known + [entry for entry in groups.values() if entry["name"] not in ROLES]


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# provenance of a committed file, against the commit of the run

def committed(path, commit):
    relative = Path(path).resolve().relative_to(ROOT) if Path(path).resolve().is_relative_to(ROOT) else None
    if relative is None:
        return f"`{path}`, outside the repository"
    if datasheet.git("rev-parse", "--verify", "--quiet", f"{commit}^{{commit}}").returncode != 0:
        raise Refused(f"commit {commit} is not in this repository")
    written = datasheet.git("log", "-1", "--format=%h", "--", str(relative)).stdout.strip()
    if not written:
        return f"`{relative}`, not committed"
    words = f"`{relative}` as committed at {written}"
    later = datasheet.git("rev-parse", commit).stdout.strip() != datasheet.git("rev-parse", written).stdout.strip()
    if later and datasheet.git("merge-base", "--is-ancestor", commit, written).returncode == 0:
        words += f", after the run's commit {commit}"
    if datasheet.git("diff", "--quiet", "HEAD", "--", str(relative)).returncode != 0:
        words += ", and changed in the working tree since"
    return words


# simulations

def run_all(tasks, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(task) for task in tasks]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


def check_supply(figures, expected, where):
    if not math.isclose(figures["isupply_ma"], expected, rel_tol=SUPPLY_TOLERANCE):
        raise Refused(
            f"{where}: the operating point draws {figures['isupply_ma']:.5g} mA, and the run's ac bench drew {expected:.5g} mA "
            "at the same corner, so the deck does not simulate what the run did"
        )


def run_source(spec, corner):
    folder = spec / "sp" / f"{corner['name']}_vdd_{corner['vdd']:g}"
    for name in ("run.sp", "cells.spice"):
        if not (folder / name).is_file():
            raise Refused(f"{folder / name} does not exist")
    return folder


class Simulations:
    def __init__(self, spec, placed, specs, work):
        self.spec = spec
        self.work = work
        self.kit = lna_rf.kit_folder()
        self.supply = placed[figure_row(specs, FIGURES["isupply"])]
        self.gain = placed[figure_row(specs, FIGURES["gain"])]

    def simulate(self, corner, analysis, label, deck, parameters, settings):
        source = run_source(self.spec, corner)
        head = lna_rf.run_head(source / "run.sp", corner)
        text = lna_rf.compose(lna_rf.DECKS / deck, head, parameters, settings)
        where = f"{analysis} at {corner['name']}"
        output, seconds = lna_rf.simulate(self.work / analysis / label, text, source / "cells.spice", self.kit, where)
        figures = lna_rf.printed(output, ["isupply_ma", "rfout_dc_v"], where)
        check_supply(figures, self.supply[(corner["name"], corner["vdd"])], where)
        return self.work / analysis / label, figures, seconds

    def stability(self, corner):
        settings = {"sp_start": f"{SWEEP['start']:g}", "sp_stop": f"{SWEEP['stop']:g}", "sp_per_decade": SWEEP["per_decade"]}
        folder, figures, seconds = self.simulate(corner, "stability", corner["name"], "wideband.sp", {}, settings)
        path = folder / "wideband.s2p"
        network = lna_rf.read_touchstone(path)
        lna_rf.check_band(network, path, SWEEP["start"], SWEEP["stop"], SWEEP["per_decade"])
        return lna_rf.stability(network, path) | {"corner": corner["name"], "seconds": seconds, "points": len(network.f), "file": path}

    def pulse(self, corner):
        parameters = {f"pulse_{key}": f"{PULSE[key]:g}" for key in ("v", "delay", "edge", "width")}
        settings = {"tran_step": f"{PULSE['step']:g}", "tran_stop": f"{PULSE['stop']:g}"}
        folder, figures, seconds = self.simulate(corner, "pulse", corner["name"], "pulse.sp", parameters, settings)
        time_points, rfout, _ = lna_rf.read_columns(folder / "pulse.dat", ["time", "v(rfout)", "v(rfin)"])
        end = PULSE["delay"] + 2 * PULSE["edge"] + PULSE["width"]
        try:
            result = lna_rf.ring_down(time_points, rfout, PULSE["delay"], end, PULSE["stop"], PULSE["tail"], PULSE["band"])
        except Refused as error:
            raise Refused(f"pulse at {corner['name']}: {error}") from None
        return result | {
            "corner": corner["name"],
            "seconds": seconds,
            "points": len(time_points),
            "rfout_dc": figures["rfout_dc_v"],
            "trace": (time_points, rfout - result["baseline"]),
        }

    def compression(self, corner, levels, label):
        hz = lna_rf.CARRIER_HZ
        words = [f"{lna_rf.amplitude(level):.6e}" for level in levels]
        settings = {
            # quoted, so that ngspice takes each amplitude as written and does not round it
            "amplitudes": "( " + " ".join(f'"{word}"' for word in words) + " )",
            "carrier": f"{hz:g}",
            "tran_step": f"{1 / (hz * COMPRESSION['points_per_period']):.6g}",
            # a quarter period past the last whole one, so that rounding the stop time never cuts the DFT short
            "tran_stop": f"{(COMPRESSION['settle_periods'] + COMPRESSION['periods'] + 0.25) / hz:.6g}",
        }
        folder, figures, seconds = self.simulate(corner, "compression", f"{corner['name']}_{label}", "compression.sp", {"carrier": f"{hz:g}"}, settings)

        gains, points, small = [], 0, None
        start = COMPRESSION["settle_periods"] / hz
        for index, word in enumerate(words):
            path = folder / f"level_{index}"
            time_points, rfout, rfin = lna_rf.read_columns(path, ["time", "v(rfout)", "v(rfin)"])
            try:
                output = lna_rf.fundamental(time_points, rfout, hz, start, COMPRESSION["periods"])
                source = lna_rf.fundamental(time_points, rfin, hz, start, COMPRESSION["periods"])
            except Refused as error:
                raise Refused(f"{path}: {error}") from None
            if output == 0 or source == 0:
                raise Refused(f"{path}: the fundamental at RFIN or RFOUT is zero")
            gains.append(20 * math.log10(abs(output) / float(word)))
            if small is None:
                small = 20 * math.log10(abs(output) / abs(source))
            points += len(time_points)

        where = f"compression at {corner['name']}, {label} sweep"
        bench = self.gain[(corner["name"], corner["vdd"])]
        if abs(small - bench) > GAIN_TOLERANCE_DB:
            raise Refused(
                f"{where}: RFOUT over RFIN at {levels[0]:g} dBm is {small:.3f} dB, and the run's ac bench gave {bench:.3f} dB, "
                f"more than {GAIN_TOLERANCE_DB:g} dB apart"
            )
        try:
            point, compressed = lna_rf.compression_point(levels, gains)
        except Refused as error:
            raise Refused(f"{where}: {error}") from None
        return {
            "corner": corner["name"],
            "levels": levels,
            "gains": gains,
            "compression": compressed,
            "p1db": point,
            "small": small,
            "bench": bench,
            "seconds": seconds,
            "points": points,
        }


def fine_levels(point):
    centre = round(point / COMPRESSION["fine_step"]) * COMPRESSION["fine_step"]
    count = round(2 * COMPRESSION["fine_span"] / COMPRESSION["fine_step"]) + 1
    return [COMPRESSION["reference_dbm"]] + [centre - COMPRESSION["fine_span"] + index * COMPRESSION["fine_step"] for index in range(count)]


def simulate_all(simulations, corners, jobs):
    for name in COMPRESSION_CORNERS:
        if name not in corners:
            raise Refused(f"the run has no corner {name} for the compression point")
    every = list(corners.values())
    timing = {}

    began = time.monotonic()
    stability = run_all([lambda corner=corner: simulations.stability(corner) for corner in every], jobs)
    timing["stability"] = time.monotonic() - began

    began = time.monotonic()
    pulses = run_all([lambda corner=corner: simulations.pulse(corner) for corner in every], jobs)
    timing["pulse"] = time.monotonic() - began

    began = time.monotonic()
    coarse_levels = [COMPRESSION["reference_dbm"]] + COMPRESSION["coarse"]
    coarse = run_all([lambda name=name: simulations.compression(corners[name], coarse_levels, "coarse") for name in COMPRESSION_CORNERS], jobs)
    fine = run_all(
        [lambda result=result: simulations.compression(corners[result["corner"]], fine_levels(result["p1db"]), "fine") for result in coarse],
        jobs,
    )
    timing["compression"] = time.monotonic() - began
    return {"stability": stability, "pulse": pulses, "coarse": coarse, "fine": fine, "timing": timing}


# figures

def footer(figure, run):
    figure.text(0.01, 0.01, f"commit {run['commit']}: {run['command']}", fontsize=6.5, color="0.35", ha="left", va="bottom")


def plot_pulses(pyplot, pulses, run, path):
    figure, axes = pyplot.subplots(figsize=(7.5, 4.0), dpi=100)
    colours = len(pyplot.rcParams["axes.prop_cycle"].by_key()["color"])
    for index, result in enumerate(pulses):
        time_points, level = result["trace"]
        style = "-" if index < colours else "--"
        axes.plot(time_points * 1e9, level * 1e3, style, linewidth=0.9, label=result["corner"])
    end = PULSE["delay"] + 2 * PULSE["edge"] + PULSE["width"]
    for edge in (PULSE["delay"], end):
        axes.axvline(edge * 1e9, color="0.6", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("RFOUT less its operating point (mV)")
    axes.grid(color="0.9")
    axes.legend(fontsize=6.5, ncols=3, loc="lower right")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, run)
    figure.savefig(path, format="png", metadata={"Software": None})
    pyplot.close(figure)


def plot_compression(pyplot, coarse, fine, run, path):
    figure, axes = pyplot.subplots(figsize=(7.5, 3.8), dpi=100)
    palette = pyplot.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, (first, second) in enumerate(zip(coarse, fine)):
        colour = palette[index]
        axes.plot(first["levels"][1:], first["compression"][1:], "o-", color=colour, markersize=3, linewidth=1, label=f"{first['corner']}, 1 dB steps")
        axes.plot(second["levels"][1:], second["compression"][1:], "s", color=colour, markersize=3, fillstyle="none", label=f"{second['corner']}, 0.25 dB steps")
    axes.axhline(1, color="tab:red", linestyle="--", linewidth=1)
    axes.set_xlabel("available power from the 50 Ohm source (dBm)")
    axes.set_ylabel("compression (dB)")
    axes.grid(color="0.9")
    axes.legend(fontsize=7.5, loc="upper left")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, run)
    figure.savefig(path, format="png", metadata={"Software": None})
    pyplot.close(figure)


# text

def value_text(value):
    return f"{value:.4g}"


def margin_text(margin):
    return f"{margin:+.3g}"


def status_text(margin, stretch):
    words = "met" if margin >= 0 else "missed"
    return f"{words} (stretch)" if stretch else words


def decibels(value):
    return 20 * math.log10(abs(value)) if value != 0 else float("-inf")


def degrees(value):
    return math.degrees(math.atan2(value.imag, value.real))


def seconds_text(seconds):
    return f"{seconds:.0f} s" if seconds >= 10 else f"{seconds:.1f} s"


def total_width(entry):
    if entry["w"] == "-":
        raise Refused(f"{entry['name']} has no width in the netlist")
    return entry["count"] * float(entry["w"])


def design_notes(path):
    text = datasheet.read_text(path)
    lines, fenced = [], False
    for line in text.rstrip("\n").splitlines():
        if line.startswith("```"):
            fenced = not fenced
        # the notes sit under a second-level heading, so their own headings go one level down
        lines.append("#" + line if line.startswith("#") and not fenced else line)
    return lines


def render(data):
    run, devices, corners = data["run"], data["devices"], data["corners"]
    groups = {entry["name"]: entry for entry in reversed(devices)}
    supplies = sorted({entry["vdd"] for entry in data["per_supply"]})
    nominal = sorted({corner["vdd"] for corner in corners.values()})
    simulated = data["simulated"]
    lines = [f"<!-- generated by `{data['invocation']}` -->", "# lna low-noise amplifier", ""]

    # design
    supply_name = data["names"]["isupply"]
    typical = data["placed"][supply_name].get(("tt_27", 1.2))
    lines += [
        "`lna` is an inductorless resistive-feedback low-noise amplifier for IHP SG13G2, for a duty-cycled receiver from 0.4 to 1.0 GHz. "
        f"It runs from {supplies[0]:g} to {supplies[-1]:g} V"
        + (f" and draws {typical:.3g} mA at tt_27 and 1.2 V" if typical is not None else "")
        + ". An `iref` instance biases it and wakes it from EN. "
        "It is specified at 868 MHz from a 50 Ohm source with 100 fF on RFOUT, "
        f"on the {data['netlist_kind']}{data['parasitics']}, at the {len(corners)} corners of the sign-off run.",
        "",
        "## Pins",
        "",
        "| Pin | Type | Function |",
        "|---|---|---|",
    ]
    for pin, kind, function in PINS:
        if pin == "VDD":
            function = f"supply, {supplies[0]:g} to {supplies[-1]:g} V, {nominal[0]:g} V nominal"
        lines.append(f"| {pin} | {kind} | {function} |")

    # circuit
    mn, mp, mb2, mb3 = groups["MN"], groups["MP"], groups["MB2"], groups["MB3"]
    lines += [
        "",
        "## Circuit",
        "",
        f"MN and MP carry one current and both amplify RFIN. MN's gate is RFIN itself, and MP's gate PGATE follows RFIN through CC. "
        "RF, from RFOUT to RFIN, carries no dc current, so RFOUT rests at MN's VGS. "
        f"X1 sources its current into MB1, MB2 ({mb2['count']} units of MB1's size) copies it into the PMOS diode MB3, "
        f"and MP ({mp['count']} units of MB3's size) takes MB3's gate voltage through RB. "
        f"MN is {mn['count']} units, {total_width(mn):.5g} um wide in all, and MP {total_width(mp):.5g} um. "
        "MEN holds PB at VDD while EN is low, which turns MP off.",
        "",
        "| Device | Type | Instances | W (um) | L (um) | Fingers | Role |",
        "|---|---|---|---|---|---|---|",
    ]
    for entry in devices:
        lines.append(
            f"| {entry['name']} | {entry['model']} | {entry['count']} | {entry['w']} | {entry['l']} | {entry['ng']} | {ROLES.get(entry['name'], '-')} |"
        )
    lines += ["", f"W, L and the finger count are per instance, as in `{data['netlist_path']}`, {data['netlist_match']}."]

    # specification
    names = data["names"]
    lines += [
        "",
        "## Specification",
        "",
        f"`{run['command']}` at commit {run['commit']} (signoff {run['version']}) ended with the verdict {run['verdict']}. "
        f"Its checks are below. The rows were measured at the {len(corners)} corners of `{data['limits_path']}` "
        f"({', '.join(corners)}){data['typical']}, on the {data['netlist_kind']}.",
        "",
        "| Check | Item | Status | Result |",
        "|---|---|---|---|",
    ]
    lines += [f"| {check} | {item} | {status} | {text} |" for check, item, status, text in data["checks"]]
    for name, text in data["pending"]:
        lines += ["", f"Row {name} is pending in the run, which records: {text}."]

    lines += [
        "",
        "The table gives each row's worst value over the corners at each supply, with its corner and its margin to the limit, "
        "positive when the row is met. Stretch rows are printed by signoff and gate nothing.",
        "",
        "| Row | Measures | Limit | VDD (V) | Worst | Unit | At | Margin | Status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    previous = None
    for entry in data["per_supply"]:
        row = entry["row"]
        named = row["name"] != previous
        previous = row["name"]
        lines.append(
            f"| {row['name'] if named else ''} | {row['Row'] if named else ''} | {row['Limit'] if named else ''} | {entry['vdd']:g} | "
            f"{value_text(entry['value'])} | {row['Unit']} | {entry['corner']} | {margin_text(entry['margin'])} | {status_text(entry['margin'], entry['stretch'])} |"
        )

    # every corner
    single = [names["wake"], names["off"]]
    lines += [
        "",
        "## Rows at every corner",
        "",
        "Values outside their limit are in bold. The wake and off-current rows are in the section on EN.",
    ]
    for vdd in supplies:
        rows = [row for row in data["rows"] if row["name"] not in single and any(key[1] == vdd for key in data["placed"][row["name"]])]
        if not rows:
            continue
        header = [f"{row['name']} ({row['Unit']}{', stretch' if data['specs'][row['name']].get('stretch') else ''})" for row in rows]
        lines += ["", f"### {vdd:g} V", "", "| Corner | " + " | ".join(header) + " |", "|---|" + "---|" * len(rows)]
        for corner in corners:
            cells = []
            for row in rows:
                value = data["placed"][row["name"]][(corner, vdd)]
                low, high = row["limits"]
                inside = (low is None or value >= low) and (high is None or value <= high)
                cells.append(value_text(value) if inside else f"**{value_text(value)}**")
            lines.append(f"| {corner} | " + " | ".join(cells) + " |")

    # s-parameters
    lines += [
        "",
        "## S-parameters at 868 MHz",
        "",
        f"These are the two-port S-parameters with 50 Ohm ports behind 1 nF at {nominal[0]:g} V, "
        f"from the Touchstone files that the sp bench of the run wrote. Port 1 is RFIN and port 2 is RFOUT, with no load of its own.",
        "",
        "| Corner | S11 (dB) | S11 (deg) | S21 (dB) | S21 (deg) | S12 (dB) | S12 (deg) | S22 (dB) | S22 (deg) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, s in data["carrier"]:
        cells = []
        for value in (s[0, 0], s[1, 0], s[0, 1], s[1, 1]):
            cells += [f"{decibels(value):.2f}", f"{degrees(value):.1f}"]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")

    # stability
    stability = simulated["stability"]
    lowest_k = lna_rf.least_over(stability, "k")
    lowest_mu = lna_rf.least_over(stability, "mu")
    unstable = [result["corner"] for result in stability if result["mu"] <= 1]
    points = stability[0]["points"]
    lines += [
        "",
        "## Stability",
        "",
        "This section and the two after it were simulated by `datasheet.py --block lna` itself, "
        f"on the netlists that the run at commit {run['commit']} extracted and simulated. "
        f"The same two-port is simulated again from {SWEEP['start'] / 1e6:g} MHz to {SWEEP['stop'] / 1e9:g} GHz, "
        f"{SWEEP['per_decade']} points a decade ({points} points), with ngspice `sp` on the extracted netlist of each corner's sp run at {nominal[0]:g} V "
        f"(`benches/lna/datasheet/wideband.sp`, written to a Touchstone file). "
        "The Rollett factor K is scikit-rf's `Network.stability`. scikit-rf 2.2.0 has no mu, so the Edwards-Sinsky factor "
        "mu = (1 - |S11|^2) / (|S22 - D S11*| + |S12 S21|) is computed from the same S-parameters. "
        "The two-port is unconditionally stable where mu exceeds 1.",
        "",
        "| Corner | Least K | At (GHz) | abs(D) there | Least mu | At (GHz) |",
        "|---|---|---|---|---|---|",
    ]
    for result in stability:
        lines.append(
            f"| {result['corner']} | {result['k']:.3f} | {result['k_hz'] / 1e9:.3g} | {result['delta_at_k']:.3f} | {result['mu']:.3f} | {result['mu_hz'] / 1e9:.3g} |"
        )
    verdict = (
        f"mu stays above 1 at every corner, so the amplifier is unconditionally stable between 50 Ohm ports."
        if not unstable
        else f"mu falls to 1 or below at {len(unstable)} of {len(stability)} corners, so there the amplifier is only conditionally stable, "
        "and some passive source or load impedance gives a reflection gain above 1 at the other port."
    )
    lines += [
        "",
        f"The least K is {lowest_k['k']:.3f} at {lowest_k['k_hz'] / 1e9:.3g} GHz ({lowest_k['corner']}) and the least mu {lowest_mu['mu']:.3f} "
        f"at {lowest_mu['mu_hz'] / 1e9:.3g} GHz ({lowest_mu['corner']}). {verdict} "
        f"The {len(stability)} runs took {seconds_text(sum(result['seconds'] for result in stability))} of ngspice time.",
    ]

    # pulse
    pulses = simulated["pulse"]
    settled = [result for result in pulses if result["settled"]]
    lines += [
        "",
        "## Pulse response",
        "",
        f"A {PULSE['v'] * 1e3:g} mV pulse, {PULSE['width'] * 1e9:g} ns long with {PULSE['edge'] * 1e12:g} ps edges, starts "
        f"{PULSE['delay'] * 1e9:g} ns after the operating point on the 50 Ohm source, which reaches RFIN through 1 nF, with 100 fF on RFOUT "
        f"(`benches/lna/datasheet/pulse.sp`, at {nominal[0]:g} V). The transient runs to {PULSE['stop'] * 1e9:g} ns with a {PULSE['step'] * 1e12:g} ps step. "
        f"The final level is the mean of RFOUT over the last {PULSE['tail'] * 1e9:g} ns, and the settling time runs from the end of the pulse's falling edge "
        f"until RFOUT stays within {PULSE['band'] * 100:g}% of the peak about that level. "
        f"A response still outside that band in the last {PULSE['tail'] * 1e9:g} ns does not ring down within the window. "
        "The overshoot is RFOUT's largest swing past its final level, opposite to the peak, in % of the peak.",
        "",
        "| Corner | RFOUT at rest (V) | Peak (mV) | Peak after pulse start (ns) | Overshoot (%) | Settling (ns) | Final less rest (mV) | Rings down |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for result in pulses:
        settle = f"{result['settle'] * 1e9:.2f}" if result["settled"] else "-"
        lines.append(
            f"| {result['corner']} | {result['rfout_dc']:.4f} | {result['peak'] * 1e3:.2f} | {result['peak_time'] * 1e9:.2f} | "
            f"{100 * result['overshoot']:.1f} | {settle} | {result['final'] * 1e3:.3f} | {'yes' if result['settled'] else 'no'} |"
        )
    total = sum(result["seconds"] for result in pulses)
    steps = sum(result["points"] for result in pulses)
    longest = max(settled, key=lambda result: result["settle"]) if settled else None
    summary = f"RFOUT rings down within the window at {len(settled)} of {len(pulses)} corners"
    if longest:
        summary += f", the slowest in {longest['settle'] * 1e9:.2f} ns ({longest['corner']})"
    lines += [
        "",
        summary + ". "
        f"The {len(pulses)} runs took {seconds_text(total)} of ngspice time for {steps} time points, {1e3 * total / steps:.0f} ms a point with the operating point and the netlist's loading included.",
        "",
        f"![RFOUT after a {PULSE['v'] * 1e3:g} mV pulse at every corner, {run['commit']}](lna-pulse.png)",
        "",
        "The dashed lines mark the start of the pulse and the end of its falling edge.",
    ]

    # compression
    coarse, fine = simulated["coarse"], simulated["fine"]
    periods = COMPRESSION["periods"]
    lines += [
        "",
        "## Compression",
        "",
        f"A sine at 868 MHz on the 50 Ohm source is simulated at {nominal[0]:g} V for {COMPRESSION['settle_periods'] + periods} periods at each level, "
        f"{COMPRESSION['points_per_period']} steps a period, each level a transient of its own from the operating point (`benches/lna/datasheet/compression.sp`). "
        f"The fundamental of RFOUT is taken by a DFT over the last {periods} whole periods. The level is the power available from the source, "
        f"and the small-signal gain is that at {COMPRESSION['reference_dbm']:g} dBm. "
        f"The first sweep runs from {COMPRESSION['coarse'][0]:g} to {COMPRESSION['coarse'][-1]:g} dBm in 1 dB steps, and the second "
        f"in {COMPRESSION['fine_step']:g} dB steps over {COMPRESSION['fine_span']:g} dB either side of the first sweep's point. "
        "Each input 1 dB compression point is interpolated linearly between the two levels around it. "
        "The ratio of RFOUT to RFIN at the small-signal level is set beside the ac bench's gain at the same corner as a check of the method.",
        "",
        "| Corner | P1dB, 1 dB steps (dBm) | P1dB, 0.25 dB steps (dBm) | Difference (dB) | RFOUT over RFIN, transient (dB) | Gain of the ac bench (dB) |",
        "|---|---|---|---|---|---|",
    ]
    for first, second in zip(coarse, fine):
        lines.append(
            f"| {first['corner']} | {first['p1db']:.2f} | {second['p1db']:.2f} | {second['p1db'] - first['p1db']:+.2f} | {first['small']:.3f} | {first['bench']:.3f} |"
        )
    seconds = sum(result["seconds"] for result in coarse + fine)
    lines += [
        "",
        f"The {len(coarse) + len(fine)} sweeps took {seconds_text(seconds)} of ngspice time.",
        "",
        f"![Compression against available power at {', '.join(result['corner'] for result in coarse)}, {run['commit']}](lna-compression.png)",
    ]

    # enable
    wake, off = data["placed"][names["wake"]], data["placed"][names["off"]]
    wake_row = next(row for row in data["rows"] if row["name"] == names["wake"])
    off_row = next(row for row in data["rows"] if row["name"] == names["off"])
    highest = max(corners, key=lambda corner: off[(corner, corners[corner]["vdd"])])
    slowest = max(corners, key=lambda corner: wake[(corner, corners[corner]["vdd"])])
    lines += [
        "",
        "## Enable and off current",
        "",
        f"With EN low the cell draws only leakage, and after EN rises it takes the wake time to settle ({wake_row['Row']}). "
        f"Both come from the wake bench of the run at {nominal[0]:g} V. The off current is at most {off[(highest, corners[highest]['vdd'])]:.4g} {off_row['Unit']} "
        f"({highest}) and the wake time at most {wake[(slowest, corners[slowest]['vdd'])]:.4g} {wake_row['Unit']} ({slowest}). Values outside their limit are in bold.",
        "",
        f"| Corner | Off current ({off_row['Unit']}) | Wake time ({wake_row['Unit']}) |",
        "|---|---|---|",
    ]
    for corner in corners:
        key = (corner, corners[corner]["vdd"])
        cells = []
        for row, table in ((off_row, off), (wake_row, wake)):
            low, high = row["limits"]
            inside = (low is None or table[key] >= low) and (high is None or table[key] <= high)
            cells.append(value_text(table[key]) if inside else f"**{value_text(table[key])}**")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")

    # design notes
    lines += ["", "## Design notes", ""]
    if data["design"] is not None:
        lines += [f"<!-- begin of the design notes, {data['design_path']} -->", ""] + data["design"] + ["", "<!-- end of the design notes -->"]
    else:
        lines += ["<!-- the design notes go here, from the file given to --design -->", "", "No design notes were given."]

    # layout
    area = data["area"]
    lines += [
        "",
        "## Layout",
        "",
        f"The layout measures {data['lef_size']}" + (f" ({area:.0f} um2)" if area else "") + ", as the LEF of the run gives it.",
        "",
        "![lna layout](lna-layout.png)",
        "",
        f"Drawn by `make picture` (`scripts/layout_png.py`), the picture is {data['layout_source']}.",
    ]
    return "\n".join(lines) + "\n"


# command

def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="datasheet.py --block lna")
    parser.add_argument("--block", choices=["iref", "lna"], default="lna")
    parser.add_argument("run", nargs="?", type=Path, default=Path("build/signoff/lna"), help="folder of the whole sign-off run")
    parser.add_argument("--spec", type=Path, help="the run's spec folder, when it is not RUN/spec")
    parser.add_argument("--report", type=Path, help="the run's report.json, when it is not RUN/report.json")
    parser.add_argument("--limits", type=Path, default=Path("signoff/lna.limits.toml"))
    parser.add_argument("--config", type=Path, default=Path("signoff/lna.toml"))
    parser.add_argument("--netlist", type=Path, default=Path("cells/lna.spice"))
    parser.add_argument("--layout-picture", type=Path, default=Path("docs/lna-layout.png"))
    parser.add_argument("--design", type=Path, help="notes to include under Design notes")
    parser.add_argument("--out", type=Path, default=Path("docs"))
    parser.add_argument("--work", type=Path, default=Path("build/datasheet/lna"), help="folder for the decks and results of the own runs")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--commit", required=True, help="commit of the sign-off run")
    parser.add_argument("--command", required=True, help="command of the sign-off run")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    return args


def gather(args):
    spec = args.spec or args.run / "spec"
    report_path = args.report or args.run / "report.json"

    values = datasheet.read_values(spec / "values.csv")
    table = datasheet.read_table(spec / "table.md")
    report = datasheet.read_report(report_path)
    raw = read_report_json(report_path)
    locked = datasheet.read_specs(args.limits)
    own = datasheet.read_specs(args.config)
    rows = datasheet.join_rows(table, values, report, locked, own, args.limits)
    specs = {spec_row["name"]: spec_row for spec_row in own + locked}
    corners = read_corners(args.limits, args.config)
    placed = place(values, [specs[row["name"]] for row in rows], corners, spec / "values.csv")
    names = {key: figure_row(specs, figure) for key, figure in FIGURES.items()}
    for key, name in names.items():
        if not any(row["name"] == name for row in rows):
            raise Refused(f"{spec / 'table.md'} has no row {name}")

    carrier = []
    for corner in corners.values():
        path = spec / "sp" / f"{corner['name']}_vdd_{corner['vdd']:g}" / "lna.s2p"
        carrier.append((corner["name"], lna_rf.parameters_at(lna_rf.read_touchstone(path), path)))

    devices = read_devices(args.netlist)
    inputs = raw.get("inputs", {})
    resolved = args.netlist.resolve()
    relative = str(resolved.relative_to(ROOT)) if resolved.is_relative_to(ROOT) else str(args.netlist)
    if relative not in inputs:
        match = f"which the run's report does not list among its inputs"
    elif inputs[relative] == sha256(args.netlist):
        match = "the netlist of the run"
    else:
        match = "which has changed since the run"

    return {
        "values": values,
        "rows": rows,
        "specs": specs,
        "corners": corners,
        "placed": placed,
        "names": names,
        "per_supply": supply_rows(rows, placed, specs, corners),
        "carrier": carrier,
        "devices": devices,
        "netlist_path": args.netlist,
        "netlist_match": match,
        "checks": checks_rows(raw),
        "typical": typical_parts(raw),
        "parasitics": parasitics(args.config),
        "pending": pending_rows(raw),
        "lef_size": lef_size(raw, report_path),
        "area": report["figures"].get("lna.area_um2"),
        "limits_path": args.limits,
        "netlist_kind": "netlist extracted from the layout"
        if all(entry["netlist"] == "layout" for entries in values.values() for entry in entries)
        else "schematic netlist",
        "run": {"commit": args.commit, "command": args.command, "version": report["version"], "verdict": report["verdict"]},
        "spec": spec,
    }


def main(argv):
    args = parse_arguments(argv)
    began = time.monotonic()
    try:
        data = gather(args)
        data["design"] = design_notes(args.design) if args.design else None
        data["design_path"] = args.design
        if not args.layout_picture.is_file():
            raise Refused(f"{args.layout_picture} does not exist; `make picture` draws it")
        data["layout_source"] = committed(args.layout_picture, args.commit)

        try:
            import matplotlib
        except ImportError:
            raise Refused(f"matplotlib is missing from {sys.executable}; build/venv/bin/python runs this script") from None
        matplotlib.use("Agg")
        from matplotlib import pyplot

        simulations = Simulations(data["spec"], data["placed"], data["specs"], args.work)
        data["simulated"] = simulate_all(simulations, data["corners"], args.jobs)
        data["invocation"] = datasheet.invocation(argv)

        args.out.mkdir(parents=True, exist_ok=True)
        run = data["run"]
        own_run = {"commit": run["commit"], "command": f"datasheet.py --block lna on the extracted netlist of {run['command']}"}
        plot_pulses(pyplot, data["simulated"]["pulse"], own_run, args.out / "lna-pulse.png")
        plot_compression(pyplot, data["simulated"]["coarse"], data["simulated"]["fine"], own_run, args.out / "lna-compression.png")
        picture = args.out / "lna-layout.png"
        if not picture.exists() or not picture.samefile(args.layout_picture):
            shutil.copyfile(args.layout_picture, picture)
        (args.out / "lna.md").write_text(render(data), encoding="utf-8")
    except (Refused, OSError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1

    simulated = data["simulated"]
    print(f"datasheet.py: {args.out / 'lna.md'}")
    for result in simulated["stability"]:
        print(
            f"datasheet.py: stability {result['corner']}: least K {result['k']:.4f} at {result['k_hz'] / 1e9:.4g} GHz, "
            f"least mu {result['mu']:.4f} at {result['mu_hz'] / 1e9:.4g} GHz, {result['seconds']:.1f} s"
        )
    for result in simulated["pulse"]:
        settle = f"settles in {result['settle'] * 1e9:.3f} ns" if result["settled"] else "does not settle within the window"
        print(
            f"datasheet.py: pulse {result['corner']}: peak {result['peak'] * 1e3:.3f} mV, overshoot {100 * result['overshoot']:.2f}%, "
            f"{settle}, {result['points']} points in {result['seconds']:.1f} s"
        )
    for first, second in zip(simulated["coarse"], simulated["fine"]):
        print(
            f"datasheet.py: compression {first['corner']}: P1dB {first['p1db']:.3f} dBm in 1 dB steps, {second['p1db']:.3f} dBm in "
            f"{COMPRESSION['fine_step']:g} dB steps, small-signal RFOUT/RFIN {first['small']:.3f} dB against {first['bench']:.3f} dB, "
            f"{first['seconds'] + second['seconds']:.1f} s"
        )
    timing = simulated["timing"]
    print(
        f"datasheet.py: wall time {time.monotonic() - began:.0f} s, stability {timing['stability']:.0f} s, "
        f"pulse {timing['pulse']:.0f} s, compression {timing['compression']:.0f} s"
    )
    return 0
