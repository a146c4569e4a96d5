import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy

import lna_crosscheck
from spec_files import Refused, number

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches/lna/datasheet"
KIT = "ihp-sg13g2"
SOURCE_OHM = 50.0
CARRIER_HZ = 868e6
MATCH_HZ = 1e3
NGSPICE_SECONDS = 3600
PRINTED = re.compile(r"^(\w+) = (\S+)$")


# touchstone and stability

def read_touchstone(path):
    benches = str(ROOT / "benches/lna")
    if benches not in sys.path:
        sys.path.insert(0, benches)
    import sp_post

    try:
        return sp_post.read(path)
    except sp_post.Refused as error:
        raise Refused(str(error)) from None


def parameters_at(network, path, hz=CARRIER_HZ):
    index = int(numpy.argmin(numpy.abs(network.f - hz)))
    if abs(network.f[index] - hz) > MATCH_HZ:
        raise Refused(f"{path} has no point within {MATCH_HZ:g} Hz of {hz / 1e6:g} MHz")
    return network.s[index]


def check_band(network, path, start, stop, per_decade):
    count = math.floor(math.log10(stop / start) * per_decade + 1e-9) + 1
    last = start * 10 ** ((count - 1) / per_decade)
    if len(network.f) != count or not (math.isclose(network.f[0], start, rel_tol=1e-5) and math.isclose(network.f[-1], last, rel_tol=1e-5)):
        raise Refused(
            f"{path} runs from {network.f[0]:g} to {network.f[-1]:g} Hz in {len(network.f)} points, "
            f"not from {start:g} to {last:g} Hz in {count}"
        )


def edwards_mu(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - numpy.abs(s11) ** 2) / (numpy.abs(s22 - delta * numpy.conj(s11)) + numpy.abs(s12 * s21))


# K is infinite where S12 S21 is zero, which is a valid point of the band; NaN is not
def least(freq, values, what, path):
    values = numpy.asarray(values, dtype=float)
    if values.size == 0:
        raise Refused(f"{path}: no {what} to take the least of")
    if numpy.isnan(values).any():
        raise Refused(f"{path}: {what} is not a number at {freq[numpy.flatnonzero(numpy.isnan(values))[0]]:g} Hz")
    index = int(numpy.argmin(values))
    if not numpy.isfinite(values[index]):
        raise Refused(f"{path}: {what} is infinite at every point, S12 S21 is zero")
    return float(values[index]), float(freq[index])


def stability(network, path):
    rollett = network.stability
    mu = edwards_mu(network.s)
    least_k, k_hz = least(network.f, rollett, "K", path)
    least_mu, mu_hz = least(network.f, mu, "mu", path)
    s = network.s[int(numpy.argmin(numpy.abs(network.f - k_hz)))]
    delta = abs(s[0, 0] * s[1, 1] - s[0, 1] * s[1, 0])
    return {"k": least_k, "k_hz": k_hz, "mu": least_mu, "mu_hz": mu_hz, "delta_at_k": float(delta)}


def least_over(results, key):
    return min(results, key=lambda result: result[key])


# ngspice output

def printed(text, names, where):
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if not match or match[1] not in names:
            continue
        value = number(match[2], f"{where}, {match[1]}")
        if match[1] in found and found[match[1]] != value:
            raise Refused(f"{where}: ngspice printed {match[1]} twice, as {found[match[1]]:g} and {value:g}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise Refused(f"{where}: ngspice printed no {' and no '.join(missing)}")
    return found


def read_columns(path, names):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise Refused(f"{path} was not written") from None
    except (OSError, UnicodeDecodeError) as error:
        raise Refused(f"{path} cannot be read: {error}") from None

    lines = text.splitlines()
    if not lines or lines[0].split() != names:
        raise Refused(f"{path} does not start with the columns {' '.join(names)}")
    rows, places = [], []
    for index, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise Refused(f"{path} line {index} has {len(fields)} columns, not {len(names)}")
        rows.append([number(field, f"{path} line {index}") for field in fields])
        places.append(index)
    if len(rows) < 2:
        raise Refused(f"{path} holds fewer than two points")

    data = numpy.array(rows).T
    falls = numpy.flatnonzero(numpy.diff(data[0]) <= 0)
    if falls.size:
        raise Refused(f"{path}: {names[0]} does not rise at line {places[falls[0] + 1]}")
    return data


# pulse response

def ring_down(times, level, start, end, stop, tail, band=0.01):
    if times[0] > 0 or times[-1] < stop * (1 - 1e-9):
        raise Refused(f"the transient runs from {times[0]:g} to {times[-1]:g} s, not from 0 to {stop:g} s")
    before = times < start
    if not before.any():
        raise Refused(f"the transient has no point before the pulse at {start:g} s")
    baseline = float(numpy.mean(level[before]))

    excursion = numpy.where(times >= start, level - baseline, 0.0)
    index = int(numpy.argmax(numpy.abs(excursion)))
    peak = float(excursion[index])
    if peak == 0:
        raise Refused("RFOUT does not move after the pulse")

    inside = times >= stop - tail
    if inside.sum() < 2:
        raise Refused(f"the transient has fewer than two points in its last {tail:g} s")
    final = float(numpy.trapezoid(level[inside], times[inside]) / (times[inside][-1] - times[inside][0]))
    width = band * abs(peak)
    outside = numpy.flatnonzero((times >= end) & (numpy.abs(level - final) > width))
    if outside.size == 0:
        settled, settle = True, 0.0
    elif times[outside[-1]] >= stop - tail:
        settled, settle = False, None
    else:
        settled, settle = True, float(times[outside[-1] + 1] - end)

    opposite = -numpy.sign(peak) * (level[index:] - final)
    return {
        "baseline": baseline,
        "peak": peak,
        "peak_time": float(times[index] - start),
        "final": final - baseline,
        "settled": settled,
        "settle": settle,
        "overshoot": float(max(opposite.max(), 0.0) / abs(peak)),
    }


# compression

def amplitude(dbm, ohm=SOURCE_OHM):
    return math.sqrt(8 * ohm * 1e-3 * 10 ** (dbm / 10))


def fundamental(times, level, hz, start, periods, points=64):
    stop = start + periods / hz
    if times[0] > start or times[-1] < stop * (1 - 1e-9):
        raise Refused(f"the transient runs from {times[0]:g} to {times[-1]:g} s, not over {start:g} to {stop:g} s")
    grid = start + numpy.arange(periods * points) / (points * hz)
    samples = numpy.interp(grid, times, level)
    return complex(2 * numpy.mean(samples * numpy.exp(-2j * numpy.pi * hz * grid)))


def compression_point(levels, gains):
    if len(levels) < 3 or len(levels) != len(gains):
        raise Refused(f"a sweep needs a small-signal level and at least two more, not {len(levels)} levels and {len(gains)} gains")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise Refused(f"the levels {', '.join(f'{level:g}' for level in levels)} dBm do not rise")
    compression = [gains[0] - gain for gain in gains]

    for index in range(1, len(levels)):
        if compression[index] < 1:
            continue
        if index == 1:
            raise Refused(
                f"the gain is already compressed by {compression[1]:.3f} dB at {levels[1]:g} dBm, "
                "the first level above the small-signal one"
            )
        low, high = compression[index - 1], compression[index]
        fraction = (1 - low) / (high - low)
        return levels[index - 1] + fraction * (levels[index] - levels[index - 1]), compression
    raise Refused(f"the gain is compressed by only {compression[-1]:.3f} dB at {levels[-1]:g} dBm, the last level")


# decks and runs

def kit_folder():
    try:
        return lna_crosscheck.kit_folder(KIT)
    except lna_crosscheck.Unjudged as error:
        raise Refused(f"{error}, and the runs need the kit's .spiceinit") from None


def run_head(run_deck, corner):
    try:
        lines = Path(run_deck).read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise Refused(f"{run_deck} does not exist") from None

    head = []
    for line in lines[1:]:
        head.append(line)
        if line.strip().lower() == ".include cells.spice":
            break
    else:
        raise Refused(f"{run_deck} has no line .include cells.spice")

    temps, supplies = [], []
    for line in head:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".temp" and len(words) == 2:
            temps.append(number(words[1], f"{run_deck}, .temp"))
        elif keyword == ".param" and len(words) == 2 and words[1].lower().startswith("vdd="):
            supplies.append(number(words[1][4:], f"{run_deck}, .param vdd"))
        elif keyword in (".lib", ".include") and words[1] != "cells.spice":
            if not Path(words[1]).is_file():
                raise Refused(f"{run_deck} names {words[1]}, which is not on this machine")
            for word in words[2:]:
                if word.lower().startswith("mos_") and word.lower() != f"mos_{corner['process']}":
                    raise Refused(f"{run_deck} takes {word}, and {corner['name']} is process {corner['process']}")
    if temps != [corner["temp"]]:
        raise Refused(f"{run_deck} sets .temp {temps or 'nowhere'}, and {corner['name']} is at {corner['temp']:g} C")
    if supplies != [corner["vdd"]]:
        raise Refused(f"{run_deck} sets vdd to {supplies or 'nothing'}, not {corner['vdd']:g} V")
    return head


def compose(deck, head, parameters, settings):
    try:
        lines = Path(deck).read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise Refused(f"{deck} does not exist") from None
    own = [f".param {name}={value}" for name, value in parameters.items()]
    own += [".control"] + [f"set {name} = {value}" for name, value in settings.items()] + [".endc"]
    return "\n".join(lines[:1] + head + own + lines[1:]) + "\n"


def simulate(folder, deck, cells, kit, where):
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise Refused("ngspice is not on PATH")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(cells, folder / "cells.spice")
    spiceinit = (kit / "libs.tech/ngspice/.spiceinit").read_text(encoding="utf-8")
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n", encoding="utf-8")
    (folder / "run.sp").write_text(deck, encoding="utf-8")

    environment = os.environ | {"PDK": KIT, "OMP_NUM_THREADS": "1"}
    began = time.monotonic()
    try:
        done = subprocess.run(
            [ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment, timeout=NGSPICE_SECONDS
        )
    except subprocess.TimeoutExpired:
        raise Refused(f"{where}: ngspice ran past {NGSPICE_SECONDS} s in {folder}") from None
    seconds = time.monotonic() - began
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output, encoding="utf-8")

    errors = [line.strip() for line in output.splitlines() if line.strip().lower().startswith("error")]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else "\n".join(output.splitlines()[-4:])
        raise Refused(f"{where}: ngspice exited {done.returncode} in {folder}: {reason}")
    return output, seconds
