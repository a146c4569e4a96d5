#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

CODES = 64
TOP = CODES - 1
WHOLE = 1e-9
SWEEP_FILE = "trimsweep.txt"
CODE_FILE = "code.txt"
MODES = ("sweep", "code")

# float() alone would also take nan, inf and 1_000
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class Refused(Exception):
    pass


def number(word, where):
    if not NUMBER.fullmatch(word):
        raise Refused(f"{where}: {word!r} is not a number")
    value = float(word)
    if not math.isfinite(value):
        raise Refused(f"{where}: {word} is out of range")
    return value


# ngspice echo may write a code as 3.700000e+01
def whole(word, where):
    value = number(word, where)
    nearest = round(value)
    if abs(value - nearest) > WHOLE:
        raise Refused(f"{where}: code {word} is not a whole number")
    return nearest


def in_range(code, where):
    if not 0 <= code <= TOP:
        raise Refused(f"{where}: code {code} is outside 0 to {TOP}")
    return code


def lines(path):
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise Refused(f"{path} does not exist") from None
    except OSError as error:
        raise Refused(f"{path}: {error.strerror}") from None

    found = []
    for row, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if words:
            found.append((f"{path}:{row}", words))
    if not found:
        raise Refused(f"{path} is empty")
    return found


def read_sweep(path):
    currents = {}
    for where, words in lines(path):
        if len(words) != 2:
            count = "one word" if len(words) == 1 else f"{len(words)} words"
            raise Refused(f"{where}: {count}, not the two of 'code iout_ua'")
        code = in_range(whole(words[0], where), where)
        current = number(words[1], where)

        if code in currents:
            raise Refused(f"{where}: code {code} appears twice")
        if currents and code < max(currents):
            raise Refused(f"{where}: code {code} follows code {max(currents)}")
        if current <= 0:
            raise Refused(f"{where}: the current at code {code} is {words[1]} uA, not above zero")
        currents[code] = current

    missing = [code for code in range(CODES) if code not in currents]
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise Refused(f"{path} holds {len(currents)} codes, not {CODES}, and lacks code {missing[0]}{more}")
    return [currents[code] for code in range(CODES)]


def mean_step(currents):
    if len(currents) != CODES:
        raise Refused(f"{len(currents)} currents, not {CODES}")
    step = (currents[TOP] - currents[0]) / TOP
    if not step > 0:
        raise Refused(
            f"the current does not rise with the code ({currents[0]:.6g} uA at code 0, {currents[TOP]:.6g} uA at code {TOP})"
        )
    return step


def dnl(currents):
    step = mean_step(currents)
    worst = max(abs((after - before) / step - 1) for before, after in zip(currents, currents[1:]))
    if not math.isfinite(worst):
        raise Refused(f"a step of the sweep is out of range against the mean step of {step:.6g} uA")
    return worst


def read_code(path):
    found = lines(path)
    if len(found) > 1:
        raise Refused(f"{found[1][0]}: a second line, where the file holds one code")
    where, words = found[0]
    if len(words) != 1:
        raise Refused(f"{where}: {len(words)} words, not one code")
    return in_range(whole(words[0], where), where)


def code_margin(code):
    in_range(code, "code_margin")
    return min(code, TOP - code)


def figures(mode, folder):
    if mode == "sweep":
        currents = read_sweep(folder / SWEEP_FILE)
        return {"dnl_lsb": f"{dnl(currents):.6g}", "step_na": f"{mean_step(currents) * 1e3:.6g}"}
    return {"code_margin": str(code_margin(read_code(folder / CODE_FILE)))}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if not argv:
            raise Refused(f"no mode, give one of {', '.join(MODES)}")
        if len(argv) > 1 or argv[0] not in MODES:
            raise Refused(f"unknown mode {' '.join(argv)!r}, give one of {', '.join(MODES)}")
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise Refused("SIGNOFF_DIR is not set")
        found = figures(argv[0], Path(folder))
    except Refused as error:
        print(f"trim_post: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
