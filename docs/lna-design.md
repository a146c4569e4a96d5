## Bias and enable

MN and MP share one current and both amplify RFIN. MN's gate is RFIN itself, and MP's gate PGATE follows RFIN through the MIM capacitor CC. RF, from RFOUT to RFIN, carries no dc current and holds RFOUT at MN's VGS. MP sets the current, so MN settles wherever it carries that current. `iref` sources 2 uA into MB1, the standard load of `iref`. MB2, a number of units of MB1, copies it into the PMOS diode MB3, and MP is a number of units of MB3. RB feeds MB3's gate voltage to PGATE. CC's top plate is on RFIN and its Metal5 bottom plate on PGATE, because the bottom plate has the larger capacitance to the substrate (48.5 fF against 12.3 fF for the top plate, in a Magic extraction of a lone 72.75 um cmim with its via stacks).

While EN is low, MEN holds PB and PGATE at VDD and MSW opens the common source of MB1 and MB2. Without MEN the leakage of `iref`'s output passes MB1 and the two mirror steps multiply it into MP (83 uA at ff_125 in a `signoff sim signoff/lna.toml wake --corner ff_125` run of a working tree before MEN was added, commit not recorded). Without MSW, MB2 keeps the whole of VDD across it at VGS = 0, and at L = 1 um an lv NMOS leaks more than at L = 0.13 um (68 against 12.6 nA per um at ff_125 in an ngspice operating point of a lone device). MSW is shared by MB1 and MB2, so its drop of a few mV moves both sources alike and the mirror ratio does not change.

## Sizing

`kumbiasizer size lna` works from the gm/ID tables at the 15 locked corners and from the currents that the reference's own recipe predicts at 1.08, 1.2 and 1.32 V. A finger is at most 2 um wide, the width of the tables' reference device. The recipe searches the gm/ID of MN (8 to 22) and of MP (6 to 20) at tt_27 and the input resistance that sets RF through Rin = (RF + Zo) / (1 + gm Zo) (50 to 90 Ohm). For each point it sizes CC so that CC / (CC + Cgate) is 0.8, with MP's drain overlap counted at the Miller factor of 15 dB and PGATE's wiring added, RB for a high-pass corner 100 times under 0.4 GHz, and MB2 so that its current fills a unit of two 2 um fingers of MB3 and slews PGATE and PB by MB3's VSG within 100 ns. It then predicts the bias, the input reflection from 0.4 to 1.0 GHz and the gain at 868 MHz from a three-node model (RFIN, RFOUT and PGATE) with the tables' gm, gds and cgg, the overlap and junction capacitance per um of the kit's operating point, and the wiring capacitance below. The search judges each point at 1.08 and 1.32 V at tt_27, the five 125 C corners and tt_m40, ff_m40 and sf_m40, keeps the point with the greatest least margin to the S11, gain and noise limits, and scales the core current until the greatest predicted supply at any corner and supply stays under 1.42 mA. The chosen sizes are then predicted at all 15 corners and the three supplies.

MP at L = 0.13 um follows its VSD, which rises one for one with VDD, so the supply at 1.32 V is the binding figure (design review, finding 20). The nominal current came down until that figure holds, and no replica bias of MB3 was built. The extracted cell drew 1.1% more than the tables predicted at its worst corner, sf_125 at 1.32 V, so the target of 1.42 mA leaves about 4% of the row's limit.

The noise figure is predicted as F = 1 + (T / 290 K) (gamma / (gm Rs) + Rs / RF), with gm the sum of MN's and MP's and gamma 1.64, fitted to the noise bench at the 15 corners of the first sizes (commit 0bc88d2). It still fits the present sizes on the schematic: `signoff sim signoff/lna.toml noise --schematic --corner fs_125 --at vdd=1.08,1.2` on the sizes of 237f91a gave 4.49 and 4.24 dB against 4.47 and 4.24 dB predicted. The relation counts no capacitance and no wire resistance.

### Wiring

`kumbiasizer parasitics lna` reads netlists that signoff extracted with capacitance and writes `src/blocks/lna/parasitics.toml`, which the sizer reads. For each of RFIN, RFOUT, PGATE, PB and IB it sums the capacitance to every net outside the three RF nets, and it keeps the capacitance between each pair of RF nets apart, so that the model places RFIN to RFOUT beside MN's overlap, RFOUT to PGATE beside MP's and RFIN to PGATE beside CC. The channels and straps grow with the rows, and the rows with MN and MP, so each figure is fitted as a fixed part plus a part per um of core width, by least squares through the extractions given. One extraction alone is taken in proportion to the core width. The committed file comes from two extractions.

| Run | Core width | RFIN | RFOUT | PGATE | PB | IB |
|---|---|---|---|---|---|---|
| `signoff run signoff/lna.toml` at 03f22de | 1060.5 um | 174.9 fF | 509.3 fF | 285.0 fF | 205.7 fF | 78.4 fF |
| the same at ebb3ffe | 477.3 um | 117.6 fF | 260.3 fF | 206.3 fF | 129.9 fF | 62.2 fF |
| the same at 237f91a, not in the file | 501.6 um | 121.2 fF | 273.8 fF | 217.6 fF | 138.5 fF | 64.2 fF |

The fit through the first two gives RFOUT 50.6 fF plus 0.399 fF per um, RFIN 36.9 fF plus 0.082 fF per um and PGATE 109.1 fF plus 0.113 fF per um. At 237f91a's 501.6 um it predicts 250.6, 78.2 and 165.7 fF to the other nets, against 252.8, 79.1 and 172.2 fF extracted. A proportional scaling from 03f22de alone, which the sizer first used, had put RFOUT at 213 fF for ebb3ffe's core (241 fF extracted), so it favoured small devices. Fitting all three extractions moves the fixed parts by under 6 fF, but the search's optimum is flat and it then picks MP of 31 units of 7.34 um for 28 of 10.2 um with the predicted worst figures within 0.1 dB, so the committed file keeps the two extractions whose sizes were signed off.

### Predictions beside the extracted run

The worst corner of every RF row is fs_125 and of the supply row sf_125, both in the prediction and after extraction. The extracted figures are from `taskset -c 2-5 signoff run signoff/lna.toml` at commit bca7541 (120 s on four cores), the predictions from `kumbiasizer size lna` of the same commit, whose sizes are those of 237f91a.

| Row | VDD | Extracted | Predicted |
|---|---|---|---|
| s11 | 1.08 V | -8.47 dB | -8.66 dB |
| s11 | 1.2 V | -9.08 dB | -9.30 dB |
| s11 | 1.32 V | -9.67 dB | -9.90 dB |
| gain | 1.08 V | 13.45 dB | 13.60 dB |
| gain | 1.2 V | 14.07 dB | 14.20 dB |
| gain | 1.32 V | 14.62 dB | 14.73 dB |
| noise_figure | 1.08 V | 4.83 dB | 4.47 dB |
| noise_figure | 1.2 V | 4.60 dB | 4.24 dB |
| noise_figure | 1.32 V | 4.40 dB | 4.04 dB |
| isupply | 1.08 V | 1.152 mA | 1.142 mA |
| isupply | 1.2 V | 1.291 mA | 1.278 mA |
| isupply | 1.32 V | 1.433 mA | 1.417 mA |

With the wiring capacitance counted, the sizer reads S11 and the gain within 0.23 dB of the extracted cell and the noise figure 0.36 dB better. The rest is wire resistance, which the model leaves out. On the extracted netlist of this run at fs_125 and 1.08 V, the noise deck of the run was repeated in ngspice outside signoff with the wire resistors of one net divided by 1000. The noise figure fell from 4.83 to 4.71 dB with RFIN's, to 4.69 dB with PGATE's, and to 4.58 dB with every net's, against 4.49 dB on the schematic. RFIN reaches MN's gates through 1.6 Ohm on average from the pin, CC's top plate through 9.1 Ohm and RF's terminal through 40 Ohm, most of which lies between the net and the rppd's own terminal in the extraction.

### Wiring resistance of this sizing

The first extraction of these sizes (the run at 237f91a) put CC's top plate 31.7 Ohm from the RFIN pin, against 44 Ohm of CC's reactance at 868 MHz. CC's RFIN track, in the channel under RF's row, met the rest of RFIN only through the short track of RF's pin at the left end of the cell, because straps joined each track only to the next track of its net. Two generator changes, each measured with `signoff sim signoff/lna.toml noise` and `ac` at fs_125 and 1.08 V on the working tree, were kept.

| Layout | Noise figure | Gain |
|---|---|---|
| the run at 237f91a | 5.22 dB | 13.04 dB |
| a row of Via1 under every wide pin of an RF net (CC's pads and the rppd heads), in place of one | 5.02 dB | 13.21 dB |
| straps between every two tracks of a net over the stretch that no track between them spans (e5050f8) | 4.83 dB | 13.45 dB |

### Stretch rows

After extraction the S11, gain and noise-figure rows miss at fs_125 at every supply, by 1.53, 1.55 and 0.83 dB at 1.08 V, and the sizer's model predicts misses of 1.34, 1.40 and 0.47 dB there. At tt_27 and 1.2 V the extracted cell meets all three (-10.41 dB, 15.10 dB and 3.60 dB), and the schematic of the same sizes gives 17.02 dB of gain and 3.26 dB of noise figure there (`make crosscheck`). At 868 MHz the gain is close to gm / (2 pi f Cout), and RFOUT carries about 270 fF of wiring beside 100 fF of load and about 300 fF of MN's and MP's drains. Most of the wiring is the coupling of every drain stub to the source stubs beside it, so it grows with the finger count, and more width buys gm only with more capacitance while more current is barred by the supply row. The current falls with VDD (1.152 mA at 1.08 V against 1.433 mA at 1.32 V at sf_125), so the rows are poorest at 1.08 V. Two causes share the slope, and scratch ngspice decks on the schematic of f20940a (not kept) measured each at tt_27. The supply current rose from 0.974 mA at 1.08 V to 1.274 mA at 1.32 V, a ratio of 1.31. With MB2's drain held at 0.5 V by an ideal source whose current an ideal current-controlled source drew from PB, the ratio fell to 1.20 (0.928 to 1.110 mA), so MB2's VDS, which is PB's level and rises with VDD, gives about a third of the slope and MP's VSD against MB3's the rest. An error amplifier that sets PB from RFOUT's dc level against a replica unit of MN, fed 1/54 of the core current through a PMOS mirror at L = 1 um, took the ratio to 1.17 alone and to 1.05 with MB2's drain held ideal, which would give about 19% more current at 1.08 V under the same cap at 1.32 V. A real cascode of MB2 with its gate on IB or on the replica node left MB2's drain under 0.08 V in those decks, and the amplifier adds a pole to the wake path, so neither was built.

The match, gain and noise figure are stretch rows, so signoff prints them and gates nothing, and `signoff/pending` cannot hold them, because signoff refuses a row under which nothing fails. Their figures at every corner are in the tables above.

## Off current

MSW took the off current at ff_125 from 11.95 to 3.71 uA (both after extraction, at 03f22de and 237f91a), and the rest is the subthreshold leakage of MP and MN at the hot fast corners. A PMOS header between VDD and MP's sources was tried in scratch ngspice decks on the schematic of 044f832 (MP 648 um), with a switch in series with MB2 in place of MSW. It cuts the leakage further only where it is narrow or long, and then it degenerates MP: 300 um at L = 0.3 um left 0.82 uA at ff_125 but stands about 22 Ohm in MP's source at ss_125 and 1.08 V. At L = 0.13 um, 1200 um left 3.7 uA at ff_125 and cost 0.31 dB of gain at fs_125 and 1.08 V with 4% less supply current, and 2400 um cost 0.15 dB. No header was kept, because the gain row already misses after extraction. Leaving out `iref`'s own 0.21 uA, the stack of MP and MN leaks about 12 nA per um of MP at ff_125, so reaching 1 uA there needs MP of some 65 um or a gate driven above VDD while EN is low, which needs a charge pump.

## Rows of the layout

`kumbiasizer layout lna` draws the cell from the kit's PCells in rows, from the top down, with the Metal2 routing channels between them.

| Row | Contents | Ring |
|---|---|---|
| 1 | MP's units with MB3 in the middle, a dummy unit at each end, and MEN beside them | n-well ring on VDD |
| 2 | MN's units between two dummies | p+ ring on VSS |
| 3 | RF, one rppd segment between two dummy segments | p+ ring on VSS |
| 4 | the `iref` layout as a subcell, and CC | none of their own |
| 5 | RB, one rppd segment between two dummy segments | p+ ring on VSS |
| 6 | MB2's units with MB1 in the middle, between two dummies, and MSW beside them | p+ ring on VSS |

The whole cell sits in a p+ ring on VSS inside an n-well ring on VDD, as `iref` does. With an even number of units, MB3 and MB1 sit just left of their group's centre, half a unit pitch from it, and their copies' centroid lies to the right by the same share, so that the two balance (test `the_lna_groups_hold_their_units_round_one_centre`). MSW is 3 um wide so that its PCell differs from MN's unit, because the ring check counts every placement of a group's PCell as the group's.

`iref` is placed whole, so its GDS structure is the one that `kumbiasizer layout iref` writes. Its ports lie on its Metal2 tracks, and each is brought up by a Via2 and a Metal3 column to a pad above the subcell. CC is the kit's cmim. Its TopMetal1 top plate reaches past the Metal5 bottom plate on a TopMetal1 strap at its left end, where 4 by 4 TopVia1 take it to a Metal5 island 1 um clear of the plate, and each stack goes on down to Metal1 through pads of 3 um with 6 by 6 vias on every cut. The RF nets RFIN, RFOUT and PGATE run on Metal2 tracks two pitches wide, and a pin of theirs wider than a stub reaches its track through a row of Via1. Metal3 straps join every two tracks of such a net wherever they overlap and no track of the net between them spans the stretch, at the pins of the shorter track first and then every 10 um. The rings of MP and MN are wired to the channel below them at every source.

## Wiring before this sizing

The first extracted run, at the sizes of the schematic (MN 412 um, MP 648 um), gave a gain of only 8.69 dB at tt_27 and 1.2 V against 16.71 dB on the schematic. Each change below was measured with `signoff sim signoff/lna.toml ac --corner tt_27` on a scratch copy of the working tree, and kept.

| Layout | Gain at tt_27, 1.2 V |
|---|---|
| RF nets on 0.3 um tracks and Metal1 spines (working tree of f9bcb51) | 8.69 dB |
| Metal3 straps on RFOUT, RFIN and PGATE, CC's stacks 6 by 6 (7ab11ce) | 9.56 dB |
| rings of MP and MN wired at every source, straps at the pins first, CC under the middle of the rows | 10.68 dB |
| RF nets on tracks two pitches wide | 12.31 dB |
| CC's top-plate stack at its left end (ea6f60b) | 12.45 dB |

## Benches

Every bench reaches RFIN and RFOUT through 1 nF, so no port or source moves the bias point, and the ac, noise and sp benches stop with an error when the operating point draws under 0.1 mA, which is the reference held at zero. Every bench but the noise bench solves with KLU, which lacks the noise analysis. The sp bench steps 4 MHz: taking every other point of the 45 Touchstone files of an earlier run at 2 MHz moved no `s11_max_db` by more than 3e-6 dB. The wake bench steps 25 ns: on the layout of 7ab11ce it moved `t_settle_us` by 26 ns at most against a 5 ns step, and a 50 ns step moved it by 37 ns, more than a tenth of the margin.

| Bench | Analysis | Figures |
|---|---|---|
| sp | `sp` from 0.4 to 1.0 GHz in 4 MHz steps with 50 Ohm ports at RFIN and RFOUT, `wrs2p` after `let Rbase = 50`; `benches/lna/sp_post.py` terminates port 2 in 100 fF with scikit-rf | `s11_max_db`, `s21_db` at 868 MHz with 50 Ohm ports, `s11_868_db`, `s11_worst_ghz` |
| ac | operating point, then ac at 868 MHz from a 50 Ohm source with 100 fF on RFOUT | `gain_db`, `isupply_ma`, `rfout_dc_v` |
| noise | noise at RFOUT referred to the 50 Ohm source at 868 MHz; the source's own 4kTRs at the corner's temperature is taken out and the standard 290 K one put in | `nf_db`, `inoise_nv` |
| wake | VDD rises in 5 us with EN low, EN rises at 10 us, 10 us more at 25 ns steps | `t_settle_us`, `isupply_off_ua` at 9.5 us |

## Cross-checks at tt_27

`make crosscheck` (`scripts/lna_crosscheck.py`) ran on the schematic netlist of 237f91a and passed all three comparisons.

| Figure | Bench | Second method | Difference | Tolerance |
|---|---|---|---|---|
| S11 at 868 MHz with 100 fF on RFOUT | -12.949 dB, sp bench terminated by scikit-rf | -12.949 dB, one-port ngspice `sp` with 100 fF on RFOUT | 0.000 dB | 0.2 dB |
| gain at 868 MHz | 17.016 dB, ac bench | 16.995 dB, the three-node relation with the operating point's gm, gds and capacitances | 0.021 dB | 1 dB |
| noise figure at 868 MHz | 3.263 dB, noise bench | 2.427 dB, F = 1 + gamma / (gm Rs) + Rs / RF with gamma = 1 and gm = gm_n + 0.792 gm_p | 0.836 dB | 1 dB |

The operating point gave gm of 16.81 mS for MN and 15.87 mS for MP, and PGATE moves 0.792 V per volt at RFIN. The hand formula keeps gamma at the textbook 1, so that it stays a check apart from the sizer's fitted value.

## Hand checks of the datasheet's transients

The pulse response and the compression point are figures that signoff does not simulate, so each was set once beside a hand figure at tt_27 and 1.2 V, from the operating point of `make crosscheck` above. A pulse long against RFOUT's time constant sees the low-frequency gain (gm - 1/RF) Rout = 8.54, with gm = 29.38 mS (MN's gm and 0.792 of MP's), Rout = RF || 1/gds = 304.5 Ohm, and the divider of the input resistance (RF + Rout) / (1 + gm Rout) = 104.9 Ohm with the 50 Ohm source, 0.677. A 10 mV pulse then gives -57.8 mV at RFOUT, against -51.97 mV in the datasheet's run, which is lower by the wiring's share and points the same way. RFOUT's time constant is Rout times about 670 fF (the load, the drains and the wiring), 0.20 ns, so it settles to 1% in about 0.94 ns, against 0.85 ns. The compression point is given from two sweeps of different step, and the datasheet sets the ratio of RFOUT to RFIN at the smallest level beside the ac bench's gain.
