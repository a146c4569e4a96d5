# Design review findings

The design review of the architecture found eleven faults in the plan. This table names, for each, what the project has built against it, the test or run that covers it and its state. "Not built yet" findings stand in `signoff/pending` under an `unbuilt:` key.

| # | Finding | Built | Test or run | State |
|---|---|---|---|---|
| 1 | EN low latches the loop on | MEN1 holds PG at VDD, MEN2 and MEN3 hold ND and NX at VSS, and MEN4 opens the start-up device's source while EN is low | unit test `enable_holds_all_three_loop_nets`; the wake bench with both disabled states | circuit built and its unit test passes; the wake bench and the `isupply_off` row are not built yet |
| 2 | The stb probe cannot be placed in the extracted netlist | nothing yet | `scripts/stb_probe.py` and its test on a small netlist | not built yet |
| 3 | The size step overwrote committed files | the netlist is written to `build/netlist/` from the committed sizes, and `[[rebuilt]]` compares `cells/iref.spice` with it | signoff `rebuilt` | the netlist entry is built; the sizer and its `sizes.rs` entry are not built yet |
| 4 | A mirror L of twice the minimum broke two rows | the mirror and output keep L = 1 um from the architecture's trial | sizer test refusing 0.26 um, mirror_lmin fault | not built yet |
| 5 | The voltage budget named the wrong path | nothing yet | budget table at 15 corners and 1.08 V, hand check of MN2's VDS | not built yet |
| 6 | The ramp row's cost was not counted | nothing yet | ramp bench with a tramp/2000 step and a test of its point count | not built yet |
| 7 | Fault builds had no target short of sign-off | `make build` runs cargo, the netlist, the leaves and the layout and never calls signoff | faults check within the sign-off budget | the target is built; no fault is listed yet |
| 8 | The startup row cannot catch a missing start-up device | nothing yet | startup_shrunk as two entries, failing `spec:wake` and `spec:recovery` | not built yet |
| 9 | The kick did not reach the zero-current state | nothing yet | recovery row at 15 corners with `iout_end_of_pulse_ua` near zero | not built yet |
| 10 | A project row cannot carry `out_of_reach` for a locked row | no row is out of reach | none until a row is out of reach | nothing to do yet |
| 11 | The resistor crossing cannot fit the band | RREF is rppd only | `make crossings` report | not built yet |

## Found while building

The first layout-free runs of the dc bench showed the self-bias loop oscillating after EN rose. At tt and ff the start-up kick overshot to about 16 uA, MN1 pulled ND to zero before NX could discharge through RREF, and the loop fell back into its zero-current state, where the start-up device kicked it again about every 50 ns. A 20 ns transient step hid the cycle, while 5 ns and 2 ns steps showed it. A loop gain broken at MN2's gate with a Tian probe gave 10 to 18 degrees of phase margin at ff 125 C, tt 27 C, ss -40 C and ff 27 C. Two 10/10 um PMOS capacitors were added, MCD from ND to VDD, which sets the dominant pole, and MCP from PG to VDD, which shorts the positive path through the mirror at high frequency. The same probe then gave 88 to 95 degrees at those corners, and the start-up transient settled at all six corners tried. These figures come from ngspice runs of the schematic on 2026-12-25 with decks that were not kept in the project, so the stb bench must repeat them on the extracted netlist before they count. An NMOS capacitor on PG was tried and dropped, because its gate leakage moved IOUT by 10% at ff and 125 C.

## Second review

| Case | Held for the plan | State |
|---|---|---|
| Wake, recovery, off current and phase margin are never simulated at the supply limits | yes, the locked rows for wake, isupply_off, recovery, startup and phase_margin run only at each corner's 1.2 V, and the crossings run only the dc bench | not built yet: `unbuilt:study:supply_limits` holds the rule that `make crossings` runs the wake, kick, ramp and stb benches at 1.08 and 1.32 V at every process and temperature corner against the locked limits, kept in `signoff/iref-crossings.toml` |
