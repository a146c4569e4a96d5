# lna

`lna` is an inductorless resistive-feedback low-noise amplifier for a duty-cycled receiver from 0.4 to 1.0 GHz. It contains an `iref` instance, takes its bias from it and wakes with it from EN. The layout is drawn by the project's generator, and signoff extracts it with wire resistance (`parasitics = "rc"`).

## Circuit

MN and MP share one current and both amplify RFIN. MN's gate is RFIN itself, and MP's gate PGATE follows RFIN through the MIM capacitor CC. RF, from RFOUT to RFIN, carries no dc current and holds RFOUT at MN's VGS. MP sets the current, so MN settles wherever it carries that current. `iref` sources 2 uA into MB1, the standard load of `iref`. MB2, a number of units of MB1, copies it into the PMOS diode MB3, and MP is a number of units of MB3. RB feeds MB3's gate voltage to PGATE. CC's top plate is on RFIN and its Metal5 bottom plate on PGATE, because the bottom plate has the larger capacitance to the substrate (48.5 fF against 12.3 fF for the top plate, in a Magic extraction of a lone 72.75 um cmim with its via stacks) and on PGATE it only lowers CC's coupling, by under 1%, where on RFIN it would add to the input capacitance. MEN holds PB and PGATE at VDD while EN is low. Without it, the leakage of `iref`'s output passes MB1, and the two mirror steps multiply it into MP. The cell then drew 83 uA at ff_125 with EN low, in a `signoff sim signoff/lna.toml wake --corner ff_125` run of the working tree before MEN was added (58 MN units, the commit not recorded).

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V, 1.2 V nominal |
| VSS | supply | ground and substrate |
| EN | input | enables `iref` and with it the whole amplifier |
| RFIN | input | 50 Ohm source, ac-coupled outside the cell |
| RFOUT | output | drives 100 fF on the chip, reached by a test port only through a dc-blocking capacitor |

| Device | Size | Role |
|---|---|---|
| X1 | `iref` | 2 uA into IB while EN is high |
| MB1 | 2/1 um | the standard load |
| MB2 | 23 units of 2/1 um | first mirror step, 46 uA into PB |
| MB3 | 43.23/0.13 um in 22 fingers | PMOS diode, one unit of MP |
| MP | 15 units of 43.23/0.13 um, 648.4 um | current source and second amplifier |
| MN | 103 units of 4/0.13 um in 2 fingers, 412 um | amplifier |
| RF | rppd 1/2.865 um, 810 Ohm | feedback from RFOUT to RFIN |
| RB | rppd 0.5/7.53 um, 4.0 kOhm | PB to PGATE |
| CC | cmim 72.75 um square, 7.94 pF | RFIN to PGATE, top plate on RFIN |
| MEN | 0.5/0.13 um | holds PB at VDD while EN is low |

## Sizing

`kumbiasizer size lna` works from the gm/ID tables at the 15 locked corners and from the currents that the reference's own recipe predicts at 1.2 V. A finger is at most 2 um wide, the width of the tables' reference device. In an ngspice operating point at tt_27 of a first trial netlist with 5 um fingers (run in a scratch folder, not kept, its commit not recorded), MN carried 4.57 uA per um where the tables give 3.42 uA per um at the same bias, 34% more. The recipe searches the gm/ID of MN (8 to 22) and of MP (6 to 20) at tt_27 and the input resistance that sets RF through Rin = (RF + Zo) / (1 + gm Zo) (50 to 90 Ohm). For each point it sizes CC so that CC / (CC + Cgate) is 0.8, with MP's drain overlap counted at the Miller factor of 15 dB, RB for a high-pass corner 100 times under 0.4 GHz, and MB2 so that its current fills a unit of two 2 um fingers of MB3 and slews PGATE by its VSG within 100 ns. It then predicts the bias, the input reflection from 0.4 to 1.0 GHz and the gain at 868 MHz from a three-node model (RFIN, RFOUT and PGATE) with the tables' gm, gds and cgg and the overlap and junction capacitance per um of the kit's operating point. It keeps the point with the greatest least margin to the S11, gain and noise limits at tt_27, the five 125 C corners and tt_m40, ff_m40 and sf_m40, and scales the core current until the predicted supply stays under 1.40 mA at every corner.

The noise figure is predicted as F = 1 + (T / 290 K) (gamma / (gm Rs) + Rs / RF), with gm the sum of MN's and MP's. With the textbook gamma of 1 it read 0.7 to 1.1 dB below the noise bench at every corner of the first sizes (commit 0bc88d2), and the search never treated the noise row as binding, so those sizes met it by only 0.004 dB at fs_125. gamma of 1.63 to 1.65 fits all 15 of those runs, and the recipe takes 1.64. MP contributes its full channel noise while only 77 to 80% of RFIN reaches its gate, and the kit's model at L = 0.13 um has more channel noise than the textbook figure, so the fitted value holds for sizes near these only. A relation that counted MP through its coupling chose a design with a 56 um MN whose noise bench gave 4.38 dB at fs_125 (a `signoff run signoff/lna.toml` of an uncommitted working tree), so it was not kept.

## Layout

`kumbiasizer layout lna` draws the cell from the kit's PCells in rows, from the top down, with the Metal2 routing channels between them. The cell measures 250.48 by 137.94 um (34551 um2).

| Row | Contents | Ring |
|---|---|---|
| 1 | MP's 15 units with MB3 in the middle, a dummy unit at each end, and MEN beside them | n-well ring on VDD |
| 2 | MN's 103 units between two dummies | p+ ring on VSS |
| 3 | RF, one rppd segment between two dummy segments | p+ ring on VSS |
| 4 | the `iref` layout as a subcell, and CC | none of their own |
| 5 | RB, one rppd segment between two dummy segments | p+ ring on VSS |
| 6 | MB2's 23 units with MB1 in the middle, between two dummies | p+ ring on VSS |

The whole cell sits in a p+ ring on VSS inside an n-well ring on VDD, as `iref` does. With an even number of units, MB3 and MB1 sit just left of their group's centre, half a unit pitch from it, and their copies' centroid lies a fifteenth and a twenty-third of that to the right, so that the two balance (test `the_lna_groups_hold_their_units_round_one_centre`).

`iref` is placed whole, so its GDS structure is the one that `kumbiasizer layout iref` writes. Its ports lie on its Metal2 tracks, and each is brought up by a Via2 on the track and a Metal3 column to a pad just above the subcell, where a Via2 and a Via1 take it down to Metal1 for the LNA's routing. `iref` keeps no Metal3 of its own, so the columns cross it freely.

CC is the kit's cmim. Its TopMetal1 top plate reaches past the Metal5 bottom plate on a TopMetal1 strap at its left end, where 4 by 4 TopVia1 take it to a Metal5 island 1 um clear of the plate. A Metal5 tab carries the bottom plate out at the right end. Each stack goes on down to Metal1 through pads of 3 um with 6 by 6 vias on every cut. A gap of 0.22 um between such an island and the plate, planted in a scratch layout of the stack, passed the kit's deck although M5.e asks for 0.24 um between wide shapes, so the island keeps 1 um and `kumbiasizer check lna` measures the gap again.

The RF nets RFIN, RFOUT and PGATE run on Metal2 tracks two pitches wide (0.86 um), and Metal3 straps join each of their tracks to the same net's track in the next channel that holds it, at the pins of the shorter track first and then every 10 um. MP's and MN's drains therefore meet across row 2, not along the tracks to the spines at the left, and CC's plates reach MN's and MP's gates from under the middle of the rows. The rings of MP and MN are wired to the channel below them at every source, not at their corners alone. Metal3 elsewhere only carries `iref`'s ports and CC's stacks.

![layout](lna-layout.png)

`kumbiasizer check lna` passes all 19 own rules on the layout of commit ea6f60b: every ring closed, contacted at 0.18 um at most and tied, the farthest N+ 5.992 um from a substrate tie against 20 um (LU.b), 0.260 um beside the wide Metal2 tracks against 0.24 um, 1.000 um between CC's island and its plate, and no TopMetal1 of another polygon. The sign-off run of commit 03f22de below found no DRC error, and its LVS matched every device, CC with its top plate on RFIN, and the ports.

## Figures after extraction

The table gives each row's worst figure over the 15 corners, with its corner and margin, after extraction with wire resistance (`taskset -c 2,3 signoff run signoff/lna.toml` at commit 03f22de, 456 s) beside the schematic at the same sizes (`taskset -c 6,7 signoff run signoff/lna.toml` at commit b9cba67, where the lock already asked for three supplies and no layout was listed). The sizes did not change between the two; the top plate of CC moved from PGATE to RFIN, which the kit's symmetric cap_cmim model does not see on the schematic. The run ended `SIGNOFF OPEN lna`, with DRC, LVS, extraction, the LEF and the rebuilt views passed and the supply row at 1.32 V open in `signoff/pending`.

| Row | Limit | VDD | Schematic | Extracted | tt_27, schematic and extracted |
|---|---|---|---|---|---|
| s11 | at most -10 dB | 1.08 V | -10.74 dB, ff_125, +0.74 | -9.41 dB, fs_125, -0.59 | -11.38, -10.73 dB |
| s11 | | 1.2 V | -10.09 dB, ff_m40, +0.09 | -9.93 dB, fs_125, -0.07 | -10.90, -11.43 dB |
| s11 | | 1.32 V | -9.43 dB, ff_m40, -0.57 | -10.40 dB, fs_125, +0.40 | -10.36, -12.03 dB |
| gain | at least 15 dB | 1.08 V | 14.88 dB, fs_125, -0.12 | 10.76 dB, fs_125, -4.24 | 15.93, 11.68 dB |
| gain | | 1.2 V | 15.56 dB, fs_125, +0.56 | 11.46 dB, fs_125, -3.54 | 16.71, 12.46 dB |
| gain | | 1.32 V | 16.17 dB, fs_125, +1.17 | 12.08 dB, fs_125, -2.92 | 17.39, 13.14 dB |
| noise_figure | at most 4 dB | 1.08 V | 3.81 dB, fs_125, +0.19 | 4.86 dB, fs_125, -0.86 | 2.89, 3.86 dB |
| noise_figure | | 1.2 V | 3.57 dB, fs_125, +0.43 | 4.65 dB, fs_125, -0.65 | 2.67, 3.67 dB |
| noise_figure | | 1.32 V | 3.36 dB, fs_125, +0.64 | 4.47 dB, fs_125, -0.47 | 2.49, 3.50 dB |
| wake | at most 2 us | 1.2 V | 1.579 us, ss_m40, +0.42 | 1.652 us, ss_m40, +0.35 | 1.321, 1.415 us |
| isupply | at most 1.5 mA | 1.08 V | 1.245 mA, sf_125, +0.26 | 1.274 mA, sf_125, +0.23 | 1.056, 1.085 mA |
| isupply | | 1.2 V | 1.400 mA, sf_125, +0.10 | 1.434 mA, sf_125, +0.07 | 1.225, 1.259 mA |
| isupply | | 1.32 V | 1.563 mA, sf_125, -0.06 | 1.601 mA, sf_125, -0.10 | 1.405, 1.445 mA |
| isupply_off | at most 1 uA | 1.2 V | 11.88 uA, ff_125, -10.9 | 11.95 uA, ff_125, -10.9 | 0.092, 0.113 uA |

Only the supply row binds. It misses at 1.32 V at sf_125 (1.601 mA), ff_125 (1.551 mA), tt_125 (1.519 mA) and sf_27 (1.516 mA), because MP at L = 0.13 um follows its VSD, which rises one for one with VDD (design review, finding 20). The extracted cell draws 2 to 3% more than the schematic at every supply. The cause was not studied. The stretch rows are printed by signoff and gate nothing: the match misses at 1.08 V at every 125 C corner but sf_125, and at fs_125 at 1.2 V, the gain misses at every corner and supply, and the noise figure at every 125 C corner. The wake row holds with 0.35 us to spare, and the off current is the subthreshold leakage of MN and MP at 125 C, as on the schematic.

## What the wiring costs

The first extracted run drew the RF nets like any other, on 0.3 um tracks joined by Metal1 spines at the left of the rows, and gave a gain of only 8.69 dB at tt_27 and 1.2 V against 16.71 dB on the schematic. Magic puts 9 Ohm on every Via1 and 88 mOhm per square on Metal2, so each of RFIN, RFOUT and PGATE lay behind 100 to 190 Ohm between its terminals, and the 1.2 mA of the core crossed 36 Ohm of RFOUT wiring between MP's and MN's drains. Each change below was measured with `signoff sim signoff/lna.toml ac --corner tt_27` on a scratch copy of the working tree, and kept.

| Layout | Gain at tt_27, 1.2 V |
|---|---|
| RF nets on 0.3 um tracks and spines, CC's via stacks 2 by 2 (working tree of f9bcb51, `signoff run signoff/lna.toml`) | 8.69 dB |
| Metal3 straps on RFOUT, RFIN and PGATE, stacks 6 by 6 (7ab11ce) | 9.56 dB |
| rings of MP and MN wired to the channel at every source, straps at the pins first, CC beside `iref` under the middle of the rows | 10.68 dB |
| RF nets on tracks two pitches wide | 12.31 dB |
| CC's top-plate stack at its left end, under the middle of MN (ea6f60b) | 12.45 dB |
| schematic (`cells/lna.spice`) | 16.71 dB |

To see what is left, the ac deck of the wide-track run at tt_27 was run again in ngspice outside signoff on its extracted netlist, with the wire resistors of one net divided by 1000. The gain rose to 13.74 dB with RFIN's, 12.73 dB with PGATE's and 12.28 dB with RFOUT's, and to 14.10 dB with every net's. The rest, about 2.6 dB, is capacitance: in the netlist of ea6f60b the wiring puts 509 fF on RFOUT (254 fF of it to VDD and 178 fF to VSS), 285 fF on PGATE and 175 fF on RFIN, against the 100 fF load, beside the drain junctions and overlap of 1060 um of core devices. The core was sized to its schematic with 0.56 dB of gain to spare at the worst corner, so the gain, noise-figure and match rows cannot be met after extraction until the sizer counts this wiring, which is the next LNA issue. Straps that land on CC's Metal3 pad itself, and a second Via1 on the stubs of the RF nets, are the next steps on the layout side.

## Figures on the schematic at 1.2 V, with the sizer's predictions

The table gives each row at every corner from `signoff run signoff/lna.toml` at commit 42e4da4, with the sizer's prediction of the same commit (`kumbiasizer size lna`) in parentheses. The sizer predicts no wake time. It gives RB (CC + Cgate) as 33.5 ns and the slew of PGATE as 42 to 81 ns. It reads S11 up to 0.71 dB better than the bench at the cold corners, the gain within 0.11 dB, the noise figure within 0.09 dB and the supply up to 5.2% low.

| Corner | S11 (dB) | Gain (dB) | Noise figure (dB) | Wake (us) | Supply (mA) |
|---|---|---|---|---|---|
| tt_27 | -10.90 (-11.23) | 16.71 (16.78) | 2.67 (2.74) | 1.321 | 1.225 (1.189) |
| tt_m40 | -10.63 (-11.17) | 17.31 (17.40) | 2.12 (2.15) | 1.462 | 1.165 (1.119) |
| tt_125 | -10.87 (-10.95) | 15.84 (15.90) | 3.48 (3.56) | 1.154 | 1.327 (1.315) |
| ss_27 | -11.53 (-11.69) | 16.76 (16.84) | 2.70 (2.79) | 1.406 | 1.149 (1.106) |
| ss_m40 | -11.30 (-11.66) | 17.30 (17.41) | 2.15 (2.20) | 1.579 | 1.067 (1.015) |
| ss_125 | -11.40 (-11.35) | 15.96 (16.07) | 3.49 (3.58) | 1.238 | 1.280 (1.261) |
| ff_27 | -10.47 (-10.95) | 16.81 (16.87) | 2.62 (2.68) | 1.236 | 1.273 (1.248) |
| ff_m40 | -10.09 (-10.80) | 17.50 (17.57) | 2.05 (2.08) | 1.366 | 1.242 (1.204) |
| ff_125 | -10.51 (-10.74) | 15.88 (15.87) | 3.45 (3.53) | 1.008 | 1.360 (1.344) |
| sf_27 | -10.82 (-11.21) | 17.04 (17.10) | 2.60 (2.67) | 1.351 | 1.287 (1.244) |
| sf_m40 | -10.51 (-11.12) | 17.61 (17.70) | 2.06 (2.09) | 1.483 | 1.221 (1.167) |
| sf_125 | -10.86 (-10.98) | 16.20 (16.26) | 3.38 (3.46) | 1.138 | 1.400 (1.385) |
| fs_27 | -11.03 (-11.30) | 16.48 (16.56) | 2.73 (2.80) | 1.320 | 1.158 (1.129) |
| fs_m40 | -10.76 (-11.24) | 17.13 (17.22) | 2.15 (2.18) | 1.455 | 1.107 (1.067) |
| fs_125 | -10.92 (-10.98) | 15.56 (15.63) | 3.57 (3.65) | 1.168 | 1.250 (1.241) |

| Row | Limit | Worst | Corner | Margin |
|---|---|---|---|---|
| s11 | at most -10 dB | -10.090 dB | ff_m40 | 0.09 dB |
| gain | at least 15 dB | 15.565 dB | fs_125 | 0.56 dB |
| noise_figure | at most 4 dB | 3.5712 dB | fs_125 | 0.43 dB |
| wake | at most 2 us | 1.5793 us | ss_m40 | 0.42 us |
| isupply | at most 1.5 mA | 1.4004 mA | sf_125 | 0.10 mA |

The worst reflection lies at 1.0 GHz at every corner. At that commit the locked supply row held at 1.2 V only. With EN low the cell draws 0.092 uA at tt_27 and 11.9 uA at ff_125 in the same run (the wake bench's `isupply_off_ua`), most of it the subthreshold leakage of MP and MN at 125 C.

## Benches

Every bench reaches RFIN and RFOUT through 1 nF, so no port or source moves the bias point, and the ac, noise and sp benches stop with an error when the operating point draws under 0.1 mA, which is the reference held at zero. Every bench solves with KLU, which took an ac run of the extracted netlist at tt_27 from 8.2 to 3.1 s and an sp run from 9.7 to 3.8 s on one core with the same figures.

The extracted benches first took 1135 s on two cores (a `taskset -c 2,3 signoff run signoff/lna.toml` of the working tree of f9bcb51), 15 wake runs of 100 s each the most of it. The sp bench went from 2 to 4 MHz steps: taking every other point of the 45 Touchstone files of that run moved no `s11_max_db` by more than 3e-6 dB, because the worst reflection lies at a band edge or on a broad peak. The wake bench went from 5 to 25 ns steps: on one extracted netlist (the layout of 7ab11ce, `signoff sim signoff/lna.toml wake` at the 15 corners, 977 s against 297 s), `t_settle_us` moved by 26 ns at most (ff_125, 0.83 us from its limit) and by 4 ns at the worst corner (ss_m40, 1.786 us), and `isupply_off_ua` by under 0.06%. A 50 ns step moved it by 37 ns, more than a tenth of the margin, so it was not taken.


| Bench | Analysis | Figures |
|---|---|---|
| sp | `sp` from 0.4 to 1.0 GHz in 4 MHz steps with 50 Ohm ports at RFIN and RFOUT, `wrs2p` after `let Rbase = 50`; `benches/lna/sp_post.py` terminates port 2 in 100 fF with scikit-rf | `s11_max_db`, the worst terminated reflection in the band, `s21_db` at 868 MHz with 50 Ohm ports, `s11_868_db` and `s11_worst_ghz` |
| ac | operating point, then ac at 868 MHz from a 50 Ohm source with 100 fF on RFOUT | `gain_db`, `isupply_ma`, `rfout_dc_v` |
| noise | noise at RFOUT referred to the 50 Ohm source at 868 MHz; the source's own 4kTRs at the corner's temperature is taken out and the standard 290 K one put in | `nf_db`, `inoise_nv` |
| wake | VDD rises in 5 us with EN low, EN rises at 10 us, 10 us more at 25 ns steps | `t_settle_us`, the last time after EN that the supply current or RFOUT's level is more than 2% from its mean over the last 2 us, and `isupply_off_ua` at 9.5 us |

## Cross-checks at tt_27

`make crosscheck` (`scripts/lna_crosscheck.py`) ran at commit 42e4da4 on `build/netlist/lna.spice` and passed all three comparisons.

| Figure | Bench | Second method | Difference | Tolerance |
|---|---|---|---|---|
| S11 at 868 MHz with 100 fF on RFOUT | -11.159 dB, sp bench terminated by scikit-rf | -11.159 dB, one-port ngspice `sp` with 100 fF on RFOUT | 0.000 dB | 0.2 dB |
| gain at 868 MHz | 16.713 dB, ac bench | 16.687 dB, the three-node relation with the operating point's gm, gds and capacitances | 0.026 dB | 1 dB |
| noise figure at 868 MHz | 2.671 dB, noise bench | 1.999 dB, F = 1 + gamma / (gm Rs) + Rs / RF with gamma = 1 and gm = gm_n + 0.802 gm_p | 0.672 dB | 1 dB |

ngspice's `sp` needs two ports, so the one-port run puts its second port on a node that touches nothing. The operating point gave gm of 21.09 mS for MN and 21.42 mS for MP, gds of 1.495 and 0.968 mS, 208.5 fF of MN's drain overlap, 234.6 fF of MP's, 447.2 fF on MP's gate and 180.5 fF of drain junction. RF measured alone in ngspice is 806.1 Ohm against the sizer's 810 Ohm, and RB 3.964 kOhm against 4.0 kOhm. PGATE moves 0.802 V per volt at RFIN. The hand formula keeps gamma at the textbook 1, so that it stays a check apart from the sizer's fitted value.
