import argparse
import math
import os
import sys
from pathlib import Path

import numpy
import skrf

LOAD_F = 100e-15
REFERENCE_OHM = 50.0
BAND_HZ = (0.4e9, 1.0e9)
CARRIER_HZ = 868e6
MATCH_HZ = 1e3
COLUMNS = 9
FILE_NAME = "lna.s2p"
UNITS = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}


class Refused(Exception):
    pass


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise Refused(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise Refused(f"{where}: {word} is not finite")
    return value


def options(words, where):
    words = [word.upper() for word in words]
    unit = next((word for word in words if word in UNITS), None)
    if unit is None:
        raise Refused(f"{where}: the option line names no frequency unit")
    if "S" not in words or any(word in words for word in ("Y", "Z", "G", "H")):
        raise Refused(f"{where}: the file does not hold S-parameters")
    if "R" not in words or words.index("R") + 1 >= len(words):
        raise Refused(f"{where}: the option line gives no reference resistance")
    resistance = number(words[words.index("R") + 1], where)
    if resistance != REFERENCE_OHM:
        raise Refused(f"{where}: reference is R {resistance:g}, not R {REFERENCE_OHM:g}")
    return UNITS[unit]


def frequencies(path):
    scale, found = None, []
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise Refused(f"{path}: {error.strerror}") from None

    for row, line in enumerate(text.splitlines(), start=1):
        where = f"{path}:{row}"
        words = line.split("!", 1)[0].split()
        if not words:
            continue

        if words[0].startswith("#"):
            if scale is not None:
                raise Refused(f"{where}: a second option line")
            words[0] = words[0][1:]
            scale = options([word for word in words if word], where)
            continue

        if scale is None:
            raise Refused(f"{where}: data before the option line")
        if len(words) != COLUMNS:
            raise Refused(f"{where}: {len(words)} columns, not the {COLUMNS} of a 2-port")
        values = [number(word, where) for word in words]
        frequency = values[0] * scale
        if found and frequency <= found[-1]:
            raise Refused(f"{where}: frequency {frequency:g} Hz does not rise")
        found.append(frequency)

    if scale is None:
        raise Refused(f"{path} has no option line")
    if not found:
        raise Refused(f"{path} has no data")
    return numpy.array(found)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise Refused(f"{path} does not exist")
    expected = frequencies(path)

    # the file is parsed here first because scikit-rf may reflow a short line into the next
    # and takes a falling frequency as the start of noise data
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise Refused(f"{path}: scikit-rf cannot read it ({' '.join(str(error).split())})") from None

    if network.nports != 2:
        raise Refused(f"{path}: scikit-rf reads {network.nports} ports, not 2")
    if len(network.f) != len(expected) or not numpy.allclose(network.f, expected, rtol=1e-12, atol=0):
        raise Refused(f"{path}: scikit-rf reads {len(network.f)} points where the file has {len(expected)}")
    if not numpy.all(numpy.isfinite(network.s)):
        raise Refused(f"{path}: an S-parameter is not finite")
    if not numpy.all(network.z0 == REFERENCE_OHM):
        raise Refused(f"{path}: scikit-rf reads a port reference other than {REFERENCE_OHM:g} Ohm")
    return network


def terminated(network, farad=LOAD_F):
    # (ZL - R) / (ZL + R) with ZL = 1 / (j w C), written with j w C R so that dc stays finite
    load = 1j * 2 * numpy.pi * network.f * farad * REFERENCE_OHM
    reflection = (1 - load) / (1 + load)
    termination = skrf.Network(
        frequency=network.frequency,
        s=reflection.reshape(-1, 1, 1),
        z0=REFERENCE_OHM,
        name="load",
    )
    return skrf.network.connect(network, 1, termination, 0).s[:, 0, 0]


def decibels(values):
    with numpy.errstate(divide="ignore", invalid="ignore"):
        return 20 * numpy.log10(numpy.abs(values))


def worst_in_band(freq, db, low, high):
    freq, db = numpy.asarray(freq), numpy.asarray(db)
    inside = (freq >= low) & (freq <= high)
    if not inside.any():
        raise Refused(f"no point from {low / 1e9:g} to {high / 1e9:g} GHz")
    index = numpy.flatnonzero(inside)[numpy.argmax(db[inside])]
    return float(db[index]), float(freq[index])


def at(freq, values, f0):
    freq = numpy.asarray(freq)
    index = int(numpy.argmin(numpy.abs(freq - f0)))
    if abs(freq[index] - f0) > MATCH_HZ:
        raise Refused(f"no point within {MATCH_HZ:g} Hz of {f0 / 1e6:g} MHz")
    return values[index]


def figures(network, farad=LOAD_F):
    reflection = decibels(terminated(network, farad))
    worst, worst_hz = worst_in_band(network.f, reflection, *BAND_HZ)
    found = {
        "s11_max_db": worst,
        "s21_db": float(at(network.f, decibels(network.s[:, 1, 0]), CARRIER_HZ)),
        "s11_868_db": float(at(network.f, reflection, CARRIER_HZ)),
        "s11_worst_ghz": worst_hz / 1e9,
    }
    for name, value in found.items():
        if not math.isfinite(value):
            raise Refused(f"{name} is {value}")
    return found


def source(file):
    if file:
        return Path(file)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise Refused("SIGNOFF_DIR is not set and no --file was given")
    return Path(folder) / FILE_NAME


def main(argv=None):
    parser = argparse.ArgumentParser(description="Input reflection and gain of the LNA from the sp bench.")
    parser.add_argument("--file", help=f"Touchstone file to read in place of $SIGNOFF_DIR/{FILE_NAME}")
    arguments = parser.parse_args(argv)

    try:
        found = figures(read(source(arguments.file)))
    except Refused as error:
        print(f"sp_post: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
