# Design review findings

The design review found twenty-one faults in the architecture, eleven in its first round, five in its second (layout, own rules, crossings and the LNA) and five in its third (the later blocks and the LNA's supply). This table names, for each, what the project has built against it, the test or run that covers it and its state. "Not built yet" findings stand in `signoff/pending` under an `unbuilt:` key.

| # | Finding | Built | Test or run | State |
|---|---|---|---|---|
| 1 | EN low latches the loop on | MEN1 holds PG at VDD, MEN2 and MEN3 hold ND and NX at VSS, and MEN4 opens the start-up device's source while EN is low | unit test `enable_holds_all_three_loop_nets`; the wake bench, whose `isupply_off_ua` is the greater of the supply current after a power-up with EN low and 20 us after EN falls | built; `isupply_off` met at 15 corners with 0.0019361 to 0.2063 uA (worst ff_125) in `taskset -c 0,1,4-7 signoff run signoff/iref.toml` at commit a7456bd; an earlier scratch run of the same bench on the schematic without MEN2, whose commit was not recorded, drew 168 to 185 uA at tt_27, ss_m40 and ff_125 |
| 2 | The stb probe cannot be placed in the extracted netlist | `scripts/stb_probe.py` copies the extracted netlist, moves the gates of MN2 (every `sg13_lv_nmos` between PG and NX) onto a net of its own and places a Tian probe between it and ND; it moves every MN2 gate that sits on a piece of ND and fails when MN2 is missing or gated from a net that is not a piece of ND, when ngspice fails, when the operating point is the zero-current state and when a margin is undecided | `tests/python/test_stb_*.py` on the small netlists in `tests/cases/stb/`, one without MN2; the `phase_margin` row at 15 corners | built; 64.19 to 85.279 deg (worst ss_m40) in `taskset -c 0,1,4-7 signoff run signoff/iref.toml` at commit a7456bd; an inductor break and a closed-loop step agreed within 3.4 deg on an earlier design (`docs/stb.md`) |
| 3 | The size step overwrote committed files | `kumbiasizer size iref` writes `build/iref/sizes.rs`; the netlist and layout are built from the committed `src/blocks/iref/sizes.rs`, and `[[rebuilt]]` compares it, `cells/iref.spice` and `views/iref.lef` with their built copies | fault `recipe_uncommitted`, which edits the recipe and rebuilds with `make size` only | built; the fault is caught by `rebuilt` |
| 4 | A mirror L of twice the minimum broke two rows | the sizer takes the shortest mirror L whose predicted line change stays under 3% at every corner with IOUT in band at 1.08 to 1.32 V, and chose 1 um | test `a_mirror_at_twice_the_minimum_length_is_refused`; fault `mirror_lmin` | built; the sizer refuses 0.26 um with its predicted line change, and the fault is caught by `spec:line` (25 to 37%) |
| 5 | The voltage budget named the wrong path | `kumbiasizer budget iref` lists VDS minus VDSAT of every device at 15 corners and 1.08, 1.2 and 1.32 V; the sizer widens the mirror until MN2's headroom comes within 10 mV of its best | budget test comparing MN2's VDS at ss_m40 and 1.08 V with VDD minus VSG(MP1) minus VGS(MN1) | built; the halves of MN2 (41.7 mV at ss_m40, 1.08 V), the units of MP2 (42.6 mV at ss_m40, 1.08 V) and of MP1 (57.9 mV at ff_125, 1.08 V) stay under the 150 mV target in `reports/iref-budget.md`, written by `make build` at commit 34ca881 |
| 6 | The ramp row's cost was not counted | the ramp bench steps at max(tramp, 20 us)/2000, so no ramp or tail takes more than about 2000 points; the step was tramp/2000, and it was raised for ramps under 20 us when the sign-off of the rc-extracted cell passed 20 minutes on 2 cores (its spec check took 1341 s in `taskset -c 0,1 signoff run signoff/iref.toml` at commit 049da1f), because the 20 us tail of the 1 us ramp took 40003 points | `ramp_points_stay_in_budget_on_the_committed_cell` counts the ramp and tail points of every tramp against the step | built; on the rc netlist of commit 049da1f at ff_125, the 1 us ramp took 108 ramp and 2003 tail points and 1.62 s on one core, against 2008, 40003 and 28.25 s with the old step, and both ended at 1.65021 uA |
| 7 | Fault builds had no target short of sign-off | `make build` runs cargo, the netlist, the leaves, the layout and the budget, and never calls signoff | faults check within the sign-off budget | built; `rref_cut`, `mirror_lmin` and both `startup_shrunk` entries rebuild with `make build`, `recipe_uncommitted` with `make size`, and the five took 87 s of a whole sign-off run on 8 cores |
| 8 | The startup row cannot catch a missing start-up device | fault `startup_shrunk`, in two entries; MSU at the smallest legal size (0.15/10 um) still started the loop within 1.2 us at every corner, so the patch leaves MSU out | faults `startup_shrunk_wake` and `startup_shrunk_recovery` | built; caught by `spec:wake` (2.99 to 20 us, 15 corners outside) and by `spec:recovery` (down to 1.2e-6 uA at fs_m40, 8 corners outside) |
| 9 | The kick did not reach the zero-current state | the kick bench holds `xdut.pg` at VDD and `xdut.nd`, `xdut.nx` at VSS with bench switches for 200 ns, and fails when a held net of a running cell already sits at its hold level, which means the net is not in the cell | `recovery` row at 15 corners; `tests/bench_wake.rs` | built; IOUT at the pin was 0.002 to 0.026 uA at the end of the pulse and 1.74 to 2.29 uA 20 us after it |
| 10 | A project row cannot carry `out_of_reach` for a locked row | no row is out of reach | none until a row is out of reach | nothing to do yet |
| 11 | The resistor crossing cannot fit the band | RREF is rppd only, the tightest resistor of the kit at its corners (234 to 286 Ohm per square) | `make crossings` and `docs/crossings.md` | the crossing iout row is open in `signoff/pending` |
| 12 | The ring_missing fault could never count as caught | `kumbiasizer check iref` judges the guard rings, LU.b and the wide-metal spacing on the built GDS; `make check` runs it outside `make build`, and `.ci/run` calls it right after `make build`; the fault `ring_missing` patches the generator to leave the mirror's ring out and ties the well with two ntap1 ties among the units instead, with `build = "make build"`, `command = "make check"` and `says` naming the mirror's ring | the `faults` check listing ring_missing as caught; `tests/check.rs` on the cases in `tests/cases/layout/` | built; the patched copy builds, passes DRC and LVS, and `make check` exits 1 with "the ring of group mirror is missing or open" |
| 13 | The stb probe fails once MN2 is split and extracted with rc | `scripts/stb_probe.py` moves every MN2 gate that sits on any piece of ND (`ND` or `ND__*`) onto the probe net and drives the probe from ND; `iref` is extracted with `parasitics = "rc"`, which leaves the gates of MN2's two halves on two pieces of ND | `tests/python/test_stb_split.py` with two halves of MN2 on two ND pieces in both orders, and a gate off ND, which fails; the `phase_margin` and `phase_margin_vdd` rows, 45 stb runs on the rc netlist | built; 64.19 to 85.364 deg (worst ss_m40 at 1.2 V) in `taskset -c 0,1,4-7 signoff run signoff/iref.toml` at commit a7456bd, where MN1's 10 um halves load the loop more than the 5 um ones of commit 049da1f, which gave 82.841 to 91.758 deg |
| 14 | Centring RREF cannot bring the resistor crossing into the band | `signoff/iref-crossings.toml` runs the dc and line benches at the 31 crossing corners (`make crossings`, and `.ci/run` after the main sign-off); three attempts changed MN1, not RREF, and the one with MN1 at L = 10 um was kept | `docs/crossings.md` and `docs/attempts/iref-crossings.md` | study done; the crossings' iout row is not met (best ratio 1.776 against 1.667, at commit a7456bd) and stands in `signoff/pending`; isupply and line are met |
| 15 | S11 judged with 50 Ohm on RFOUT and dc-coupled ports | every LNA bench reaches RFIN and RFOUT through 1 nF; the sp bench measures both ports at 50 Ohm and `benches/lna/sp_post.py` terminates port 2 in 100 fF with scikit-rf before it takes the worst reflection from 0.4 to 1.0 GHz | `tests/rf/test_sp_post.py` (a missing file, garbled lines and an empty band fail, the worst point is found at either end of the band, and a hand-computed termination); `make crosscheck` compares the terminated S11 at 868 MHz with a one-port ngspice `sp` run with 100 fF on RFOUT | built; -11.159 dB both ways at tt_27 in `make crosscheck` at commit 42e4da4; the s11 row is met on the schematic with -10.090 dB at worst (ff_m40) in `signoff run signoff/lna.toml` at the same commit. With 50 Ohm on RFOUT the S11 of the tt_27 Touchstone file of `signoff run signoff/lna.toml` at commit 0bc88d2 was only -2.90 dB at 868 MHz |
| 16 | The generator could not wire the MIM capacitor | the typed netlist writes the kit's cmim with its top plate first (`XCC RFIN PGATE cap_cmim`) and refuses a side under 1.14 um (Mim.a), an area under 1.3 um2 (Mim.f) or over 5625 um2 (Mim.g) at compile time; `place::mim` brings the top plate down from TopMetal1 through a TopVia1 array onto a Metal5 island and the bottom plate through a Metal5 tab, each on to Metal1 by 6 by 6 vias on every cut; `kumbiasizer check lna` judges the wide-metal spacing on Metal1 to Metal5 and TopMetal1 | `tests/compile_fail/cmim_*.rs`; `the_mim_plates_come_down_to_metal1_through_every_via`; LVS of `lna` | built; `signoff run signoff/lna.toml` at commit ea6f60b found no DRC error and matched CC with its top plate on RFIN; a copy of the cmim with its plates swapped failed LVS in a scratch project ("lacks 1 cap_cmim bottom plate") |
| 17 | A trim of RREF cannot meet its own step row | `iref_trim` trims its output mirror: MP1 and MP2 are K = 83 equal units, and IOUT comes from N0 = 59 fixed units and six binary groups of 1 to 32 units, each through a switch with a finger for each unit, so IOUT is (N0 + code) IREF / K | `trimsweep` at 15 corners in `signoff run signoff/iref-trim.toml` at commit cd3205a, its `dnl_lsb` read by `benches/iref_trim/trim_post.py` (`tests/python/test_trim_post.py`); the faults `trim_bits_swapped` and `trim_unit_short` come with the layout | circuit built; `trim_step` met on the schematic, 0.00034 to 0.0058 LSB (worst ff_125), against 0.75 to 0.92 for the RREF trim; the layout and both faults are unbuilt (`unbuilt:cell:iref_trim`) |
| 18 | The mixer's transients do not fit CI | the mixer is not built | the mixer's run time, when built | unbuilt (`unbuilt:cell:mixer`) |
| 19 | The CTAT option leaves `iref`'s start-up device on | the CTAT option is not built | the start-up current test and fault `ctat_iref_startup`, when built | unbuilt (`unbuilt:cell:iref_ctat`) |
| 20 | The LNA's supply row held at 1.2 V only | the locked supply row runs the ac bench at 1.08, 1.2 and 1.32 V, and so do the S11, gain and noise-figure rows; `kumbiasizer size lna` predicts every corner at the three supplies and scales the core current until the greatest predicted supply, at 1.32 V, stays under 1.42 mA; the nominal current came down rather than adding a replica bias for MB3 | `isupply` at three supplies in `signoff run signoff/lna.toml`; the sizer's supply column at 1.32 V | met; after extraction the cell draws at most 1.433 mA, at sf_125 and 1.32 V, against 1.417 mA predicted (`taskset -c 2-5 signoff run signoff/lna.toml` of the working tree committed as 237f91a); the same run at commit 03f22de, before, drew 1.601 mA there |
| 21 | The mixer's bias chain could not bias MG | the mixer is not built | the mixer's dc point and `isupply_off`, when built | unbuilt (`unbuilt:cell:mixer`) |

## Found while building

The first layout-free runs of the dc bench showed the self-bias loop oscillating after EN rose. At tt and ff the start-up kick overshot to about 16 uA, MN1 pulled ND to zero before NX could discharge through RREF, and the loop fell back into its zero-current state, where the start-up device kicked it again about every 50 ns. A 20 ns transient step hid the cycle, while 5 ns and 2 ns steps showed it. A loop gain broken at MN2's gate with a Tian probe gave 10 to 18 degrees of phase margin at ff 125 C, tt 27 C, ss -40 C and ff 27 C. Two 10/10 um PMOS capacitors were added, MCD from ND to VDD, which sets the dominant pole, and MCP from PG to VDD, which shorts the positive path through the mirror at high frequency. The same probe then gave 88 to 95 degrees at those corners, and the start-up transient settled at all six corners tried. With the sizes the sizer chose later, the probe gave 84 to 93 degrees at seven corners with the capacitors and 39 to 43 degrees without them, and without them the start-up transient again cycled at ff and fs. The stb bench repeated the check on the extracted netlist, with 84.9 to 92.7 deg at 15 corners with the capacitors. Without them the extracted netlist kept 60 to 66 deg at tt_27, ss_m40 and ff_125 while the schematic fell to 43 deg at tt_27, probably because of the wiring capacitance on PG and ND (`docs/stb.md`). An NMOS capacitor on PG was tried and dropped, because its gate leakage moved IOUT by 10% at ff and 125 C.

## Temperature coefficient after rc extraction

With the guard rings and `parasitics = "rc"`, a sign-off run of the working tree before MN1 was sized again missed the tempco stretch row with 500.17 ppm/C at ff_27 (163.29 to 500.17 over the five processes), where the CI of 1a8933f, extracted with "c", had met it with 498.24. IOUT fell with temperature at every process, at ff from 1.811 uA at -40 C to 1.669 uA at 125 C. RREF's rppd rises by 170 ppm/C (tc1 of the kit's `res_rppd` model), while the sizer had put MN1 at the density where VGS alone is flattest in the 2 um tables. That left the resistor's coefficient uncancelled, and the 0.525 um halves sat below their own flat point, which the 2 um tables do not show. MN1 was then varied in copies of the extracted netlist with the temp bench at tt, ss, ff, sf and fs. These were scratch runs, and they were not kept. The worst tempco was 274 ppm/C with 0.45/5 um halves, 128 with 0.40/5 um and 194 with 0.525/6 um. The sizer now chooses MN1's density where VGS over RREF is flattest at tt from -40 to 125 C, with R following tc1 and tc2 read from the kit's model card. The test `the_rppd_ratio_read_from_the_card_agrees_with_ngspice` holds that ratio within 0.2% of ngspice at -40 and 125 C. The sizer chose 0.43/5 um halves at 2.339 uA/um, where it had chosen 0.525/5 um at 1.901 uA/um, and 12 segments of RREF instead of 11. The tempco row then came to 329.27 ppm/C at ff_27 in `signoff run signoff/iref.toml` at commit 049da1f. The smaller MN1 raised sigma/mean in that run to 0.020182, against 0.017627 in the CI of 1a8933f. MN1 later moved to L = 10 um for the crossings (commit a7456bd, `docs/attempts/iref-crossings.md`), and tempco came to 177.7 ppm/C at ff_27 in the sign-off of that commit.

## Start-up without a start-up device

The startup row passes without MSU. With MSU deleted from copies of the extracted netlist, all 75 ramp runs of the row stayed in band (1.694 to 2.289 uA). While VDD and EN rise together, PG stays near VSS, so MP2 is on and lifts ND with VDD. MN2 then conducts and the loop carries current from the start (IOUT passed 0.1 uA at a VDD of 0.27 V at tt_27 with the 10 ms ramp), so the zero-current state never forms. The wake and recovery rows start from the held zero-current state instead, and they catch the missing device (finding 8). These runs were made once with ngspice in a scratch folder on an earlier design, whose commit was not recorded, and the edited netlists were not kept.

## Cross-checks

| Figure | Bench | Second method | Agreement |
|---|---|---|---|
| `pm_deg` | stb, Tian probe | inductor break and closed-loop step overshoot (`scripts/stb_crosscheck.py`) | within 3.4 deg at tt_27, ss_m40 and ff_125 (`docs/stb.md`) |
| `t_settle_us` | wake | slowest time constant estimated from the operating point at tt_27 | 105 to 114 ns estimated against 107 ns fitted to the wake waveform |
| `psrr_1k_db` | psrr, ac at 1 kHz | transient with a 10 mV, 1 kHz sine on VDD | 48.734 dB against 48.733 dB at tt_27 |
| `t_settle_us`, `iout_ua`, `isupply_off_ua` | wake and dc on the extracted netlist | the Verilog-A model `views/iref.va` through OSDI, the same decks (`tests/python/test_iref_model.py`) | wake 0.164476 us against 0.161108 us (+2.1%), IOUT within 0.08% at 1.08 to 1.32 V and -40 to 125 C, off current 0.00900 uA against 0.00900 uA, at tt_27 on the netlist of commit a7456bd; a model with its wake time constant doubled fails the comparison |

The time constant was estimated from an ngspice operating point of the schematic at tt_27 after a 20 us enable transient. PG sat at 0.859 V, ND at 0.772 V and NX at 0.442 V, with gm of 15.9 uS for MN1, 39.0 uS for MN2 (gmb 4.14 uS, gds 1.63 uS) and 49.9 uS for MP1, and 1/RREF of 4.38 uS. MCP and MCD gave cgg of 0.636 and 0.951 pF, so PG carried 0.985 pF and ND 0.962 pF with the mirror gates. The follower gain of MN2 is 0.793, and C_ND / (0.793 (gm1 - 1/RREF)) gives 105 ns, while the slow root of the two-node model of PG and ND gives 114 ns. An exponential fitted to IOUT of the extracted wake run 0.3 to 0.8 us after the last edge gave 107 to 108 ns. Note that MCP and MCD give only about 55% of their oxide capacitance, because their gates sit 0.34 and 0.43 V below VDD, near the PMOS threshold. With the full oxide capacitance the estimate would be 192 to 212 ns.

## LNA cross-checks

`make crosscheck` (`scripts/lna_crosscheck.py`) runs the LNA's sp, ac and noise benches at tt_27 with a header of its own and sets each beside a second figure. At commit 42e4da4 it gave:

| Figure | Bench | Second method | Difference | Tolerance |
|---|---|---|---|---|
| S11 at 868 MHz, RFOUT on 100 fF | -11.159 dB, two-port sp terminated by scikit-rf | -11.159 dB, one-port ngspice `sp` with 100 fF on RFOUT | 0.000 dB | 0.2 dB |
| gain at 868 MHz | 16.713 dB, ac bench | 16.687 dB, the node equations of RFIN, RFOUT and PGATE with the operating point's gm, gds, overlap and junction capacitance | 0.026 dB | 1 dB |
| noise figure at 868 MHz | 2.671 dB, noise bench | 1.999 dB, F = 1 + gamma / (gm Rs) + Rs / RF with gamma = 1 and gm = gm_n + 0.802 gm_p | 0.672 dB | 1 dB |

Without any capacitance the gain relation, (gm - 1/RF) / (gds + 1/RF), gives about 21 dB with these figures, so the capacitances are needed to come within 1 dB. The noise formula with gamma 1 reads low at every corner, and the sizer takes a fitted gamma of 1.64 (`docs/lna.md`). RF and RB, measured alone in ngspice, came to 806.1 Ohm and 3.964 kOhm against the sizer's 810 Ohm and 4.0 kOhm. At commit 0bc88d2, with the first sizes, the three comparisons gave 0.000, 0.027 and 0.772 dB.

## Own layout rules measured twice

In `make check` on the layout that `make build` wrote at commit 858ff4f, the farthest point of N+ Activ outside NWell lay 5.992 um from a substrate tie, at (49.150, 24.000) um. `scripts/check_klayout.py` measures the same figure with KLayout's region operations: it grows the ties by a 1024-sided disc drawn round the circle and bisects the radius until no N+ is left uncovered. It gave 5.991 um, and it reads up to 1 nm low because the disc's corners are snapped outward to the grid. The two agree within one grid step (5 nm). The case `lub_diagonal` is drawn with the far corner of an N+ box 3 um across and 4 um up from a tie's corner, so that the distance is the hypotenuse of a 3-4-5 triangle, 5.000 um. The check reads 5.000 um there, the script 4.999 um.

No Metal1 or Metal2 line of `iref` is wide enough, over a long enough run, for the wide-metal spacing to apply. The check therefore also reports the least distance from any line wider than 0.3 um to Metal1 of another polygon, whatever the run. That figure is 0.340 um, beside the ties' Metal1, in both the check and the script. The script was run as `klayout -zz -rd gds=build/gds/iref.gds -rd top=iref -r scripts/check_klayout.py` on the same GDS. Its own tests are in `tests/python/test_check_klayout.py`.

## Mismatch

`make mc` runs the dc bench for 500 mismatch samples at tt_27 on the extracted netlist and writes `reports/iref-mc.md`. Its run at commit a9b278f (`make mc MC_CORES=4`, on the design of a7456bd, with the report step run again from the command line with `--commit` after the new argument stopped it) gave 1.8799 to 2.0884 uA with sigma/mean 0.0188, and no sample left 1.5 to 2.5 uA. Samples 1 to 40 share the seeds of the sign-off rows and give their 0.0203.

## Second review

| Case | Held for the architecture | State |
|---|---|---|
| Wake, recovery, off current and phase margin are never simulated at the supply limits | yes, the locked rows for wake, isupply_off, recovery, startup and phase_margin run only at each corner's 1.2 V | handled in `signoff/iref.toml` by five project rows, `wake_vdd`, `isupply_off_vdd`, `startup_vdd`, `recovery_vdd` and `phase_margin_vdd`, which hold the same benches to the locked limits at 1.08 and 1.32 V at all 15 corners in every sign-off run. All five were met in `taskset -c 0,1,4-7 signoff run signoff/iref.toml` at commit a7456bd (worst wake 0.76869 us and isupply_off 0.22808 uA at ff_125 and 1.32 V, IOUT 1.7373 to 2.2484 uA after the ramp and the kick, phase margin 65.108 deg at tt_m40 and 1.08 V). `make crossings` runs the dc and line benches at the crossing corners; the wake, kick, ramp and stb benches run at 1.08 and 1.32 V at the 15 locked corners only |
