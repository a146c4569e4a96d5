import csv
import math
import tomllib

COLUMNS = ["row", "where", "value", "unit", "netlist"]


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


# every line of signoff's spec/values.csv after its header, as (place, row, where, value, unit, netlist)
def lines(path):
    try:
        with open(path, newline="", encoding="utf-8") as stream:
            rows = list(csv.reader(stream))
    except FileNotFoundError:
        raise Refused(f"{path} does not exist") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise Refused(f"{path} cannot be read as CSV: {error}") from None

    if not rows or rows[0] != COLUMNS:
        raise Refused(f"{path} does not start with the header {','.join(COLUMNS)}")
    for index, line in enumerate(rows[1:], start=2):
        at = f"{path} line {index}"
        if len(line) != len(COLUMNS):
            raise Refused(f"{at} has {len(line)} fields, not {len(COLUMNS)}")
        yield (at, *line)


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise Refused(f"{path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise Refused(f"{path} is not TOML: {error}") from None
