# gm/ID tables

The sizer reads every device figure from tables that `kumbiasizer tables` sweeps with ngspice, one per lv device and locked corner, 30 in all. Each table holds one 2 um wide, one-finger device at every L of the list and every grid bias, with its figures divided by the width. PMOS tables hold magnitudes (VSG, VSD, VBS and a positive current), so both devices are read the same way.

## Grid

| Axis | Values |
|---|---|
| L | 0.13, 0.26, 0.5, 1, 2, 5 and 10 um |
| VGS | 0 to 1.2 V in 30 mV steps |
| VDS | 0.025 to 0.6 V in 25 mV steps, then 0.7 to 1.2 V in 100 mV steps |
| VSB | 0 to 0.6 V in 100 mV steps |

The VDS steps are fine up to 0.6 V because the edge of saturation moves across that range with VGS and L, and the curves bend there. The grid starts at 0.025 V so that the first interval of the specified range (from 0.05 V) has a node on both sides. One deck per device and corner holds an instance per L and VSB on a shared gate and drain, and runs two nested dc sweeps (VGS inside VDS), one per VDS range. Each run has one ngspice thread, and the runs are spread over the cores. The figures are `ids`, `gm`, `gds`, `gmb`, `vth`, `vdss` and `cgg`, read through `@n.xm*.nsg13_lv_*[...]`, and the drain voltage of every point is read back and checked against the grid.

## Interpolation

Between grid points a lookup interpolates log(ids), gm/ID, log(gds), gmb/ID, vth, vdss and log(cgg) by monotone cubics (PCHIP, with Fritsch and Carlson slopes) along VSB and VDS at the four VGS steps around the bias, and then along VGS. Each cubic reads the four nodes around its interval, reproduces a straight line exactly and does not overshoot where the data are monotone. gm is taken as gm/ID times ids, so gm/ID is interpolated as a figure of its own. Outside the grid, and at an L that is not in the list, a lookup fails.

The model's gm and gds are not used as slopes of ids. Below about 1e-13 A/um (10 um PMOS at -40 C, VSD near 1 V, VSG near 0.2 V) PSP reports a gds/ID of 0.3 to 5 per V where ids itself changes by less than 0.1% over 0.2 V of VSD, and a gm/ID a few percent below the slope of log(ids). In a trial outside the tool, cubics that took those as slopes of log(ids) missed ids by up to 1.1% and gm/ID by up to 10% there.

`vgs_for` inverts ids along VGS at a given VDS and VSB, so that a lookup at the VGS it returns gives the current back.

## Accuracy

`kumbiasizer tables --check N --seed S` draws N points at each corner (a device, an L of the list, and VGS from 0.2 to 1.0 V, VDS from 0.05 to 1.2 V and VSB from 0 to 0.6 V, uniform), runs a direct operating point of each device at its own bias, and prints the worst relative error of every figure with its point. A point outside a table, an operating point that fails and a value that cannot be read fail the command. It fails when ids per width or gm/ID is off by more than 1%, or gds/ID by more than 10%. `make test` runs it with 40 points at each of tt_27, ss_m40 and ff_125 and seed 1.

The run `kumbiasizer tables --check 200 --seed 2026` at commit 3ea7570 drew 3000 points, 200 at every corner.

| Figure | Limit | Worst error | Point |
|---|---|---|---|
| ids per width | 1% | -0.302% | pmos, sf_m40, L 10 um, VGS 0.361 V, VDS 0.058 V, VSB 0.034 V |
| gm/ID | 1% | -0.229% | pmos, ss_m40, L 0.13 um, VGS 0.531 V, VDS 1.020 V, VSB 0.438 V |
| gds/ID | 10% | +1.978% | pmos, tt_m40, L 5 um, VGS 0.302 V, VDS 0.108 V, VSB 0.442 V |
| gm per width | none | -0.241% | pmos, ss_m40, L 5 um, VGS 0.428 V, VDS 0.056 V, VSB 0.424 V |
| gds per width | none | +2.012% | pmos, sf_m40, L 5 um, VGS 0.260 V, VDS 1.135 V, VSB 0.014 V |
| gmb per width | none | -0.285% | pmos, ss_m40, L 5 um, VGS 0.428 V, VDS 0.056 V, VSB 0.424 V |
| vth | none | -0.007% | nmos, ff_125, L 10 um, VGS 0.372 V, VDS 0.104 V, VSB 0.024 V |
| vdss | none | +0.059% | pmos, fs_m40, L 10 um, VGS 0.410 V, VDS 0.599 V, VSB 0.202 V |
| cgg per width | none | +0.434% | nmos, ff_m40, L 1 um, VGS 0.262 V, VDS 1.041 V, VSB 0.500 V |

gds/ID is held to 10%, which is the accuracy this page states for it. In a trial outside the tool against 1500 direct operating points at tt_27, ss_m40, ff_125, sf_m40 and fs_125, the linear interpolation of the tables of commit 270a619 (9 VDS and 7 VSB values, VGS in 10 mV steps) erred by up to 8.1% on ids, 3.4% on gm/ID and 380% on gds/ID.

## Cache

The first line of a table carries its key and a checksum of the lines below it.

| Field | Holds |
|---|---|
| `format` | the table format of the tool, raised whenever the grid or the columns change |
| `models` | SHA-256 over the names and contents of the model files, the PSP OSDI library and the kit's `.spiceinit` |
| `deck` | SHA-256 of the sweep deck of that device and corner |
| `ngspice` | the version that `ngspice -v` prints, such as `ngspice-45` |
| `body` | SHA-256 of the column line and every row |

A table is loaded only when every field matches the current tool, kit, deck and ngspice and the body matches its checksum. Otherwise the load fails with the file's name and the reason, and `kumbiasizer tables` sweeps that table again and prints the reason after the corner's line. The tables are kept in `build/gmid`.

## Commands

| Command | Does |
|---|---|
| `kumbiasizer tables` | sweeps the tables of all 15 corners that are missing or refused, and keeps the rest (`--corner` names one, repeatable; `--out` the folder) |
| `kumbiasizer tables --check N --seed S` | then runs the spot check above at those corners |
| `kumbiasizer tables --decks DIR` | writes every sweep deck with its start-up file into a folder of its own under DIR and runs nothing |
| `kumbiasizer lookup DEVICE CORNER --l L --vgs V --vds V --vsb V` | prints ids, gm, gds and gmb per um of width, gm/ID, gds/ID, vth, vdss and cgg per um at one bias, with L in um (`--tables` names the folder) |

For example, `kumbiasizer lookup nmos tt_27 --l 5 --vgs 0.45 --vds 0.6` gives the figures of MN1's length near its bias.

## Time and size

`scripts/table_time.sh CORE [CORNER ...]` times `kumbiasizer tables` cold and then cached on one core, and bare ngspice running the decks of `--decks` on the same core, in one paired run. On core 5 at commit 3ea7570, while a CI run used cores 0 and 1, it gave 42.61 s cold, 1.35 s cached and 44.19 s for bare ngspice, so the tool's cold time is 0.964 of ngspice's own. The 30 tables take 204.8 MB.

On two cores (`taskset -c 2,3 kumbiasizer tables` into an empty folder, in the same conditions) the tables of commit 3ea7570 took 25.63 s cold and 0.68 s cached, against 28.53 s and 1.00 s for those of commit 270a619, which took 175.8 MB.
