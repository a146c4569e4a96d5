#!/usr/bin/env python3
import math
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DC_BENCH = ROOT / "benches/iref/dc.sp"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"

VNOM = 1.2
TNOM = 27.0
SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-40.0, 27.0, 125.0)

# wake run as in the wake bench: VDD ramps to 1.2 V by 10 us, EN crosses half
# of it rising at 31 and 67 us and falling at 46 us, and the final value is the
# mean IOUT over the last 2 us
EDGE = 67e-6
OFF_AT = 30e-6
STOP = 87e-6
FINAL_FROM = 85e-6
BAND = 0.02
TAIL_FROM = 1.0

LOAD = """vload iout load 0
xload load load 0 0 sg13_lv_nmos w=2u l=1u ng=1
cbias iout 0 1p
"""


class FitError(Exception):
    pass


# ngspice

def header(netlist, temperature, vdd=VNOM):
    return f"""iref model fit
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.temp {temperature:g}
.param vdd={vdd:g}
.param cbias=1p
.include {netlist}
"""


def run_ngspice(folder, deck, osdi=None):
    folder.mkdir(parents=True)
    spiceinit = SPICEINIT.read_text()
    if osdi is not None:
        spiceinit += f"\nosdi '{osdi}'\n"
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    environment.pop("SPICE_USERINIT_DIR", None)
    try:
        result = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True
        )
    except FileNotFoundError:
        raise FitError("ngspice is not on PATH") from None
    text = result.stdout + result.stderr
    if result.returncode != 0:
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        raise FitError(f"ngspice failed in {folder.name}: {' / '.join(lines[-3:])}")
    return text


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                found[name.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                pass
    return found


# static points

def static_point(folder, netlist, vdd, temperature):
    body = DC_BENCH.read_text().split("\n", 1)[1]
    text = run_ngspice(folder, header(netlist, temperature, vdd) + body)
    found = figures(text)
    if "iout_ua" not in found or "isupply_ua" not in found:
        raise FitError(f"the dc bench printed no iout_ua or isupply_ua at {vdd:g} V, {temperature:g} C")
    return found["iout_ua"] * 1e-6, found["isupply_ua"] * 1e-6


# wake

def wake_run(folder, netlist, osdi=None):
    # vpin carries the current that leaves the cell, before the 1 pF takes its share
    deck = header(netlist, TNOM) + f"""
xdut vdd 0 en pin iref
vdd vdd 0 pwl(0 0 10u {VNOM:g})
ven en 0 pwl(0 0 30.995u 0 31.005u {VNOM:g} 45.995u {VNOM:g} 46.005u 0 66.995u 0 67.005u {VNOM:g})
vpin pin iout 0
{LOAD}
.option method=gear
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10n {STOP:g}
wrdata wake.dat v(en) i(vload) i(vpin) i(vdd)
.endc
.end
"""
    run_ngspice(folder, deck, osdi)
    path = folder / "wake.dat"
    if not path.is_file():
        raise FitError("the wake run wrote no wake.dat")
    rows = []
    for line in path.read_text().splitlines()[1:]:
        rows.append([float(value) for value in line.split()])
    if len(rows) < 100 or abs(rows[-1][0] - STOP) > 1e-3 * STOP:
        raise FitError("the wake run stopped early")
    return rows


def at(rows, column, time):
    for previous, row in zip(rows, rows[1:]):
        if previous[0] <= time <= row[0]:
            share = (time - previous[0]) / (row[0] - previous[0])
            return previous[column] + share * (row[column] - previous[column])
    raise FitError(f"no sample at {time:g} s")


def mean(rows, column, start):
    area = 0.0
    for previous, row in zip(rows, rows[1:]):
        if previous[0] >= start:
            area += 0.5 * (previous[column] + row[column]) * (row[0] - previous[0])
    return area / (rows[-1][0] - start)


def fit_wake(rows):
    edge = None
    for previous, row in zip(rows, rows[1:]):
        if previous[1] < VNOM / 2 <= row[1]:
            edge = previous[0] + (row[0] - previous[0]) * (VNOM / 2 - previous[1]) / (row[1] - previous[1])
    if edge is None or abs(edge - EDGE) > 1e-8:
        raise FitError("EN does not cross half of VDD where expected")

    final = mean(rows, 2, FINAL_FROM)
    if final < 0.5e-6:
        raise FitError(f"IOUT ends at {final * 1e6:.3g} uA, the zero-current state")
    after = [row for row in rows if row[0] > edge]
    deviations = [(row[2] - final) / final for row in after]

    # the tail runs from where IOUT comes within 100% of its final value to where it enters the 2% band
    peak = max(range(len(after)), key=lambda index: abs(deviations[index]))
    end = next((index for index in range(peak, len(after)) if abs(deviations[index]) < BAND), None)
    if end is None:
        raise FitError("IOUT never enters its 2% band")
    start = end
    while start - 1 > peak and BAND <= abs(deviations[start - 1]) < TAIL_FROM:
        start -= 1
    if end - start < 3:
        raise FitError(f"only {end - start} points on the tail of the wake")
    times = [after[index][0] for index in range(start, end)]
    logs = [math.log(abs(deviations[index])) for index in range(start, end)]
    time_mean = sum(times) / len(times)
    log_mean = sum(logs) / len(logs)
    slope = sum((t - time_mean) * (y - log_mean) for t, y in zip(times, logs))
    slope /= sum((t - time_mean) ** 2 for t in times)
    if slope >= 0:
        raise FitError("the tail of the wake does not decay")
    tau = -1 / slope

    # the model's output is 1 + (kick - 2) exp(-t / tau) of its final value after
    # the edge, so this kick puts it into the 2% band when the cell's output
    # enters it; main() then corrects it for the model's own delay
    settle = settle_time(rows)
    kick = max(1.0, 2 + BAND * math.exp(settle / tau))

    off = -at(rows, 4, OFF_AT)
    return tau, kick, off, settle


def settle_time(rows):
    """From the last EN edge to the last crossing out of the 2% band, as the wake bench reads it."""
    edge = None
    for previous, row in zip(rows, rows[1:]):
        if previous[1] < VNOM / 2 <= row[1]:
            edge = previous[0] + (row[0] - previous[0]) * (VNOM / 2 - previous[1]) / (row[1] - previous[1])
    if edge is None:
        raise FitError("EN never rises")
    final = mean(rows, 2, FINAL_FROM)
    after = [row for row in rows if row[0] > edge]
    deviations = [abs(row[2] - final) / final for row in after]
    outside = [index for index in range(len(after) - 1) if deviations[index] >= BAND]
    if not outside:
        return 0.0
    last = outside[-1]
    span = deviations[last] - deviations[last + 1]
    fraction = (deviations[last] - BAND) / span if span > 0 else 0.0
    return after[last][0] + fraction * (after[last + 1][0] - after[last][0]) - edge


# fit

def fit(netlist):
    points = [(vdd, TNOM) for vdd in SUPPLIES]
    points += [(VNOM, temperature) for temperature in TEMPERATURES if temperature != TNOM]
    with tempfile.TemporaryDirectory(prefix="fit_iref_") as scratch:
        scratch = Path(scratch)
        with ThreadPoolExecutor(max_workers=min(len(points) + 1, os.cpu_count() or 1)) as pool:
            wake = pool.submit(wake_run, scratch / "wake", netlist)
            static = {
                point: pool.submit(static_point, scratch / f"dc_{index}", netlist, *point)
                for index, point in enumerate(points)
            }
            rows = wake.result()
            static = {point: job.result() for point, job in static.items()}

    i0, isupply = static[(VNOM, TNOM)]
    spread = [(vdd - VNOM, static[(vdd, TNOM)][0] / i0 - 1) for vdd in SUPPLIES]
    a = sum(dv * r for dv, r in spread) / sum(dv * dv for dv, _ in spread)

    coldest, hottest = TEMPERATURES[0], TEMPERATURES[-1]
    cold, hot = coldest - TNOM, hottest - TNOM
    cold_ratio = static[(VNOM, coldest)][0] / i0 - 1
    hot_ratio = static[(VNOM, hottest)][0] / i0 - 1
    determinant = cold * hot * hot - hot * cold * cold
    b = (cold_ratio * hot * hot - hot_ratio * cold * cold) / determinant
    c = (cold * hot_ratio - hot * cold_ratio) / determinant

    tau, kick, off, settle = fit_wake(rows)
    return settle, {
        "i0": i0,
        "a": a,
        "b": b,
        "c": c,
        "irest": isupply - i0,
        "ioff": off,
        "tau": tau,
        "kick": kick,
    }


MODEL = """// generated by python3 scripts/fit_iref_model.py {netlist} {output}
`include "constants.vams"
`include "disciplines.vams"

module iref(VDD, VSS, EN, IOUT);
    inout VDD, VSS, EN, IOUT;
    electrical VDD, VSS, EN, IOUT;
    electrical wake;

    // iout = i0 (1 + a (v - vnom) + b (t - tnom) + c (t - tnom)^2), t in C
    parameter real i0 = {i0:.6e} from (0:inf);
    parameter real a = {a:.6e};
    parameter real b = {b:.6e};
    parameter real c = {c:.6e};
    parameter real vnom = {vnom:g};
    parameter real tnom = {tnom:g};

    // supply current beside iout when on, and when off at vnom
    parameter real irest = {irest:.6e} from [0:inf);
    parameter real ioff = {ioff:.6e} from [0:inf);

    // the start-up circuit dumps charge into IOUT on wake, so the output steps
    // to kick times its level and decays with tau; a plain first-order rise
    // cannot charge the 1 pF load as fast as the cell does
    parameter real tau = {tau:.6e} from (0:inf);
    parameter real kick = {kick:.6g} from [1:inf);

    // EN switch width, and the drop below VDD where the output folds back so
    // that a light load is not driven above the supply
    parameter real en_width = 10e-3 from (0:inf);
    parameter real vheadroom = 50e-3 from (0:inf);

    real vsupply, offset, scale, enabled, state, level, headroom;

    analog begin
        vsupply = V(VDD, VSS);
        offset = $temperature - `P_CELSIUS0 - tnom;
        scale = 1 + a * (vsupply - vnom) + b * offset + c * offset * offset;
        enabled = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * vsupply) / en_width));

        // wake state
        I(wake) <+ V(wake) - enabled;
        I(wake) <+ ddt(tau * V(wake));
        state = V(wake);
        level = state + (kick - 1) * max(enabled - state, 0);

        // output and supply
        headroom = max(tanh(V(VDD, IOUT) / vheadroom), 0);
        I(VDD, IOUT) <+ i0 * scale * level * headroom;
        I(VDD, VSS) <+ irest * scale * level + ioff * (1 - state) * vsupply / vnom;
    end
endmodule
"""


WRAPPER = """.subckt iref VDD VSS EN IOUT
nbehaviour VDD VSS EN IOUT iref_behaviour
.model iref_behaviour iref
.ends iref
"""
CALIBRATIONS = 3


def calibrate(settle, parameters, netlist_argument, output_argument):
    """Runs the model's own wake and moves the kick by the model's delay past the decay, so
    that the model settles when the netlist does; returns the model's text."""
    for attempt in range(CALIBRATIONS + 1):
        text = MODEL.format(netlist=netlist_argument, output=output_argument, vnom=VNOM, tnom=TNOM, **parameters)
        if attempt == CALIBRATIONS:
            return text
        with tempfile.TemporaryDirectory(prefix="fit_iref_model_") as scratch:
            scratch = Path(scratch)
            (scratch / "iref.va").write_text(text)
            result = subprocess.run(
                ["openvaf", "iref.va", "-o", "iref.osdi"], cwd=scratch, capture_output=True, text=True
            )
            if result.returncode != 0:
                raise FitError(f"openvaf could not compile the model: {result.stdout}{result.stderr}")
            (scratch / "wrapper.spice").write_text(WRAPPER)
            rows = wake_run(scratch / "wake", scratch / "wrapper.spice", scratch / "iref.osdi")
        tau, kick = parameters["tau"], parameters["kick"]
        if kick <= 2:
            return text
        delay = settle_time(rows) - tau * math.log((kick - 2) / BAND)
        parameters["kick"] = 2 + BAND * math.exp(max(settle - delay, 0.0) / tau)


def main():
    if len(sys.argv) != 3:
        print("usage: fit_iref_model.py EXTRACTED_NETLIST MODEL_VA", file=sys.stderr)
        return 2
    netlist_argument, output_argument = sys.argv[1:]
    netlist = Path(netlist_argument).resolve()
    try:
        if not netlist.is_file():
            raise FitError(f"no netlist {netlist_argument}")
        if not SPICEINIT.is_file():
            raise FitError(f"no {SPICEINIT}")
        if shutil.which("ngspice") is None:
            raise FitError("ngspice is not on PATH")
        settle, parameters = fit(netlist)
        text = calibrate(settle, parameters, netlist_argument, output_argument)
    except FitError as error:
        print(f"fit_iref_model: {error}", file=sys.stderr)
        return 1

    Path(output_argument).write_text(text)
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
