# stb bench

The stb bench measures the gain of the self-bias loop of `iref` with the loop broken at the gate of MN2, and gives the figure of the `phase_margin` row. Both the negative path through NX and MN1 and the positive path through PG and the mirror pass that gate, so the one break covers the whole loop. A deck cannot split a net of the extracted netlist, so the bench is a signoff command bench, `python3 scripts/stb_probe.py` with `cell = "iref"`. The script copies `$SIGNOFF_NETLIST` into `$SIGNOFF_DIR`, moves the gate of MN2 onto a net of its own, places a Tian probe between that net and ND, and runs one ngspice process with one thread in the same folder.

## Netlist split

MN2 is every `sg13_lv_nmos` line inside `.subckt iref` whose drain and source are PG and NX, in either order. Net names are compared without regard to case, and a piece of a net from an rc extraction (`nd__1`) counts as that net. A device drawn as several lines on the same nets is split line by line. The gates of all these lines must sit on one net, and that net must be ND.

The gate terminal of each MN2 line is moved to the new net `stb_gate`, and ND and `stb_gate` are appended to the ports of the copied cell so that the probe is placed at the top level. Every other terminal on ND stays there, including the gates of MCD and MSP, the drains of MN1, MP2 and MEN2, and the wiring capacitances of the net. Note that the wire to MN2's own gate belongs to ND in the extracted netlist, so its capacitance loads the drive side of the probe.

## Testbench

| Element | Value |
|---|---|
| supply | `$SIGNOFF_VDD` from VDD to VSS |
| EN | at VDD for the operating point and the ac runs, low until 1 us and high from 1.01 us in the enable transient |
| load | diode-connected `sg13_lv_nmos`, w = 2 um, l = 1 um, on IOUT through a 0 V current sense |
| cbias | `$SIGNOFF_CBIAS` from IOUT to VSS, 1 pF when the variable is not set |
| vprobe | from `stb_gate` (+) to ND (-), dc 0 |
| iprobe | from VSS into ND, dc 0 |
| sweep | ac from 1 Hz to 10 GHz, 10 points per decade (101 points) |

The header in `$SIGNOFF_HEADER` is included as signoff writes it, so models, temperature and seed come from signoff. A run takes about 1.6 s on one core, of which the enable transient takes most.

## Loop gain

Two ac runs are made with the same operating point. In the voltage run vprobe carries 1 V ac and iprobe nothing, and v(ND) and v(`stb_gate`) are recorded. In the current run vprobe carries nothing and iprobe injects 1 A ac into ND, and the current from ND through the probe into the gate side is recorded. With vx and vy the two voltages of the first run and i the current of the second, the loop gain is

    T = -(vx + i) / (vy + i)

T is positive at low frequency for a negative loop. The formula holds only when the gate side is the input of the loop, as it is for MN2. With the sides of the probe exchanged or the sign of i flipped it gives a wrong gain, and a loop that runs from ND into the gate side reads negative at low frequency, which the bench refuses. The script checks that the voltage run holds 1 V across the probe and that the current run holds none, so a failed `alter` between the runs is caught.

## Figures

| Figure | Meaning |
|---|---|
| `loop_gain_db` | magnitude of T at 1 Hz |
| `pm_deg` | 180 deg plus the phase of T where its magnitude crosses 0 dB |
| `gm_db` | minus the magnitude of T where its phase crosses -180 deg |
| `unity_hz` | frequency of the 0 dB crossing that gives `pm_deg` |

The phase is unwrapped from its value at 1 Hz. Crossings are interpolated linearly in dB and degrees against the logarithm of frequency. Where the magnitude crosses 0 dB more than once, `pm_deg` is the least margin of all crossings. `gm_db` is the least margin over every crossing of an odd multiple of 180 deg.

When the phase never reaches -180 deg below 10 GHz, the run fails with "gain margin undecided" and prints no figure. The end of the sweep is not past every pole of the extracted loop. Above a few hundred MHz the magnitude levels off into a capacitive feedthrough while the phase keeps moving (at tt_27 it stays near -63 dB and the phase rises from -218 deg at 500 MHz to -187 deg at 10 GHz), so a margin read at the end of the sweep would be a number that was not measured. In the design the phase reaches -180 deg between 79 and 164 MHz at every corner, so the failure marks a loop that is not the one designed.

## Operating point

The operating point can land on the zero-current state. The script runs an enable transient of 6 us with a 20 ns step after the ac runs, so IOUT is read 5 us after EN rises, over twice the wake limit, and compares IOUT at its end with IOUT of the operating point. IOUT of the operating point must be at least 0.1 uA and within 2% of the transient's value, as in the dc bench.

## iref_trim

`iref_trim` contains the same loop under the same net names, so the script measures it when the cell name is given as its argument (`python3 scripts/stb_probe.py iref_trim`, while no argument means `iref`). The split then looks for `.subckt iref_trim`, and the instance line ties each pin TRIMk to VDD when bit k of `$SIGNOFF_CODE` is 1 and to VSS when it is 0, with TRIM0 as the least significant bit. The code must be a whole number from 0 to 63, and it is printed as the figure `code` so that the table shows which end of the range was run. A missing or malformed code is refused, as is a code set for `iref`, which has no trim pins. On the schematic at tt_27 a run takes about 50 s at code 0 and 100 s at code 63 on one core, nearly all of it in the enable transient.

## Failures

Every failure exits with status 1, prints one line to standard error and prints no figure.

| Case | Message |
|---|---|
| a variable of signoff missing, or a value that is not a number | `SIGNOFF_VDD is not set` |
| netlist, header or run folder missing | `no netlist ...` |
| no `.subckt iref`, two of them, or no `.ends` | `no .ends` |
| no `sg13_lv_nmos` between PG and NX | `no sg13_lv_nmos between PG and NX (MN2)` |
| MN2 lines gated from two nets that are not both pieces of ND | `the gates of MN2 sit on more than one net` |
| MN2 gated from a net other than ND | `the gate of MN2 sits on ..., not on ND` |
| ngspice missing | `ngspice is not on PATH` |
| ngspice exiting with an error | `ngspice failed (...)` with the first error line |
| a data file missing, empty, short of fields, not numeric or not finite | `ngspice wrote no ...` |
| a sweep that stops short of 101 points or of 10 GHz | `the ac sweep holds ... points` |
| operating point at zero current or apart from the transient | `the operating point is the zero-current state` |
| loop positive at 1 Hz (phase beyond 45 deg) | `the loop is not negative there` |
| magnitude never crossing 0 dB | `phase margin undecided` |
| phase never reaching -180 deg | `gain margin undecided` |

## Results

`taskset -c 0,1,4-7 signoff run signoff/iref.toml` at commit a7456bd, on the netlist extracted with rc and with cbias 1 pF, met the row at all 15 corners with 64.19 to 85.28 deg. The 10 um halves of MN1 put more gate capacitance on NX than the 5 um ones of earlier designs, which had 82 to 93 deg, and the margin is least at ss_m40.

| Corner | loop_gain_db | pm_deg | gm_db | unity_hz |
|---|---|---|---|---|
| tt_27 | 27.75 | 81.10 | 25.01 | 1.16 MHz |
| tt_m40 | 28.29 | 76.77 | 23.10 | 2.04 MHz |
| tt_125 | 25.79 | 83.96 | 24.99 | 657 kHz |
| ss_27 | 26.28 | 68.29 | 17.12 | 2.97 MHz |
| ss_m40 | 26.40 | 64.19 | 16.23 | 4.48 MHz |
| ss_125 | 25.04 | 80.55 | 21.90 | 1.02 MHz |
| ff_27 | 28.07 | 82.98 | 26.82 | 877 kHz |
| ff_m40 | 29.13 | 81.74 | 27.15 | 1.23 MHz |
| ff_125 | 24.55 | 85.28 | 25.86 | 541 kHz |
| sf_27 | 27.25 | 80.18 | 24.29 | 1.33 MHz |
| sf_m40 | 27.57 | 72.98 | 20.84 | 2.74 MHz |
| sf_125 | 25.64 | 83.70 | 24.82 | 710 kHz |
| fs_27 | 28.03 | 81.62 | 25.37 | 1.05 MHz |
| fs_m40 | 28.78 | 78.81 | 24.44 | 1.66 MHz |
| fs_125 | 25.65 | 84.23 | 25.08 | 613 kHz |


## Cross-check

`scripts/stb_crosscheck.py` measures the same loop twice more, on the design and on a copy without MCP and MCD. The inductor break closes the loop at dc through 1 GH between ND and `stb_gate`, drives `stb_gate` from a 1 V ac source through 1 F, and reads T = -v(ND) / v(`stb_gate`). It leaves out the load that MN2's gate puts on ND and any signal that returns through the gate side. The step run puts a 1 mV step in series with the gate of MN2 (vprobe as a pwl source, reltol 1e-6, 5000 points over 31 periods of `unity_hz`) and reads the overshoot of ND over its final value, which is taken as the mean of the last 5% of the window. The damping follows from the overshoot Mp as zeta = -ln(Mp) / sqrt(pi^2 + ln(Mp)^2), and the phase margin from zeta as atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)). An overshoot under 1% is reported as not readable, because every margin from about 71 to 90 deg gives less than that. The script is run by signoff with this configuration, kept as `build/dev/stb_crosscheck.toml`:

    include = "signoff/iref.limits.toml"

    [library]
    cells = ["iref"]
    layout = "build/gds/{cell}.gds"
    schematic = "build/netlist/{cell}.spice"
    lef = ["build/lef/{cell}.lef"]

    [[cell]]
    name = "iref"
    ports = "VDD VSS EN IOUT"

    [[bench]]
    name = "stbcheck"
    command = "python3 scripts/stb_crosscheck.py"
    cell = "iref"

The figures below come from `signoff sim build/dev/stb_crosscheck.toml stbcheck --corner CORNER` at commit a9b278f, whose design is that of a7456bd, on the netlist extracted with "c". The script looks for MCP and MCD by their plain net names PG and ND, which the rc netlist splits into pieces, so it refused the rc netlist ("expected one capacitor on each of PG and ND"). At ss_m40 the margin is low enough for the step to ring, and all three methods agree. At tt_27 the overshoot is too small to read, and the inductor break stands in. At ff_125 the script stopped, because the copy without the capacitors did not come back to the operating point after the enable transient (1.756 uA against 0.8363 uA).

| Corner | Netlist | Tian | Inductor break | Overshoot | Step |
|---|---|---|---|---|---|
| tt_27 | design | 81.011 deg | 80.972 deg | under 0.001% | not readable |
| ss_m40 | design | 64.015 deg | 63.865 deg | 5.41% | 64.096 deg |
| tt_27 | without MCP and MCD | 9.606 deg | 7.456 deg | 115.9% | not readable |
| ss_m40 | without MCP and MCD | 8.078 deg | 6.122 deg | 116.8% | not readable |

On the design the three methods agree within 0.23 deg, which is far inside the factor of 2 or the sign error that the comparison must catch. Without the capacitors the loop is close to oscillation, and an overshoot over 100% has no second-order reading. The 10 um halves of MN1 load NX with more gate capacitance than earlier designs, on which the extracted netlist kept 60 to 66 deg without the capacitors, so MCP and MCD now carry the whole margin.

## Tests

`make test` runs the unit tests in `tests/python/` after the Rust tests. `test_stb_split.py` covers the netlist split on `cells/iref.spice`, on `tests/cases/stb/extracted_style.spice` (two fingers of MN2 in both drain and source orders and a continued line), on two halves of MN2 whose gates sit on two pieces of ND (`ND` and `ND__2`, in both orders), and on refused netlists, among them a half gated from PG or `NX__1`. Every MN2 gate on a piece of ND moves to the probe net, and ND drives the probe, or the lowest-numbered piece where the cell has no plain ND. `test_stb_math.py` checks the Tian formula against a two-port solved directly, with the gate side loaded, turned round and with the current sign flipped, and checks the margins against three-pole loops just above and just below 60 deg and against crossings given in both orders. `test_stb_bench.py` runs the script through ngspice on the stand-ins in `tests/cases/stb/`, which use `linear_models.spice` as their header. There the nmos is a transconductance with a gate capacitance, so the loop gain of `loop_above.spice` (60.7 deg) and `loop_below.spice` (59.5 deg) is known in closed form. The refused stand-ins, a stand-in ngspice from `tests/cases/ngspice/` and missing inputs must fail with one line. One further test runs `cells/iref.spice` with the kit's tt models at 27 C. `test_stb_crosscheck.py` checks the overshoot reading on sampled second-order steps of both signs, the two relations at known points, and the removal of MCP and MCD.
