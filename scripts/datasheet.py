import argparse
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import spec_files
from spec_files import Refused, number

ROOT = Path(__file__).resolve().parents[1]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
PORTS = ["VDD", "VSS", "EN", "IOUT"]
SUPPLIES = [1.08, 1.2, 1.32]
BLOCKS = ["iref", "lna"]
COMPLIANCE_CORNERS = [("tt_27", "tt", 27), ("ss_m40", "ss", -40), ("ff_125", "ff", 125)]
COMPLIANCE_SUPPLIES = [1.08, 1.2]
COMPLIANCE_REFERENCE = 0.5
FIGURE = re.compile(r"^(\w+) = (\S+)$")
LIMIT_PART = re.compile(r"^at (least|most) (\S+)$")
ELEMENT_VALUE = re.compile(r"sg13_\w+|rppd|[\d.]+(e[+-]?\d+)?[a-z]*", re.I)

PINS = [
    ("VDD", "power", "supply, 1.08 to 1.32 V"),
    ("VSS", "ground", "return of the reference, the substrate and every guard ring"),
    ("EN", "input", "at VDD the reference runs; at VSS it draws only leakage"),
    ("IOUT", "output", "sources the reference current into a load returned to VSS"),
]

ROLES = {
    "MN1": "reference transistor, its VGS sits across RREF",
    "RREF": "reference resistor, rppd",
    "MN2": "loop transistor, feeds RREF from the mirror",
    "MP1": "mirror input, diode on PG",
    "MP2": "mirror branch into MN1",
    "MP3": "output branch to IOUT",
    "MCP": "compensation on PG",
    "MCD": "compensation on ND, the dominant pole",
    "MENP": "EN inverter",
    "MENN": "EN inverter",
    "MEN1": "holds PG at VDD while EN is low",
    "MEN2": "holds ND at VSS while EN is low",
    "MEN3": "holds NX at VSS while EN is low",
    "MEN4": "opens the start-up path while EN is low",
    "MSP": "start-up sense on ND",
    "MSN": "start-up sense on NX",
    "MSU": "start-up pull-down on PG",
}


def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise Refused(f"{path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise Refused(f"{path} cannot be read: {error}") from None


def markdown_tables(text):
    tables, current = [], None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("|") and line.endswith("|"):
            cells = [cell.strip() for cell in line[1:-1].split("|")]
            if current is None:
                current = {"header": cells, "rows": []}
                tables.append(current)
            elif not all(set(cell) <= set("-: ") for cell in cells):
                current["rows"].append(cells)
        else:
            current = None
    return tables


def find_table(text, header, path):
    for table in markdown_tables(text):
        if table["header"][: len(header)] == header:
            for index, row in enumerate(table["rows"], start=1):
                if len(row) != len(table["header"]):
                    raise Refused(f"{path}: row {index} of the table {' | '.join(header)} has {len(row)} cells, not {len(table['header'])}")
            return table["rows"]
    raise Refused(f"{path} has no table with the columns {' | '.join(header)}")


def read_values(path):
    values = {}
    for at, row, where, value, unit, netlist in spec_files.lines(path):
        if not row or not where:
            raise Refused(f"{at} has no row or no corner")
        values.setdefault(row, []).append({"where": where, "value": number(value, at), "unit": unit, "netlist": netlist})
    if not values:
        raise Refused(f"{path} holds no values")
    return values


def value_at(values, row, where):
    found = [entry["value"] for entry in values.get(row, []) if entry["where"] == where]
    return found[0] if len(found) == 1 else None


def read_table(path):
    rows = []
    for cells in find_table(read_text(path), TABLE_HEADER, path):
        row = dict(zip(TABLE_HEADER, cells))
        at = f"{path}: row {row['Row']!r}"
        for column in ("Worst", "Least", "Greatest"):
            row[column.lower()] = number(row[column], f"{at}, column {column}")
        row["limits"] = parse_limit(row["Limit"], at)
        rows.append(row)
    if not rows:
        raise Refused(f"{path}: the table of rows is empty")
    return rows


def parse_limit(text, where):
    low = high = None
    for part in text.split(","):
        found = LIMIT_PART.match(part.strip())
        if not found:
            raise Refused(f"{where}: limit {text!r} is not of the form 'at least A, at most B'")
        if found[1] == "least":
            low = number(found[2], where)
        else:
            high = number(found[2], where)
    return low, high


def read_report(path):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise Refused(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict):
        raise Refused(f"{path} does not hold an object")
    for key in ("verdict", "checks", "figures"):
        if key not in report:
            raise Refused(f"{path} has no {key}")
    spec = report["checks"].get("spec") if isinstance(report["checks"], dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise Refused(f"{path} has no spec check with items")
    statuses = {}
    for item in spec["items"]:
        if not isinstance(item, dict) or "name" not in item or "status" not in item:
            raise Refused(f"{path}: a spec item has no name or no status")
        statuses[item["name"]] = item["status"]
    return {
        "verdict": report["verdict"],
        "version": report.get("version", "unknown"),
        "statuses": statuses,
        "figures": report["figures"],
    }


def read_specs(path):
    config = spec_files.read_toml(path)
    specs = []
    for spec in config.get("spec", []):
        if not spec.get("name") or not spec.get("about"):
            raise Refused(f"{path}: a [[spec]] row has no name or no about")
        for key in ("min", "max"):
            if key in spec and not isinstance(spec[key], (int, float)):
                raise Refused(f"{path}: row {spec['name']} has no number for {key}")
        specs.append(spec)
    return specs


# the table names its rows by their about text, so the rows are joined on it
def join_rows(table, values, report, locked, own, limits_path):
    by_about = {}
    for spec in locked + own:
        by_about.setdefault(spec["about"], spec)
    for spec in locked:
        if spec["name"] not in values:
            raise Refused(f"row {spec['name']} of {limits_path} has no value in values.csv")
        if not any(row["Row"] == spec["about"] for row in table):
            raise Refused(f"row {spec['name']} of {limits_path} is not in table.md")

    joined = []
    for row in table:
        spec = by_about.get(row["Row"])
        if spec is None:
            raise Refused(f"table.md row {row['Row']!r} matches no [[spec]] row of the limits or the configuration")
        name = spec["name"]
        if name not in values:
            raise Refused(f"row {name} of table.md has no value in values.csv")
        for key, limit in zip(("min", "max"), row["limits"]):
            wanted = spec.get(key)
            if (wanted is None) != (limit is None) or (wanted is not None and not math.isclose(wanted, limit)):
                raise Refused(f"row {name}: table.md gives the limit {row['Limit']!r}, and the limits give {key} = {wanted}")

        found = [entry["value"] for entry in values[name]]
        if not (math.isclose(min(found), row["least"], rel_tol=1e-3) and math.isclose(max(found), row["greatest"], rel_tol=1e-3)):
            raise Refused(f"row {name}: values.csv runs from {min(found):g} to {max(found):g}, and table.md from {row['Least']} to {row['Greatest']}")
        figure = report["figures"].get(f"spec.{name}")
        if not isinstance(figure, (int, float)) or not math.isclose(figure, row["worst"], rel_tol=1e-3):
            raise Refused(f"row {name}: report.json gives {figure!r} for spec.{name}, and table.md {row['Worst']}")
        status = report["statuses"].get(name)
        if status is None and not spec.get("stretch"):
            raise Refused(f"row {name} has no spec item in report.json")
        if status is not None and (status == "pass") != row["Status"].startswith("met"):
            raise Refused(f"row {name}: report.json says {status} and table.md {row['Status']}")

        low, high = row["limits"]
        margins = []
        if low is not None:
            margins.append(row["least"] - low)
        if high is not None:
            margins.append(high - row["greatest"])
        joined.append(row | {"name": name, "margin": min(margins), "locked": spec in locked})
    return joined


def read_budget(path):
    text = read_text(path)
    found = re.search(r"the target is (\d+(?:\.\d+)?) mV", text)
    if not found:
        raise Refused(f"{path} does not state its target")
    target = number(found[1], path)
    under = find_table(text, ["Device", "Runs under target", "Smallest margin (mV)", "At"], path)
    source = re.search(r"^Written by .* from `([^`]+)`", text, re.M)

    # every corner section, for the largest margin of each device
    margins = {}
    sections = re.split(r"^## ", text, flags=re.M)
    for section in sections:
        title = re.match(r"(\w+) at ([\d.]+) V\n", section)
        if not title:
            continue
        for cells in find_table(section, ["Device", "Type", "Role"], f"{path} section {title[1]} at {title[2]} V"):
            if cells[2] != "bias":
                continue
            margin = number(cells[7], f"{path} section {title[1]} at {title[2]} V, {cells[0]}")
            margins.setdefault(cells[0], []).append((margin, f"{title[1]} at {title[2]} V"))

    groups = {}
    for device, runs, smallest, at in under:
        group = device.split("_")[0]
        if device not in margins:
            raise Refused(f"{path}: {device} is under target but in no corner section")
        largest = max(margins[device])
        entry = groups.setdefault(group, {"devices": [], "runs": runs, "smallest": (number(smallest, path), at), "largest": largest})
        entry["devices"].append(device)
        entry["smallest"] = min(entry["smallest"], (number(smallest, path), at))
        entry["largest"] = max(entry["largest"], largest)
    if not margins:
        raise Refused(f"{path} has no corner sections")
    typical = find_table(sections_named(sections, "tt_27 at 1.2 V", path), ["Device", "Type", "Role"], path)
    return {"target": target, "groups": groups, "typical": typical, "source": source[1] if source else None}


def sections_named(sections, title, path):
    for section in sections:
        if section.startswith(title + "\n"):
            return section
    raise Refused(f"{path} has no section {title}")


def read_mc(path):
    text = read_text(path)
    run = {key: value.strip("`") for key, value in find_table(text, ["Run", "Value"], path)}
    results = dict(find_table(text, ["Figure", "Value"], path))
    for key in ("command", "samples", "corner"):
        if key not in run:
            raise Refused(f"{path}: the run table has no {key}")
    figures = {}
    for key in ("mean", "sigma", "sigma/mean", "least", "greatest"):
        if key not in results:
            raise Refused(f"{path}: the results table has no {key}")
        figures[key] = number(results[key].split()[0], f"{path}, {key}")
    return {"run": run, "figures": figures, "results": results}


def read_crossings(values, path):
    if "iout" not in values:
        raise Refused(f"{path} has no iout row")
    table = {}
    for entry in values["iout"]:
        found = re.fullmatch(r"(\w+) vdd=([\d.]+)", entry["where"])
        if not found:
            raise Refused(f"{path}: {entry['where']!r} does not name a corner and a VDD")
        table.setdefault(found[1], {})[float(found[2])] = entry["value"]
    for corner, row in table.items():
        if sorted(row) != SUPPLIES:
            raise Refused(f"{path}: {corner} has IOUT at {sorted(row)} V, not at {SUPPLIES} V")
    return table


def read_netlist(path):
    text = read_text(path)
    header = re.search(r"^\.subckt iref (.+)$", text, re.M | re.I)
    if not header or header[1].split() != PORTS:
        raise Refused(f"{path}: iref's ports are not {' '.join(PORTS)}")
    groups = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        name = fields[0][1:]
        model = next((field for field in fields if field.startswith(("sg13_", "rppd"))), None)
        sizes = dict(field.split("=", 1) for field in fields if "=" in field)
        group = re.sub(r"_?\d+$", "", name) if name.startswith("RREF") else name.split("_")[0]
        if group not in ROLES:
            raise Refused(f"{path}: {name} has no role in the datasheet")
        entry = groups.setdefault(group, {"model": model, "count": 0, "w": sizes.get("w"), "l": sizes.get("l"), "ng": sizes.get("ng", "-")})
        entry["count"] += 1
    missing = set(ROLES) - set(groups)
    if missing:
        raise Refused(f"{path} lacks {', '.join(sorted(missing))}")
    return groups


def git(*arguments):
    try:
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise Refused("git is not installed, and the datasheet names the commit of every report") from None
    return done


# the reports are committed files, so their commit comes from git, and a netlist that changed since then is named
def provenance(path, commit):
    relative = os.path.relpath(Path(path).resolve(), ROOT)
    if relative.startswith(".."):
        return f"`{path}`, outside the repository"
    resolved = git("rev-parse", "--verify", "--quiet", f"{commit}^{{commit}}")
    if resolved.returncode != 0:
        raise Refused(f"commit {commit} is not in this repository")
    last = git("log", "-1", "--format=%h", commit, "--", relative)
    if last.returncode != 0:
        raise Refused(f"git log of {relative} failed: {last.stderr.strip()}")
    written = last.stdout.strip()
    if not written:
        return f"`{relative}` is not committed at {commit}"
    dirty = git("diff", "--quiet", commit, "--", relative).returncode != 0
    moved = git("diff", "--quiet", written, commit, "--", "cells/iref.spice").returncode != 0
    words = f"`{relative}` as written at commit {written}"
    if moved:
        words += f", before the netlist of {commit}"
    if dirty:
        words += f", and changed since {commit}"
    return words


# the Monte Carlo report names the commit of its own run, which may come after the sign-off run
def mc_provenance(path, mc, commit):
    own = mc["run"].get("commit")
    if not own:
        return provenance(path, commit)
    if git("rev-parse", "--verify", "--quiet", f"{own}^{{commit}}").returncode != 0:
        raise Refused(f"{path} names commit {own}, which is not in this repository")
    words = f"`{path}` from its run at commit {own}"
    if git("diff", "--quiet", own, commit, "--", "cells/iref.spice").returncode != 0:
        words += f", whose netlist differs from that of {commit}"
    else:
        words += f", whose netlist is that of {commit}"
    return words


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Refused("PDK_ROOT is not set, and the compliance runs need the kit's models")
    return Path(root)


def compose_deck(deck, process, temp, vdd):
    body = read_text(deck).splitlines()[1:]
    models = kit_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    head = [
        f"* run at {process}, {vdd:g} V, {temp} C",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_typ",
        f".temp {temp}",
        f".param vdd={vdd:g}",
        ".include cells.spice",
    ]
    return "\n".join(head + body) + "\n"


def run_compliance(deck, netlist, work):
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise Refused("ngspice is not on PATH")
    spiceinit = kit_root() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}

    results = []
    for corner, process, temp in COMPLIANCE_CORNERS:
        for vdd in COMPLIANCE_SUPPLIES:
            folder = work / f"{corner}_vdd_{vdd:g}"
            folder.mkdir(parents=True)
            shutil.copyfile(netlist, folder / "cells.spice")
            (folder / ".spiceinit").write_text(read_text(spiceinit) + "\nset num_threads=1\n", encoding="utf-8")
            (folder / "run.sp").write_text(compose_deck(deck, process, temp, vdd), encoding="utf-8")
            done = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
            output = done.stdout + done.stderr
            if done.returncode != 0:
                tail = "\n".join(output.splitlines()[-8:])
                raise Refused(f"compliance at {corner}, {vdd:g} V: ngspice exited {done.returncode}\n{tail}")

            figures = {}
            for line in output.splitlines():
                found = FIGURE.match(line.strip())
                if found and found[1] in ("iout_ref_ua", "v2_pct", "v5_pct"):
                    if found[1] in figures:
                        raise Refused(f"compliance at {corner}, {vdd:g} V printed {found[1]} twice")
                    figures[found[1]] = number(found[2], f"compliance at {corner}, {vdd:g} V, {found[1]}")
            if len(figures) != 3:
                raise Refused(f"compliance at {corner}, {vdd:g} V printed {', '.join(sorted(figures)) or 'no figure'}, not iout_ref_ua, v2_pct and v5_pct")
            sweep = read_sweep(folder / "compliance.dat")
            results.append({"corner": corner, "vdd": vdd, "sweep": sweep} | figures)
    return results


def read_sweep(path):
    lines = read_text(path).split("\n")
    if not lines or lines[0].split() != ["v-sweep", "iout_ua"]:
        raise Refused(f"{path} does not start with the columns v-sweep and iout_ua")
    sweep = []
    for index, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise Refused(f"{path} line {index} has {len(fields)} columns")
        sweep.append(tuple(number(field, f"{path} line {index}") for field in fields))
    return sweep


def footer(figure, run):
    figure.text(0.01, 0.01, f"commit {run['commit']}: {run['command']}", fontsize=6.5, color="0.35", ha="left", va="bottom")


def plot_corners(pyplot, values, limits, run, path):
    corners = []
    series = {vdd: [] for vdd in SUPPLIES}
    for entry in values["iout"]:
        corner, vdd = entry["where"].split(" vdd=")
        if corner not in corners:
            corners.append(corner)
        series[float(vdd)].append(entry["value"])
    figure, axes = pyplot.subplots(figsize=(7.5, 3.6), dpi=100)
    for (vdd, points), marker in zip(series.items(), "v o ^".split()):
        axes.plot(range(len(points)), points, marker, label=f"VDD {vdd:g} V", markersize=5, linestyle="none")
    for limit in limits:
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    axes.set_xticks(range(len(corners)), corners, rotation=45, ha="right", fontsize=8)
    axes.set_ylabel("IOUT (uA)")
    axes.set_ylim(limits[0] - 0.1, limits[1] + 0.1)
    axes.grid(axis="y", color="0.9")
    axes.legend(fontsize=8, loc="upper right", ncols=3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, run)
    figure.savefig(path, format="png", metadata={"Software": None})
    pyplot.close(figure)


def plot_compliance(pyplot, results, run, path):
    figure, axes = pyplot.subplots(figsize=(7.5, 3.8), dpi=100)
    palette = pyplot.rcParams["axes.prop_cycle"].by_key()["color"]
    colours = {corner: palette[index] for index, (corner, _, _) in enumerate(COMPLIANCE_CORNERS)}
    for result in results:
        colour = colours[result["corner"]]
        voltages = [point[0] for point in result["sweep"]]
        currents = [point[1] for point in result["sweep"]]
        label = f"{result['corner']}, VDD {result['vdd']:g} V"
        style = "-" if result["vdd"] == COMPLIANCE_SUPPLIES[-1] else "--"
        axes.plot(voltages, currents, style, color=colour, label=label, linewidth=1.2)
        axes.plot([result["v5_pct"]], [0.95 * result["iout_ref_ua"]], "o", color=colour, markersize=4)
    axes.axvline(COMPLIANCE_REFERENCE, color="0.6", linewidth=0.8)
    axes.set_xlabel("voltage forced on IOUT (V)")
    axes.set_ylabel("IOUT (uA)")
    references = [result["iout_ref_ua"] for result in results]
    axes.set_ylim(0.85 * min(references), 1.05 * max(references))
    axes.grid(color="0.9")
    axes.legend(fontsize=7.5, loc="lower left", ncols=2)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, run)
    figure.savefig(path, format="png", metadata={"Software": None})
    pyplot.close(figure)


def plot_samples(pyplot, values, limits, run, path):
    samples = [entry["value"] for entry in values["iout_mismatch"]]
    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    axes.hist(samples, bins=20, color="0.45")
    for limit in limits:
        axes.axvline(limit, color="tab:red", linestyle="--", linewidth=1)
    axes.set_xlabel("IOUT (uA)")
    axes.set_ylabel("samples")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footer(figure, run)
    figure.savefig(path, format="png", metadata={"Software": None})
    pyplot.close(figure)


def figure_text(value, unit):
    return f"{value:.4g} {unit}".strip()


def render(data):
    run, cross = data["run"], data["cross"]
    rows = {row["name"]: row for row in data["rows"]}
    values, devices, budget = data["values"], data["devices"], data["budget"]
    iout_low, iout_high = rows["iout"]["limits"]
    lines = [f"<!-- generated by `{data['invocation']}` -->", "# iref current reference", ""]

    rref = devices["RREF"]
    squares = rref["count"] * number(rref["l"].rstrip("u"), "RREF l") / number(rref["w"].rstrip("u"), "RREF w")
    lines += [
        "`iref` is a self-biased, threshold-referenced current reference for IHP SG13G2. "
        f"It sources about 2 uA from VDD into a load at IOUT, runs from {SUPPLIES[0]:g} to {SUPPLIES[-1]:g} V "
        "and is turned on and off by EN. It uses only the kit's `sg13_lv_nmos`, `sg13_lv_pmos` and `rppd` devices.",
        "",
        "## Circuit",
        "",
        "MN1's gate sits on NX, the top of RREF, so RREF carries VGS(MN1) / RREF, and that current sets IOUT. "
        "MN2 clamps MN1's drain ND one VGS above NX and passes the resistor current up to PG, the gate line of the PMOS mirror. "
        "MP1 is the diode of the mirror, MP2 copies its current into MN1 and MP3 copies it to IOUT, all three at the same size, "
        f"so IOUT equals the current in RREF. MN1 is {devices['MN1']['l'].rstrip('u')} um long and runs where VGS over RREF changes least from -40 to 125 C. "
        f"RREF is {rref['count']} rppd segments in series, {squares:.0f} squares in all.",
        "",
        "The loop also rests at zero current. While ND and NX sit at VSS, MSP and MSN raise SU, and MSU pulls PG down until the loop runs and MSN lets SU fall. "
        "EN low holds PG at VDD and ND and NX at VSS through MEN1 to MEN3, and MEN4 opens the start-up path. "
        "MCD on ND sets the dominant pole of the loop, and MCP on PG shorts the mirror's positive path at high frequency.",
        "",
        "| Device | Type | Instances | W (um) | L (um) | Fingers | Role |",
        "|---|---|---|---|---|---|---|",
    ]
    for group, entry in devices.items():
        lines.append(
            f"| {group} | {entry['model']} | {entry['count']} | {entry['w'].rstrip('u')} | {entry['l'].rstrip('u')} | {entry['ng']} | {ROLES[group]} |"
        )
    lines += ["", "W, L and the finger count are per instance, as in `cells/iref.spice`."]

    # operating point
    typical = [
        ("IOUT into the standard load", "iout", "tt_27 vdd=1.2"),
        ("current from VDD, IOUT included", "isupply", "tt_27"),
        ("line change, 1.08 to 1.32 V", "line", "tt_27"),
        ("temperature coefficient, -40 to 125 C", "tempco", "tt_27"),
        ("PSRR at 1 kHz", "psrr", "tt_27 cbias=1p"),
        ("phase margin of the loop", "phase_margin", "tt_27 cbias=1p"),
        ("settling after EN rises", "wake", "tt_27 cbias=1p"),
        ("current from VDD with EN low", "isupply_off", "tt_27 cbias=1p"),
    ]
    lines += [
        "",
        "## Operating point",
        "",
        "The figures below are those of the sign-off run at commit "
        f"{run['commit']} at tt_27 and 1.2 V, on the {data['netlist_kind']}. "
        "The standard load is a diode-connected `sg13_lv_nmos` of W = 2 um and L = 1 um from IOUT to VSS.",
        "",
        "| Figure | Value |",
        "|---|---|",
    ]
    for label, name, where in typical:
        value = value_at(values, name, where)
        if value is not None:
            unit = values[name][0]["unit"]
            lines.append(f"| {label} | {figure_text(value, unit)} |")

    lines += [
        "",
        f"The device operating points at tt_27 and 1.2 V come from the voltage budget ({data['budget_source']}), "
        f"computed on the schematic netlist{' `' + budget['source'] + '`' if budget['source'] else ''}. "
        "ID is the sum over a device's instances.",
        "",
        "| Device | ID (uA) | VGS or VSG (mV) | VDS or VSD (mV) | VDSAT (mV) | VDS - VDSAT (mV) |",
        "|---|---|---|---|---|---|",
    ]
    for group in ("MN1", "MN2", "MP1", "MP2", "MP3"):
        members = [cells for cells in budget["typical"] if cells[0].split("_")[0] == group]
        if not members:
            raise Refused(f"the budget's tt_27 at 1.2 V section has no {group}")
        current = sum(number(cells[3], f"budget {cells[0]} ID") for cells in members)
        first = members[0]
        lines.append(f"| {group} | {current:.3f} | {first[4]} | {first[5]} | {first[6]} | {first[7]} |")

    lines += ["", "## Pins", "", "| Pin | Type | Function |", "|---|---|---|"]
    lines += [f"| {pin} | {kind} | {function} |" for pin, kind, function in PINS]
    lines += [
        "",
        f"IOUT is specified into the standard load at {iout_low:g} to {iout_high:g} uA. The output section gives the voltage range over which it holds its value.",
    ]

    # specification
    lines += [
        "",
        "## Specification",
        "",
        f"Every row was measured by `{run['command']}` at commit {run['commit']} (signoff {run['version']}, verdict {run['verdict']}) "
        "at the 15 locked corners: tt, ss, ff, sf and fs at -40, 27 and 125 C, with typical resistors. "
        "The margin is the distance from the nearest limit to the least or greatest value of the row, in the row's unit. "
        f"Rows marked locked come from `{data['limits_path']}`; the others are the project's own, at the supply limits.",
        "",
        "| Row | Measures | Limit | Worst | Unit | At | Margin | Status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in data["rows"]:
        lock = "locked, " if row["locked"] else ""
        lines.append(
            f"| {row['name']} | {row['Row']} | {row['Limit']} | {row['Worst']} | {row['Unit']} | {row['Where']} | {margin_text(row['margin'])} | {lock}{row['Status']} |"
        )

    # budget
    groups = budget["groups"]
    if all(entry["smallest"][0] > 0 for entry in groups.values()):
        saturation = "Their smallest margins are still positive, so none of them leaves saturation."
    else:
        saturation = "At least one of them leaves saturation in some runs."
    lines += [
        "",
        "## Voltage budget",
        "",
        f"The budget compares VDS with VDSAT for every device at the 15 corners and 1.08, 1.2 and 1.32 V, against a target of {budget['target']:g} mV. "
        f"{len(groups)} devices stay under that target in some runs: {words_list(list(groups))}. "
        f"{saturation} "
        f"The figures are from {data['budget_source']}.",
        "",
        "| Device | Instances | Runs under target | Smallest margin (mV) | At | Largest margin (mV) | At |",
        "|---|---|---|---|---|---|---|",
    ]
    for group, entry in groups.items():
        lines.append(
            f"| {group} | {', '.join(entry['devices'])} | {entry['runs']} | {entry['smallest'][0]:.1f} | {entry['smallest'][1]} | {entry['largest'][0]:.1f} | {entry['largest'][1]} |"
        )

    lines += [
        "",
        "## IOUT over the corners",
        "",
        f"IOUT into the standard load at each corner and VDD, from the `iout` row of the run. The dashed lines are the limits of {iout_low:g} and {iout_high:g} uA.",
        "",
        f"![IOUT at the 15 corners and three supplies, {run['commit']}](iref-corners.png)",
    ]

    # compliance
    lines += [
        "",
        "## Output compliance",
        "",
        f"IOUT is forced from 0.2 V to VDD in 10 mV steps by a source from IOUT to VSS, with EN at VDD (`benches/iref/compliance.sp`). "
        f"The reference is IOUT at {COMPLIANCE_REFERENCE:g} V, and the 2% and 5% limits are the forced voltages, going up, where IOUT first moves by that much from it. "
        "The drop is MP3 leaving saturation as the voltage approaches VDD, and the gentle slope below it is MP3's output conductance. "
        f"The netlist is `build/extracted/iref.spice`, extracted from the layout of commit {run['commit']}, with typical resistors.",
        "",
        "| Corner | VDD (V) | IOUT at 0.5 V (uA) | 2% limit (V) | 5% limit (V) | VDD - 5% limit (mV) |",
        "|---|---|---|---|---|---|",
    ]
    for result in data["compliance"]:
        lines.append(
            f"| {result['corner']} | {result['vdd']:g} | {result['iout_ref_ua']:.4f} | {result['v2_pct']:.3f} | {result['v5_pct']:.3f} | {1000 * (result['vdd'] - result['v5_pct']):.0f} |"
        )
    least2 = min(data["compliance"], key=lambda result: result["v2_pct"])
    least5 = min(data["compliance"], key=lambda result: result["v5_pct"])
    lines += [
        "",
        f"Over these runs IOUT holds within 2% up to {least2['v2_pct']:.3f} V ({least2['corner']} at {least2['vdd']:g} V) "
        f"and within 5% up to {least5['v5_pct']:.3f} V ({least5['corner']} at {least5['vdd']:g} V). "
        "A load should keep IOUT below those voltages.",
        "",
        f"![IOUT against the voltage forced on it, {run['commit']}](iref-compliance.png)",
        "",
        "The dots mark the 5% limits. Solid lines are at 1.2 V and dashed lines at 1.08 V. "
        "Each sweep is one `ngspice -b` run of the deck with the kit's `.spiceinit` and `set num_threads=1`.",
    ]

    # mismatch
    samples = [entry["value"] for entry in values["iout_mismatch"]]
    mean = sum(samples) / len(samples)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in samples) / (len(samples) - 1))
    lines += ["", "## Mismatch", ""]
    mc = data["mc"]
    if mc:
        figures = mc["figures"]
        lines += [
            f"The Monte Carlo run of `make mc` drew {mc['run']['samples'].split()[0]} samples at {mc['run']['corner']} with `{mc['run']['command']}`. "
            f"The figures are those of {data['mc_source']}. The sign-off run's {len(samples)} samples at tt_27 are set beside them.",
            "",
            f"| Figure | {mc['run']['samples'].split()[0]} samples, make mc | {len(samples)} samples, {run['commit']} |",
            "|---|---|---|",
            f"| mean (uA) | {figures['mean']:.4f} | {mean:.4f} |",
            f"| sigma (uA) | {figures['sigma']:.4f} | {sigma:.4f} |",
            f"| sigma/mean | {figures['sigma/mean']:.4f} | {sigma / mean:.4f} |",
            f"| least (uA) | {figures['least']:.4f} | {min(samples):.4f} |",
            f"| greatest (uA) | {figures['greatest']:.4f} | {max(samples):.4f} |",
            "",
        ]
        error = 3 * sigma / math.sqrt(len(samples))
        if abs(figures["mean"] - mean) > error:
            lines += [
                f"The two means differ by {100 * (figures['mean'] - mean) / mean:+.1f}%, more than three standard errors of the {len(samples)}-sample mean, "
                "so the Monte Carlo report does not describe the netlist of this run. `make mc` writes it again.",
                "",
            ]
        lines += [f"![IOUT histogram of the make mc run]({data['mc_picture']})", "", f"The histogram is the one of {data['mc_source']}."]
    else:
        lines += [
            f"There is no Monte Carlo report, so the histogram shows the sign-off run's {len(samples)} samples at tt_27: "
            f"mean {mean:.4f} uA, sigma/mean {sigma / mean:.4f}.",
            "",
            f"![IOUT histogram of {len(samples)} samples, {run['commit']}]({data['mc_picture']})",
        ]

    # crossings
    outside = sum(1 for row in cross["table"].values() for value in row.values() if not iout_low <= value <= iout_high)
    total = sum(len(row) for row in cross["table"].values())
    lines += [
        "",
        "## Crossing corners",
        "",
        f"`{cross['command']}` at commit {run['commit']} ran the dc bench with rppd at its bcs and wcs corners against every process and temperature. "
        f"IOUT in uA is below; {outside} of {total} values, in bold, lie outside {iout_low:g} to {iout_high:g} uA. "
        "`docs/crossings.md` takes the spread apart.",
        "",
        "| Corner | " + " | ".join(f"{vdd:g} V" for vdd in SUPPLIES) + " |",
        "|---|" + "---|" * len(SUPPLIES),
    ]
    for corner, row in cross["table"].items():
        cells = [f"{row[vdd]:.4f}" if iout_low <= row[vdd] <= iout_high else f"**{row[vdd]:.4f}**" for vdd in SUPPLIES]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")

    lines += [
        "",
        "## Layout",
        "",
        f"The layout measures {data['lef_size']}. MP1 to MP3 form one interleaved row of two-finger units, MN1 and MN2 are halves in A B B A, "
        "and RREF is straight rppd segments, each group between dummies and in its own guard ring. "
        "RREF's head is Kelvin-connected: MN2's sources and MN1's gates reach it on separate wires.",
        "",
        "![iref layout](iref-layout.png)",
        "",
        f"Drawn by `make picture` (`scripts/layout_png.py`); the picture is {data['layout_source']}.",
    ]
    return "\n".join(lines) + "\n"


def margin_text(margin):
    return f"{margin:.0f}" if abs(margin) >= 1000 else f"{margin:.3g}"


def words_list(items):
    if len(items) < 2:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


def lef_size(report_path):
    report = json.loads(read_text(report_path))
    for item in report["checks"].get("lef", {}).get("items", []):
        if item.get("name") == "iref/size":
            return item["text"]
    raise Refused(f"{report_path} has no iref/size item under lef")


def invocation(argv):
    interpreter = os.path.relpath(sys.executable) if sys.executable.startswith(os.getcwd()) else Path(sys.executable).name
    return shlex.join([interpreter, os.path.relpath(__file__), *argv])


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("--block", choices=BLOCKS, default="iref", help="the block whose datasheet is written; lna takes arguments of its own")
    parser.add_argument("run", nargs="?", type=Path, default=Path("build/signoff/iref"), help="folder of the whole sign-off run")
    parser.add_argument("crossings", nargs="?", type=Path, default=Path("build/signoff/iref-crossings"), help="folder of the crossings run")
    parser.add_argument("--spec", type=Path, help="the run's spec folder, when it is not RUN/spec")
    parser.add_argument("--report", type=Path, help="the run's report.json, when it is not RUN/report.json")
    parser.add_argument("--crossings-spec", type=Path, help="the crossings run's spec folder, when it is not CROSSINGS/spec")
    parser.add_argument("--limits", type=Path, default=Path("signoff/iref.limits.toml"))
    parser.add_argument("--config", type=Path, default=Path("signoff/iref.toml"))
    parser.add_argument("--budget", type=Path, default=Path("reports/iref-budget.md"))
    parser.add_argument("--mc", type=Path, default=Path("reports/iref-mc.md"))
    parser.add_argument("--netlist", type=Path, default=Path("cells/iref.spice"))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted/iref.spice"))
    parser.add_argument("--deck", type=Path, default=Path("benches/iref/compliance.sp"))
    parser.add_argument("--out", type=Path, default=Path("docs"))
    parser.add_argument("--commit", required=True, help="commit of the sign-off run")
    parser.add_argument("--command", required=True, help="command of the sign-off run")
    parser.add_argument("--crossings-command", required=True, help="command of the crossings run")
    return parser.parse_args(argv)


def gather(args):
    spec = args.spec or args.run / "spec"
    report_path = args.report or args.run / "report.json"
    cross_spec = args.crossings_spec or args.crossings / "spec"

    values = read_values(spec / "values.csv")
    table = read_table(spec / "table.md")
    report = read_report(report_path)
    locked = read_specs(args.limits)
    own = read_specs(args.config)
    rows = join_rows(table, values, report, locked, own, args.limits)
    if not any(row["name"] == "iout" for row in rows):
        raise Refused(f"{spec / 'table.md'} has no iout row")
    if "iout_mismatch" not in values or len(values["iout_mismatch"]) < 2:
        raise Refused(f"{spec / 'values.csv'} has too few iout_mismatch samples")

    cross_values = read_values(cross_spec / "values.csv")
    cross = {"table": read_crossings(cross_values, cross_spec / "values.csv"), "command": args.crossings_command}
    budget = read_budget(args.budget)
    mc = read_mc(args.mc) if args.mc.exists() else None
    devices = read_netlist(args.netlist)
    return {
        "values": values,
        "rows": rows,
        "report": report,
        "cross": cross,
        "budget": budget,
        "mc": mc,
        "devices": devices,
        "lef_size": lef_size(report_path),
        "limits_path": args.limits,
        "netlist_kind": "netlist extracted from the layout" if all(entry["netlist"] == "layout" for entry in values["iout"]) else "schematic netlist",
        "run": {"commit": args.commit, "command": args.command, "version": report["version"], "verdict": report["verdict"]},
    }


# net names of a Magic extraction change from run to run, so the netlists are compared on their elements and values
def element_signature(path):
    signature = []
    for line in read_text(path).splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "XRC":
            continue
        signature.append(" ".join(field for field in fields[1:] if "=" in field or ELEMENT_VALUE.fullmatch(field)))
    return sorted(signature)


def check_extracted(extracted, spec):
    if not extracted.exists():
        raise Refused(f"{extracted} does not exist; `signoff extract signoff/iref.toml --out build/signoff/iref.extract` writes it")
    run_netlist = spec / "dc" / "tt_27" / "cells.spice"
    if not run_netlist.exists():
        raise Refused(f"{run_netlist} does not exist, so {extracted} cannot be matched with the run")
    if element_signature(extracted) != element_signature(run_netlist):
        raise Refused(f"{extracted} differs from the cell that the run simulated ({run_netlist}); extract the run's layout again")


def block_of(argv):
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--block", choices=BLOCKS, default="iref")
    return parser.parse_known_args(argv)[0].block


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if block_of(argv) == "lna":
        import lna_datasheet

        return lna_datasheet.main(argv)
    args = parse_arguments(argv)
    try:
        data = gather(args)
        check_extracted(args.extracted, args.spec or args.run / "spec")
        data["budget_source"] = provenance(args.budget, args.commit)
        data["mc_source"] = mc_provenance(args.mc, data["mc"], args.commit) if data["mc"] else None
        layout_picture = args.out / "iref-layout.png"
        if not layout_picture.exists():
            raise Refused(f"{layout_picture} does not exist; `make picture` draws it")
        data["layout_source"] = provenance(layout_picture, args.commit)

        try:
            import matplotlib
        except ImportError:
            raise Refused(
                f"matplotlib is missing from {sys.executable}; `make mc` installs it in build/venv, and build/venv/bin/python runs this script"
            ) from None
        matplotlib.use("Agg")
        from matplotlib import pyplot

        with tempfile.TemporaryDirectory(prefix="iref-compliance-") as work:
            data["compliance"] = run_compliance(args.deck, args.extracted, Path(work))
        data["invocation"] = invocation(argv)

        args.out.mkdir(parents=True, exist_ok=True)
        run = data["run"]
        limits = next(row["limits"] for row in data["rows"] if row["name"] == "iout")
        plot_corners(pyplot, data["values"], limits, run, args.out / "iref-corners.png")
        compliance_run = {"commit": run["commit"], "command": f"ngspice -b {args.deck} on {args.extracted}"}
        plot_compliance(pyplot, data["compliance"], compliance_run, args.out / "iref-compliance.png")
        histogram = args.mc.with_suffix(".png")
        if data["mc"] and histogram.exists():
            shutil.copyfile(histogram, args.out / "iref-mc.png")
        else:
            data["mc"] = None
            plot_samples(pyplot, data["values"], limits, run, args.out / "iref-mc.png")
        data["mc_picture"] = "iref-mc.png"
        (args.out / "iref.md").write_text(render(data), encoding="utf-8")
    except (Refused, OSError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1

    print(f"datasheet.py: {args.out / 'iref.md'}")
    for result in data["compliance"]:
        print(f"datasheet.py: compliance {result['corner']} {result['vdd']:g} V: 2% to {result['v2_pct']:.3f} V, 5% to {result['v5_pct']:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
