#!/usr/bin/env python3
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

CELL = "iref"
DRIVE_NET = "stb_drive"
GATE_NET = "stb_gate"
SWEEP = "dec 10 1 10g"
SWEEP_POINTS = 101
DEFAULT_CBIAS = "1p"

# the operating point must carry this much at IOUT and agree with the end of
# the enable transient
MIN_IOUT = 0.1e-6
OP_AGREEMENT = 0.02
ENABLE_END = 6e-6

# the trimmed cell's transient lost its step while EN held the loop off at the
# default abstol of 1 pA; 10 pA is three decades under the current it checks
SOLVER_OPTIONS = {"iref_trim": " abstol=1e-11"}

# a negative loop starts near 0 deg
LOW_FREQUENCY_PHASE_LIMIT = 45.0

PORT_NETS = {"vdd": "vdd", "vss": "0", "en": "en", "iout": "iout"}

# trim bits of each cell the bench serves, TRIM0 the least significant
TRIM_BITS = {"iref": 0, "iref_trim": 6}


class StbError(Exception):
    pass


# netlist split

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise StbError("netlist starts with a continuation line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def tokens_of(line):
    return re.sub(r"\s*=\s*", "=", line.strip()).split()


def positional(tokens):
    names = []
    for token in tokens:
        if "=" in token:
            break
        names.append(token)
    return names


def is_piece(net, name):
    net = net.lower()
    return net == name or net.startswith(name + "__")


def cell_span(lines, cell):
    starts = []
    for index, line in enumerate(lines):
        tokens = tokens_of(line)
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1].lower() == cell:
            starts.append(index)
    if not starts:
        raise StbError(f"no .subckt {cell} in the netlist")
    if len(starts) > 1:
        raise StbError(f".subckt {cell} appears {len(starts)} times in the netlist")
    start = starts[0]
    for index in range(start + 1, len(lines)):
        tokens = tokens_of(lines[index])
        if tokens and tokens[0].lower() == ".ends":
            return start, index
        if tokens and tokens[0].lower() == ".subckt":
            raise StbError(f".subckt {cell} holds a nested .subckt")
    raise StbError(f".subckt {cell} has no .ends")


def lv_nmos_terminals(line):
    tokens = tokens_of(line)
    if not tokens or tokens[0][0].lower() not in "xm":
        return None
    names = positional(tokens)
    if len(names) < 2 or names[-1].lower() != "sg13_lv_nmos":
        return None
    nodes = names[1:-1]
    if len(nodes) != 4:
        raise StbError(f"sg13_lv_nmos with {len(nodes)} terminals: {line.strip()}")
    return nodes


def is_mn2_channel(drain, source):
    return (is_piece(drain, "pg") and is_piece(source, "nx")) or (
        is_piece(drain, "nx") and is_piece(source, "pg")
    )


def device_nets(lines):
    nets = set()
    for line in lines:
        tokens = tokens_of(line)
        if tokens and tokens[0][0] not in "*.":
            nets.update(token.lower() for token in positional(tokens)[1:])
    return nets


def piece_number(piece):
    suffix = piece.partition("__")[2]
    return (0, int(suffix), piece) if suffix.isdigit() else (1, 0, piece)


def drive_piece(nets):
    pieces = [net for net in nets if is_piece(net, "nd")]
    if "nd" in pieces:
        return "nd"
    # without a plain ND the lowest-numbered piece drives, so the choice
    # does not depend on the order of the lines
    return min(pieces, key=piece_number)


def split_gate(text, cell=CELL):
    """Moves the gates of MN2 from the pieces of ND onto GATE_NET and makes both nets ports.

    Returns the new netlist, the ports in order and the piece of ND that drives the probe.
    """
    lines = logical_lines(text)
    start, end = cell_span(lines, cell)

    used = {token.lower() for line in lines[start:end] for token in positional(tokens_of(line))}
    if GATE_NET in used:
        raise StbError(f"net {GATE_NET} already exists in {cell}")

    fingers = []
    for index in range(start + 1, end):
        nodes = lv_nmos_terminals(lines[index])
        if nodes and is_mn2_channel(nodes[0], nodes[2]):
            fingers.append(index)
    if not fingers:
        raise StbError(f"no sg13_lv_nmos between PG and NX (MN2) in {cell}")

    gates = sorted({lv_nmos_terminals(lines[index])[1].lower() for index in fingers})
    stray = [net for net in gates if not is_piece(net, "nd")]
    if stray and len(gates) > 1:
        raise StbError(
            f"the gates of MN2 sit on more than one net: {', '.join(gates)} ({', '.join(stray)} not on ND)"
        )
    if stray:
        raise StbError(f"the gate of MN2 sits on {stray[0]}, not on ND")
    gate = drive_piece(device_nets(lines[start + 1:end]))

    for index in fingers:
        tokens = tokens_of(lines[index])
        tokens[2] = GATE_NET
        lines[index] = " ".join(tokens)

    header = tokens_of(lines[start])
    ports = positional(header)[2:]
    if gate in (port.lower() for port in ports):
        raise StbError(f"{gate} is already a port of {cell}")
    ports += [gate, GATE_NET]
    lines[start] = " ".join(header[:2] + ports + header[len(positional(header)):])
    return "\n".join(lines) + "\n", ports, gate


def port_nets(cell=CELL, code=None):
    if TRIM_BITS[cell] and code is None:
        raise StbError(f"{cell} needs a trim code")
    nets = dict(PORT_NETS)
    for bit in range(TRIM_BITS[cell]):
        nets[f"trim{bit}"] = "vdd" if code >> bit & 1 else "0"
    return nets


def instance_nets(ports, gate, cell=CELL, code=None):
    drives = port_nets(cell, code)
    nets = []
    for port in ports:
        name = port.lower()
        if name == gate:
            nets.append(DRIVE_NET)
        elif name == GATE_NET:
            nets.append(GATE_NET)
        elif name in drives:
            nets.append(drives[name])
        else:
            raise StbError(f"{cell} has a port {port} that the bench does not drive")
    missing = set(drives) - {port.lower() for port in ports}
    if missing:
        raise StbError(f"{cell} lacks the ports {', '.join(sorted(missing))}")
    return nets


# deck

def probe_deck(header, cells, nets, vdd, cbias, cell=CELL):
    return f"""stb: loop gain of {cell} with a Tian probe at the gate of MN2
.include {header}
.include {cells}

xdut {' '.join(nets)} {cell}
vdd vdd 0 {vdd}
ven en 0 dc {vdd} pwl(0 0 1u 0 1.01u {vdd})
vload iout load 0
xload load load 0 0 sg13_lv_nmos w=2u l=1u ng=1
cbias iout 0 {cbias}

vprobe {GATE_NET} {DRIVE_NET} dc 0 ac 1
iprobe 0 {DRIVE_NET} dc 0 ac 0

.option method=gear{SOLVER_OPTIONS.get(cell, "")}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale

op
wrdata stb_op.dat i(vload)

ac {SWEEP}
wrdata stb_voltage.dat v({DRIVE_NET}) v({GATE_NET})

alter vprobe acmag=0
alter iprobe acmag=1
ac {SWEEP}
wrdata stb_current.dat i(vprobe) v({DRIVE_NET}) v({GATE_NET})

tran 20n {ENABLE_END * 1e6:g}u
wrdata stb_enable.dat i(vload)
.endc
.end
"""


OUTPUTS = ("stb_op.dat", "stb_voltage.dat", "stb_current.dat", "stb_enable.dat")


# ngspice

def run_ngspice(folder, deck, outputs, log="stb.log"):
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True
        )
    except FileNotFoundError:
        raise StbError("ngspice is not on PATH") from None
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    if result.returncode != 0:
        errors = [line.strip() for line in text.splitlines() if "error" in line.lower()]
        reason = errors[0] if errors else f"exit status {result.returncode}"
        raise StbError(f"ngspice failed ({reason}), see {folder / log}")


def read_table(path, columns):
    if not path.is_file():
        raise StbError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise StbError(f"{path.name} holds no data")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != columns:
            raise StbError(f"{path.name} line {number} has {len(fields)} fields, not {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise StbError(f"{path.name} line {number} is not numeric: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise StbError(f"{path.name} line {number} is not finite: {line.strip()}")
        rows.append(values)
    return rows


def check_operating_point(op_rows, enable_rows):
    iout_op = op_rows[0][1]
    end_time, iout_end = enable_rows[-1]
    if abs(end_time - ENABLE_END) > 1e-3 * ENABLE_END:
        raise StbError(f"the enable transient stopped at {end_time:g} s")
    if iout_op < MIN_IOUT:
        raise StbError(f"the operating point is the zero-current state (IOUT {iout_op * 1e6:.4g} uA)")
    if abs(iout_op - iout_end) > OP_AGREEMENT * abs(iout_end):
        raise StbError(
            f"the operating point ({iout_op * 1e6:.4g} uA) and the end of the enable transient "
            f"({iout_end * 1e6:.4g} uA) disagree"
        )
    return iout_op


# loop gain

def tian(drive, gate, through):
    """Loop gain from the two runs of the probe.

    drive and gate are v(ND) and v(gate) with 1 V in series (gate minus drive),
    through is the current from ND into the gate side with 1 A injected into ND.
    """
    return -(drive + through) / (gate + through)


def check_sweep(rows):
    # an analysis that stops early still leaves its first rows behind
    if len(rows) != SWEEP_POINTS or rows[0][0] != 1 or abs(rows[-1][0] / 1e10 - 1) > 1e-9:
        raise StbError(f"the ac sweep holds {len(rows)} points from {rows[0][0]:g} to {rows[-1][0]:g} Hz")


def loop_gains(voltage_rows, current_rows):
    for rows in (voltage_rows, current_rows):
        check_sweep(rows)
    frequencies, gains = [], []
    for first, second in zip(voltage_rows, current_rows):
        if first[0] != second[0]:
            raise StbError(f"the two probe runs differ in frequency at {first[0]:g} Hz")
        drive = complex(first[1], first[2])
        gate = complex(first[3], first[4])
        if abs(gate - drive - 1) > 1e-6 * (1 + abs(drive)):
            raise StbError(f"the voltage run does not hold 1 V across the probe at {first[0]:g} Hz")
        # vprobe runs from the gate to ND, so its current is the negative of the one wanted
        through = -complex(second[1], second[2])
        if abs(complex(second[5], second[6]) - complex(second[3], second[4])) > 1e-6 * (
            1 + abs(complex(second[3], second[4]))
        ):
            raise StbError(f"the current run has a voltage across the probe at {first[0]:g} Hz")
        denominator = gate + through
        if denominator == 0:
            raise StbError(f"the loop gain is undefined at {first[0]:g} Hz")
        frequencies.append(first[0])
        gains.append(tian(drive, gate, through))
    return frequencies, gains


# margins

def unwrap(degrees):
    result = [degrees[0]]
    for value in degrees[1:]:
        turns = round((result[-1] - value) / 360.0)
        result.append(value + 360.0 * turns)
    return result


def crossings(frequencies, values, level):
    """Frequencies and fractions where values cross level, interpolated on log frequency."""
    found = []
    for index in range(len(values) - 1):
        before = values[index] - level
        after = values[index + 1] - level
        if (before >= 0) != (after >= 0):
            fraction = before / (before - after)
            low = math.log10(frequencies[index])
            high = math.log10(frequencies[index + 1])
            found.append((10 ** (low + fraction * (high - low)), index, fraction))
    return found


def between(values, index, fraction):
    return values[index] + fraction * (values[index + 1] - values[index])


def bode(frequencies, gains):
    if len(frequencies) < 2 or any(value <= 0 for value in frequencies):
        raise StbError("the sweep needs two or more positive frequencies")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise StbError("the sweep frequencies do not rise")
    if any(gain == 0 for gain in gains):
        raise StbError("the loop gain is zero somewhere in the sweep")
    magnitudes = [20 * math.log10(abs(gain)) for gain in gains]
    phases = unwrap([math.degrees(cmath.phase(gain)) for gain in gains])
    if abs(phases[0]) > LOW_FREQUENCY_PHASE_LIMIT:
        raise StbError(
            f"the loop gain has {phases[0]:.1f} deg at {frequencies[0]:g} Hz, so the loop is not negative there"
        )
    return magnitudes, phases


def phase_margin(frequencies, magnitudes, phases):
    unity = crossings(frequencies, magnitudes, 0.0)
    if not unity:
        raise StbError(
            f"the loop gain never crosses 0 dB between {frequencies[0]:g} and {frequencies[-1]:g} Hz "
            f"({magnitudes[0]:.1f} to {magnitudes[-1]:.1f} dB), phase margin undecided"
        )
    return min((180.0 + between(phases, index, fraction), frequency) for frequency, index, fraction in unity)


def gain_margin(frequencies, magnitudes, phases):
    # the phase may pass any odd multiple of 180 deg
    flips = []
    low = math.floor((min(phases) - 180.0) / 360.0)
    high = math.ceil((max(phases) - 180.0) / 360.0)
    for turn in range(low, high + 1):
        flips += crossings(frequencies, phases, 180.0 + 360.0 * turn)
    if not flips:
        raise StbError(
            f"the phase never reaches -180 deg up to {frequencies[-1]:g} Hz, gain margin undecided"
        )
    return min(-between(magnitudes, index, fraction) for _, index, fraction in flips)


def margins(frequencies, gains):
    magnitudes, phases = bode(frequencies, gains)
    margin, unity_frequency = phase_margin(frequencies, magnitudes, phases)
    return {
        "loop_gain_db": magnitudes[0],
        "pm_deg": margin,
        "gm_db": gain_margin(frequencies, magnitudes, phases),
        "unity_hz": unity_frequency,
    }


# bench

def required(name):
    value = os.environ.get(name, "")
    if not value:
        raise StbError(f"{name} is not set")
    return value


def spice_number(text, name):
    if not re.fullmatch(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?[a-z]*", text.strip(), re.IGNORECASE):
        raise StbError(f"{name} is not a number: {text}")
    return text.strip()


def trim_code(cell):
    bits = TRIM_BITS[cell]
    if not bits:
        if os.environ.get("SIGNOFF_CODE"):
            raise StbError(f"SIGNOFF_CODE is set, but {cell} has no trim code")
        return None
    text = required("SIGNOFF_CODE")
    if not re.fullmatch(r"[+-]?[0-9]+", text.strip()):
        raise StbError(f"SIGNOFF_CODE is not a whole number: {text}")
    code = int(text)
    if not 0 <= code < 1 << bits:
        raise StbError(f"SIGNOFF_CODE {code} is outside 0 to {(1 << bits) - 1}")
    return code


def cell_of(arguments):
    if len(arguments) > 1:
        raise StbError(f"expected one cell name, got {' '.join(arguments)}")
    cell = arguments[0] if arguments else CELL
    if cell not in TRIM_BITS:
        raise StbError(f"no bench for cell {cell} (known: {', '.join(TRIM_BITS)})")
    return cell


def measure(netlist, header, folder, vdd, cbias, cell=CELL, code=None):
    if not netlist.is_file():
        raise StbError(f"no netlist {netlist}")
    if not header.is_file():
        raise StbError(f"no header {header}")
    if not folder.is_dir():
        raise StbError(f"no run folder {folder}")

    text, ports, gate = split_gate(netlist.read_text(errors="replace"), cell)
    nets = instance_nets(ports, gate, cell, code)
    cells = folder / "stb_cells.spice"
    cells.write_text(text)
    (folder / "stb.sp").write_text(probe_deck(header.resolve(), cells.name, nets, vdd, cbias, cell))
    run_ngspice(folder, "stb.sp", OUTPUTS)

    op_rows = read_table(folder / "stb_op.dat", 2)
    enable_rows = read_table(folder / "stb_enable.dat", 2)
    check_operating_point(op_rows, enable_rows)
    voltage_rows = read_table(folder / "stb_voltage.dat", 5)
    current_rows = read_table(folder / "stb_current.dat", 7)
    return margins(*loop_gains(voltage_rows, current_rows))


def main():
    try:
        cell = cell_of(sys.argv[1:])
        netlist = Path(required("SIGNOFF_NETLIST"))
        header = Path(required("SIGNOFF_HEADER"))
        folder = Path(required("SIGNOFF_DIR"))
        vdd = spice_number(required("SIGNOFF_VDD"), "SIGNOFF_VDD")
        cbias = spice_number(os.environ.get("SIGNOFF_CBIAS") or DEFAULT_CBIAS, "SIGNOFF_CBIAS")
        code = trim_code(cell)
        figures = measure(netlist, header, folder, vdd, cbias, cell, code)
    except StbError as error:
        print(f"stb_probe: {error}", file=sys.stderr)
        return 1
    for name in ("loop_gain_db", "pm_deg", "gm_db", "unity_hz"):
        print(f"{name} = {figures[name]:.6g}")
    if code is not None:
        print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
