import argparse
import csv
import math
import os
import re
import statistics
import sys
import tomllib
from pathlib import Path

SAMPLE_ROW = "iout_mismatch"
SPREAD_ROW = "mismatch_spread"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(\w+) sample (\d+)$")
CI_SAMPLES = 40


class Refused(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise Refused(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise Refused(f"{where}: {text!r} is not a finite number")
    return value


def read_limits(path):
    try:
        with open(path, "rb") as stream:
            limits = tomllib.load(stream)
    except FileNotFoundError:
        raise Refused(f"{path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise Refused(f"{path} is not TOML: {error}") from None

    rows = {row.get("name"): row for row in limits.get("spec", [])}
    for name, keys in ((SAMPLE_ROW, ("min", "max")), (SPREAD_ROW, ("max",))):
        if name not in rows:
            raise Refused(f"{path} has no [[spec]] row {name}")
        for key in keys:
            if not isinstance(rows[name].get(key), (int, float)):
                raise Refused(f"{path}: row {name} has no number for {key}")
    corners = {corner.get("name"): corner for corner in limits.get("corner", [])}
    return {
        "low": float(rows[SAMPLE_ROW]["min"]),
        "high": float(rows[SAMPLE_ROW]["max"]),
        "unit": rows[SAMPLE_ROW].get("unit", ""),
        "ci_samples": rows[SAMPLE_ROW].get("samples"),
        "spread_max": float(rows[SPREAD_ROW]["max"]),
        "spread_stretch": rows[SPREAD_ROW].get("stretch") is True,
        "corners": corners,
    }


def read_values(path):
    try:
        with open(path, newline="", encoding="utf-8") as stream:
            lines = list(csv.reader(stream))
    except FileNotFoundError:
        raise Refused(f"{path} does not exist") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise Refused(f"{path} cannot be read as CSV: {error}") from None

    if not lines or lines[0] != COLUMNS:
        raise Refused(f"{path} does not start with the header {','.join(COLUMNS)}")

    samples, corners, netlists, units, spread = {}, set(), set(), set(), []
    for index, line in enumerate(lines[1:], start=2):
        at = f"{path} line {index}"
        if len(line) != len(COLUMNS):
            raise Refused(f"{at} has {len(line)} fields, not {len(COLUMNS)}")
        row, where, value, unit, netlist = line
        if row == SPREAD_ROW:
            spread.append(number(value, at))
        if row != SAMPLE_ROW:
            continue
        found = WHERE.match(where)
        if not found:
            raise Refused(f"{at}: {where!r} does not name a corner and a sample")
        sample = int(found[2])
        if sample in samples:
            raise Refused(f"{at}: sample {sample} appears twice")
        samples[sample] = number(value, at)
        corners.add(found[1])
        netlists.add(netlist)
        units.add(unit)

    if not samples:
        raise Refused(f"{path} has no value of row {SAMPLE_ROW}")
    for what, seen in (("corners", corners), ("netlists", netlists), ("units", units)):
        if len(seen) > 1:
            raise Refused(f"{path} mixes {what}: {', '.join(sorted(seen))}")
    if len(spread) != 1:
        raise Refused(f"{path} has {len(spread)} values of row {SPREAD_ROW}, not one")
    return {"samples": samples, "corner": corners.pop(), "netlist": netlists.pop(), "unit": units.pop(), "spread": spread[0]}


def summarize(samples, low, high):
    # sample sigma (n - 1), the form signoff uses for sigma/mean
    if len(samples) < 2:
        raise Refused(f"{len(samples)} sample is too few for a sigma")
    order = sorted(samples)
    values = [samples[sample] for sample in order]
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    least = min(order, key=lambda sample: samples[sample])
    greatest = max(order, key=lambda sample: samples[sample])
    return {
        "count": len(values),
        "mean": mean,
        "sigma": sigma,
        "spread": sigma / abs(mean) if mean else math.inf,
        "min": (samples[least], least),
        "max": (samples[greatest], greatest),
        "band": (mean - 3 * sigma, mean + 3 * sigma),
        "below": sum(value < low for value in values),
        "above": sum(value > high for value in values),
    }


# signoff seeds sample k of a row with k when --seed is 0, so samples 1 to 40 are the ones CI runs
def ci_spread(samples, count):
    wanted = range(1, count + 1)
    if count < 2 or any(sample not in samples for sample in wanted):
        return None
    values = [samples[sample] for sample in wanted]
    return statistics.stdev(values) / abs(statistics.fmean(values)), 1, count


def corner_words(name, corners):
    corner = corners.get(name)
    if not corner:
        return name
    return f"{name} ({corner.get('process')}, {corner.get('temp')} C, VDD {corner.get('vdd')} V)"


def render(run, limits, stats, ci, picture):
    low, high, unit = limits["low"], limits["high"], limits["unit"]
    kind = "extracted from the layout" if run["netlist"] == "layout" else run["netlist"]
    outside = stats["below"] + stats["above"]
    lines = [
        "<!-- generated by `make mc` (scripts/mc_report.py) -->",
        "# iref mismatch Monte Carlo",
        "",
        "Written by `make mc` from the `spec/values.csv` that the run below left.",
        "",
        "| Run | Value |",
        "|---|---|",
        f"| command | `{run['command']}` |",
        f"| commit | {run['commit']} |",
        f"| netlist | {kind} |",
        f"| corner | {corner_words(run['corner'], limits['corners'])} |",
        f"| samples | {stats['count']} (seeds {run['first']} to {run['last']}) |",
    ]
    if run.get("seconds") is not None:
        lines.append(f"| wall time | {run['seconds'] / 60:.1f} min, extraction included |")
    lines += [
        "",
        "Each sample is one run of the dc bench with its own mismatch seed, and IOUT is read from `dc.iout_ua`. "
        f"Every sample is held to the `{SAMPLE_ROW}` limits of {low:g} to {high:g} {unit}, "
        f"and sigma/mean to at most {limits['spread_max']:g} (`{SPREAD_ROW}`{', a stretch row' * limits['spread_stretch']}). "
        "Sigma is the sample standard deviation with n - 1 in the denominator, the form that signoff uses for its sigma/mean.",
        "",
        "## Results",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| mean | {stats['mean']:.4f} {unit} |",
        f"| sigma | {stats['sigma']:.4f} {unit} |",
        f"| sigma/mean | {stats['spread']:.4f} |",
        f"| least | {stats['min'][0]:.4f} {unit} (sample {stats['min'][1]}) |",
        f"| greatest | {stats['max'][0]:.4f} {unit} (sample {stats['max'][1]}) |",
        f"| mean - 3 sigma to mean + 3 sigma | {stats['band'][0]:.4f} to {stats['band'][1]:.4f} {unit} |",
        f"| below {low:g} {unit} | {stats['below']} |",
        f"| above {high:g} {unit} | {stats['above']} |",
        f"| sigma/mean from signoff's `{SPREAD_ROW}` value | {run['spread']:.4f} |",
    ]
    if ci:
        lines.append(f"| sigma/mean of samples {ci[1]} to {ci[2]} | {ci[0]:.4f} |")
    lines += [
        "",
        f"{outside} of {stats['count']} samples lie outside {low:g} to {high:g} {unit}, "
        f"and sigma/mean is {'within' if stats['spread'] <= limits['spread_max'] else 'over'} {limits['spread_max']:g}.",
    ]
    if ci:
        lines.append(f"Samples {ci[1]} to {ci[2]} have the seeds of the {limits['ci_samples']}-sample rows that signoff runs in CI.")
    if picture:
        lines += ["", f"![IOUT histogram with the {low:g} and {high:g} {unit} limits]({picture})"]
    return "\n".join(lines) + "\n"


def plot(samples, limits, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    low, high, unit = limits["low"], limits["high"], limits["unit"]
    values = list(samples.values())
    width = 0.01
    start = math.floor(min(values) / width) * width
    stop = math.ceil(max(values) / width) * width + width / 2
    edges = [start + step * width for step in range(int((stop - start) / width) + 1)]

    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    axes.hist(values, bins=edges, color="0.45")
    for limit in (low, high):
        axes.axvline(limit, color="tab:red", linestyle="--", linewidth=1)
    margin = 0.05 * (high - low)
    axes.set_xlim(min(low, min(values)) - margin, max(high, max(values)) + margin)
    axes.set_xlabel(f"IOUT ({unit})")
    axes.set_ylabel("samples")
    axes.set_title(f"{len(values)} mismatch samples, limits {low:g} and {high:g} {unit}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, format="png", metadata={"Software": None})
    pyplot.close(figure)


def publish(text, report, picture_writer, picture):
    report_part = report.with_name(report.name + ".part")
    picture_part = picture.with_name(picture.name + ".part") if picture else None
    try:
        if picture:
            picture_writer(picture_part)
        report_part.write_text(text, encoding="utf-8")
        if picture:
            os.replace(picture_part, picture)
        os.replace(report_part, report)
    finally:
        for part in (report_part, picture_part):
            if part and part.exists():
                part.unlink()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mc_report.py")
    parser.add_argument("values", type=Path, help="spec/values.csv of the signoff sim run")
    parser.add_argument("--samples", type=int, required=True, help="sample count the run asked for")
    parser.add_argument("--limits", type=Path, required=True)
    parser.add_argument("--command", required=True, help="the signoff command that made the values")
    parser.add_argument("--commit", required=True, help="the commit whose design the run simulated")
    parser.add_argument("--seconds", type=float, help="wall time of that command")
    parser.add_argument("--report", type=Path, required=True)
    parser.add_argument("--plot", type=Path)
    args = parser.parse_args(argv)

    try:
        limits = read_limits(args.limits)
        run = read_values(args.values)
        samples = run["samples"]
        if len(samples) != args.samples:
            raise Refused(f"{args.values} holds {len(samples)} samples of {SAMPLE_ROW}, and {args.samples} were asked for")
        if run["unit"] != limits["unit"]:
            raise Refused(f"{args.values} gives {SAMPLE_ROW} in {run['unit']!r}, and the limits are in {limits['unit']!r}")
        stats = summarize(samples, limits["low"], limits["high"])
        if not math.isclose(stats["spread"], run["spread"], rel_tol=1e-9):
            raise Refused(f"sigma/mean {stats['spread']:.6g} disagrees with signoff's {SPREAD_ROW} value {run['spread']:.6g}")

        run |= {
            "command": args.command,
            "commit": args.commit,
            "seconds": args.seconds,
            "first": min(samples),
            "last": max(samples),
        }
        ci = ci_spread(samples, limits["ci_samples"]) if isinstance(limits["ci_samples"], int) else None
        picture = os.path.relpath(args.plot, args.report.parent) if args.plot else None
        text = render(run, limits, stats, ci, picture)
        publish(text, args.report, lambda path: plot(samples, limits, path), args.plot)
    except ImportError as error:
        print(f"mc_report.py: the histogram needs matplotlib ({error})", file=sys.stderr)
        return 1
    except (Refused, OSError) as error:
        print(f"mc_report.py: {error}", file=sys.stderr)
        return 1

    print(
        f"mc_report.py: {stats['count']} samples, mean {stats['mean']:.4f}, sigma/mean {stats['spread']:.4f}, "
        f"{stats['below'] + stats['above']} outside {limits['low']:g} to {limits['high']:g} {limits['unit']}, in {args.report}"
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
