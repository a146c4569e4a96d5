#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import stb_probe
from stb_probe import CELL, DRIVE_NET, GATE_NET, StbError

STEP = 1e-3
READABLE_OVERSHOOT = 0.01
STEP_POINTS = 5000


def without_capacitors(text):
    """Drops MCP and MCD, the MOS capacitors on PG and ND, whose drain, source and bulk share VDD or VSS."""
    lines = stb_probe.logical_lines(text)
    start, end = stb_probe.cell_span(lines, CELL)
    kept, dropped = [], []
    for index, line in enumerate(lines):
        tokens = stb_probe.tokens_of(line)
        names = stb_probe.positional(tokens)
        if start < index < end and len(names) == 6:
            model, rails = names[-1].lower(), {names[1].lower(), names[3].lower(), names[4].lower()}
            gate = names[2].lower()
            on_loop = stb_probe.is_piece(gate, "pg") or stb_probe.is_piece(gate, "nd")
            if on_loop and (model, rails) in (("sg13_lv_pmos", {"vdd"}), ("sg13_lv_nmos", {"vss"})):
                dropped.append(gate)
                continue
        kept.append(line)
    if sorted(dropped) != ["nd", "pg"]:
        raise StbError(f"expected one capacitor on each of PG and ND, found {dropped}")
    return "\n".join(kept) + "\n"


def bench_lines(nets, vdd, cbias):
    return f"""xdut {' '.join(nets)} {CELL}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vload iout load 0
xload load load 0 0 sg13_lv_nmos w=2u l=1u ng=1
cbias iout 0 {cbias}
"""


def inductor_break(folder, header, nets, vdd, cbias):
    deck = f"""stb cross-check: loop gain through an inductor break at the gate of MN2
.include {header}
.include stb_cells.spice

{bench_lines(nets, vdd, cbias)}
lbreak {DRIVE_NET} {GATE_NET} 1g
cinject {GATE_NET} inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
wrdata lc_op.dat i(vload)
ac {stb_probe.SWEEP}
wrdata lc_ac.dat v({DRIVE_NET}) v({GATE_NET})
.endc
.end
"""
    (folder / "lc.sp").write_text(deck)
    stb_probe.run_ngspice(folder, "lc.sp", ("lc_op.dat", "lc_ac.dat"), log="lc.log")
    iout = stb_probe.read_table(folder / "lc_op.dat", 2)[0][1]
    rows = stb_probe.read_table(folder / "lc_ac.dat", 5)
    stb_probe.check_sweep(rows)
    frequencies = [row[0] for row in rows]
    gains = [-complex(row[1], row[2]) / complex(row[3], row[4]) for row in rows]
    magnitudes, phases = stb_probe.bode(frequencies, gains)
    margin, _ = stb_probe.phase_margin(frequencies, magnitudes, phases)
    return iout, margin


def step_response(folder, header, nets, vdd, cbias, unity_hz):
    # the window follows the loop: a delay of one unity period, then 30 more
    start = 1 / unity_hz
    stop = 31 / unity_hz
    deck = f"""stb cross-check: closed-loop step in series with the gate of MN2
.include {header}
.include stb_cells.spice

{bench_lines(nets, vdd, cbias)}
vprobe {GATE_NET} {DRIVE_NET} dc 0 pwl(0 0 {start:.6e} 0 {start * 1.001:.6e} {STEP})

.option method=gear reltol=1e-6 vntol=1e-10
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {stop / STEP_POINTS:.6e} {stop:.6e}
wrdata step.dat v({DRIVE_NET})
.endc
.end
"""
    (folder / "step.sp").write_text(deck)
    stb_probe.run_ngspice(folder, "step.sp", ("step.dat",), log="step.log")
    return overshoot(stb_probe.read_table(folder / "step.dat", 2), start, stop)


def overshoot(rows, start, stop):
    if abs(rows[-1][0] - stop) > 1e-3 * stop:
        raise StbError(f"the step run stopped at {rows[-1][0]:g} s")
    before = [value for time, value in rows if time <= start]
    after = [value for time, value in rows if time > start]
    if not before or len(after) < 100:
        raise StbError("the step run holds too few points")
    response = [value - before[-1] for value in after]
    tail = len(response) // 20
    final = sum(response[-tail:]) / tail
    if final == 0:
        raise StbError("the step left ND where it was")
    return max(value / final for value in response) - 1


def damping(peak):
    logarithm = math.log(peak)
    return -logarithm / math.sqrt(math.pi**2 + logarithm**2)


def phase_margin_of(zeta):
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)))


def check(label, netlist_text, header, folder, vdd, cbias):
    folder.mkdir(exist_ok=True)
    source = folder / "source.spice"
    source.write_text(netlist_text)
    tian = stb_probe.measure(source, header, folder, vdd, cbias)
    iout_tian = stb_probe.read_table(folder / "stb_op.dat", 2)[0][1]

    text, ports, gate = stb_probe.split_gate(netlist_text)
    nets = stb_probe.instance_nets(ports, gate)
    iout_lc, lc = inductor_break(folder, header.resolve(), nets, vdd, cbias)
    if abs(iout_lc - iout_tian) > stb_probe.OP_AGREEMENT * iout_tian:
        raise StbError(f"{label}: the inductor break moved the operating point")
    peak = step_response(folder, header.resolve(), nets, vdd, cbias, tian["unity_hz"])

    print(f"{label}_pm_tian_deg = {tian['pm_deg']:.6g}")
    print(f"{label}_unity_hz = {tian['unity_hz']:.6g}")
    print(f"{label}_pm_lc_deg = {lc:.6g}")
    print(f"{label}_overshoot_pct = {peak * 100:.6g}")
    if peak >= READABLE_OVERSHOOT:
        zeta = damping(peak)
        print(f"{label}_zeta = {zeta:.6g}")
        print(f"{label}_pm_step_deg = {phase_margin_of(zeta):.6g}")
    else:
        print(f"{label}: overshoot under {READABLE_OVERSHOOT * 100:g}%, too well damped to read a margin from it")


def main():
    try:
        netlist = Path(stb_probe.required("SIGNOFF_NETLIST"))
        header = Path(stb_probe.required("SIGNOFF_HEADER"))
        folder = Path(stb_probe.required("SIGNOFF_DIR"))
        vdd = stb_probe.spice_number(stb_probe.required("SIGNOFF_VDD"), "SIGNOFF_VDD")
        cbias = stb_probe.spice_number(os.environ.get("SIGNOFF_CBIAS") or stb_probe.DEFAULT_CBIAS, "SIGNOFF_CBIAS")
        if not netlist.is_file():
            raise StbError(f"no netlist {netlist}")
        text = netlist.read_text(errors="replace")
        check("design", text, header, folder / "design", vdd, cbias)
        check("nocap", without_capacitors(text), header, folder / "nocap", vdd, cbias)
    except StbError as error:
        print(f"stb_crosscheck: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
