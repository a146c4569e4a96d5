# Design review findings

The design review of the architecture found eleven faults in the plan. This table names, for each, what the project has built against it, the test or run that covers it and its state. "Not built yet" findings stand in `signoff/pending` under an `unbuilt:` key.

| # | Finding | Built | Test or run | State |
|---|---|---|---|---|
| 1 | EN low latches the loop on | MEN1 holds PG at VDD, MEN2 and MEN3 hold ND and NX at VSS, and MEN4 opens the start-up device's source while EN is low | unit test `enable_holds_all_three_loop_nets`; the wake bench with both disabled states | circuit built and its unit test passes; the wake bench and the `isupply_off` row are not built yet |
| 2 | The stb probe cannot be placed in the extracted netlist | nothing yet | `scripts/stb_probe.py` and its test on a small netlist | not built yet |
| 3 | The size step overwrote committed files | `kumbiasizer size iref` writes `build/iref/sizes.rs`; the netlist and layout are built from the committed `src/blocks/iref/sizes.rs`, and `[[rebuilt]]` compares it, `cells/iref.spice` and `views/iref.lef` with their built copies | fault `recipe_uncommitted`, which edits the recipe and rebuilds with `make size` only | built; the fault is caught by `rebuilt` |
| 4 | A mirror L of twice the minimum broke two rows | the sizer takes the shortest mirror L whose predicted line change stays under 3% at every corner with IOUT in band at 1.08 to 1.32 V, and chose 1 um | test `a_mirror_at_twice_the_minimum_length_is_refused`; fault `mirror_lmin` | built; the sizer refuses 0.26 um with its predicted line change, and the fault is caught by `spec:line` (25 to 37%) |
| 5 | The voltage budget named the wrong path | `kumbiasizer budget iref` lists VDS minus VDSAT of every device at 15 corners and 1.08, 1.2 and 1.32 V; the sizer widens the mirror until MN2's headroom comes within 10 mV of its best | budget test comparing MN2's VDS at ss_m40 and 1.08 V with VDD minus VSG(MP1) minus VGS(MN1) | built; MN2 (52.5 mV at ss_m40, 1.08 V), MP1 (59.7 mV at ff_125, 1.08 V) and MP2 (64.9 mV at ss_m40, 1.08 V) stay under the 150 mV target |
| 6 | The ramp row's cost was not counted | nothing yet | ramp bench with a tramp/2000 step and a test of its point count | not built yet |
| 7 | Fault builds had no target short of sign-off | `make build` runs cargo, the netlist, the leaves, the layout and the budget, and never calls signoff | faults check within the sign-off budget | built; `rref_cut` and `mirror_lmin` rebuild with `make build`, `recipe_uncommitted` with `make size` |
| 8 | The startup row cannot catch a missing start-up device | nothing yet | startup_shrunk as two entries, failing `spec:wake` and `spec:recovery` | not built yet |
| 9 | The kick did not reach the zero-current state | nothing yet | recovery row at 15 corners with `iout_end_of_pulse_ua` near zero | not built yet |
| 10 | A project row cannot carry `out_of_reach` for a locked row | no row is out of reach | none until a row is out of reach | nothing to do yet |
| 11 | The resistor crossing cannot fit the band | RREF is rppd only | `make crossings` report | not built yet |

## Found while building

The first layout-free runs of the dc bench showed the self-bias loop oscillating after EN rose. At tt and ff the start-up kick overshot to about 16 uA, MN1 pulled ND to zero before NX could discharge through RREF, and the loop fell back into its zero-current state, where the start-up device kicked it again about every 50 ns. A 20 ns transient step hid the cycle, while 5 ns and 2 ns steps showed it. A loop gain broken at MN2's gate with a Tian probe gave 10 to 18 degrees of phase margin at ff 125 C, tt 27 C, ss -40 C and ff 27 C. Two 10/10 um PMOS capacitors were added, MCD from ND to VDD, which sets the dominant pole, and MCP from PG to VDD, which shorts the positive path through the mirror at high frequency. The same probe then gave 88 to 95 degrees at those corners, and the start-up transient settled at all six corners tried. With the sizes the sizer chose later, the probe gave 84 to 93 degrees at seven corners with the capacitors and 39 to 43 degrees without them, and without them the start-up transient again cycled at ff and fs. These figures come from ngspice runs of the schematic on 2026-12-25 with decks that were not kept in the project, so the stb bench must repeat them on the extracted netlist before they count. An NMOS capacitor on PG was tried and dropped, because its gate leakage moved IOUT by 10% at ff and 125 C.

## Second review

| Case | Held for the plan | State |
|---|---|---|
| Wake, recovery, off current and phase margin are never simulated at the supply limits | yes, the locked rows for wake, isupply_off, recovery, startup and phase_margin run only at each corner's 1.2 V, and the crossings run only the dc bench | not built yet: `unbuilt:study:supply_limits` holds the rule that `make crossings` runs the wake, kick, ramp and stb benches at 1.08 and 1.32 V at every process and temperature corner against the locked limits, kept in `signoff/iref-crossings.toml` |
