# lna

`lna` is an inductorless resistive-feedback low-noise amplifier for a duty-cycled receiver from 0.4 to 1.0 GHz. It contains an `iref` instance, takes its bias from it and wakes with it from EN. The layout is not drawn yet, so every figure here is of the schematic netlist `cells/lna.spice`.

## Circuit

MN and MP share one current and both amplify RFIN. MN's gate is RFIN itself, and MP's gate PGATE follows RFIN through the MIM capacitor CC. RF, from RFOUT to RFIN, carries no dc current and holds RFOUT at MN's VGS. MP sets the current, so MN settles wherever it carries that current. `iref` sources 2 uA into MB1, the standard load of `iref`. MB2, a number of units of MB1, copies it into the PMOS diode MB3, and MP is a number of units of MB3. RB feeds MB3's gate voltage to PGATE. MEN holds PB and PGATE at VDD while EN is low. Without it, the leakage of `iref`'s output passes MB1, and the two mirror steps multiply it into MP. The cell then drew 83 uA at ff_125 with EN low, in a `signoff sim signoff/lna.toml wake --corner ff_125` run of the working tree before MEN was added (58 MN units, the commit not recorded).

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
| CC | cmim 72.75 um square, 7.94 pF | RFIN to PGATE, top plate on PGATE |
| MEN | 0.5/0.13 um | holds PB at VDD while EN is low |

## Sizing

`kumbiasizer size lna` works from the gm/ID tables at the 15 locked corners and from the currents that the reference's own recipe predicts at 1.2 V. A finger is at most 2 um wide, the width of the tables' reference device. In an ngspice operating point at tt_27 of a first trial netlist with 5 um fingers (run in a scratch folder, not kept, its commit not recorded), MN carried 4.57 uA per um where the tables give 3.42 uA per um at the same bias, 34% more. The recipe searches the gm/ID of MN (8 to 22) and of MP (6 to 20) at tt_27 and the input resistance that sets RF through Rin = (RF + Zo) / (1 + gm Zo) (50 to 90 Ohm). For each point it sizes CC so that CC / (CC + Cgate) is 0.8, with MP's drain overlap counted at the Miller factor of 15 dB, RB for a high-pass corner 100 times under 0.4 GHz, and MB2 so that its current fills a unit of two 2 um fingers of MB3 and slews PGATE by its VSG within 100 ns. It then predicts the bias, the input reflection from 0.4 to 1.0 GHz and the gain at 868 MHz from a three-node model (RFIN, RFOUT and PGATE) with the tables' gm, gds and cgg and the overlap and junction capacitance per um of the kit's operating point. It keeps the point with the greatest least margin to the S11, gain and noise limits at tt_27, the five 125 C corners and tt_m40, ff_m40 and sf_m40, and scales the core current until the predicted supply stays under 1.40 mA at every corner.

The noise figure is predicted as F = 1 + (T / 290 K) (gamma / (gm Rs) + Rs / RF), with gm the sum of MN's and MP's. With the textbook gamma of 1 it read 0.7 to 1.1 dB below the noise bench at every corner of the first sizes (commit 0bc88d2), and the search never treated the noise row as binding, so those sizes met it by only 0.004 dB at fs_125. gamma of 1.63 to 1.65 fits all 15 of those runs, and the recipe takes 1.64. MP contributes its full channel noise while only 77 to 80% of RFIN reaches its gate, and the kit's model at L = 0.13 um has more channel noise than the textbook figure, so the fitted value holds for sizes near these only. A relation that counted MP through its coupling chose a design with a 56 um MN whose noise bench gave 4.38 dB at fs_125 (a `signoff run signoff/lna.toml` of an uncommitted working tree), so it was not kept.

## Figures on the schematic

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

The worst reflection lies at 1.0 GHz at every corner. The rows are stretch rows, so signoff prints them as notes. Its spec check ends in ERROR, because no binding row is measured, and `signoff/pending` holds that item under `lna:spec`. Every row is met, the match by only 0.09 dB at ff_m40, and wiring capacitance on RFIN after extraction will take from it. With EN low the cell draws 0.092 uA at tt_27 and 11.9 uA at ff_125 in the same run (the wake bench's `isupply_off_ua`), most of it the subthreshold leakage of MP and MN at 125 C. No row limits it.

## Benches

Every bench reaches RFIN and RFOUT through 1 nF, so no port or source moves the bias point, and the ac, noise and sp benches stop with an error when the operating point draws under 0.1 mA, which is the reference held at zero.

| Bench | Analysis | Figures |
|---|---|---|
| sp | `sp` from 0.4 to 1.0 GHz in 2 MHz steps with 50 Ohm ports at RFIN and RFOUT, `wrs2p` after `let Rbase = 50`; `benches/lna/sp_post.py` terminates port 2 in 100 fF with scikit-rf | `s11_max_db`, the worst terminated reflection in the band, `s21_db` at 868 MHz with 50 Ohm ports, `s11_868_db` and `s11_worst_ghz` |
| ac | operating point, then ac at 868 MHz from a 50 Ohm source with 100 fF on RFOUT | `gain_db`, `isupply_ma`, `rfout_dc_v` |
| noise | noise at RFOUT referred to the 50 Ohm source at 868 MHz; the source's own 4kTRs at the corner's temperature is taken out and the standard 290 K one put in | `nf_db`, `inoise_nv` |
| wake | VDD rises in 5 us with EN low, EN rises at 10 us, 10 us more at 5 ns steps | `t_settle_us`, the last time after EN that the supply current or RFOUT's level is more than 2% from its mean over the last 2 us, and `isupply_off_ua` at 9.5 us |

## Cross-checks at tt_27

`make crosscheck` (`scripts/lna_crosscheck.py`) ran at commit 42e4da4 on `build/netlist/lna.spice` and passed all three comparisons.

| Figure | Bench | Second method | Difference | Tolerance |
|---|---|---|---|---|
| S11 at 868 MHz with 100 fF on RFOUT | -11.159 dB, sp bench terminated by scikit-rf | -11.159 dB, one-port ngspice `sp` with 100 fF on RFOUT | 0.000 dB | 0.2 dB |
| gain at 868 MHz | 16.713 dB, ac bench | 16.687 dB, the three-node relation with the operating point's gm, gds and capacitances | 0.026 dB | 1 dB |
| noise figure at 868 MHz | 2.671 dB, noise bench | 1.999 dB, F = 1 + gamma / (gm Rs) + Rs / RF with gamma = 1 and gm = gm_n + 0.802 gm_p | 0.672 dB | 1 dB |

ngspice's `sp` needs two ports, so the one-port run puts its second port on a node that touches nothing. The operating point gave gm of 21.09 mS for MN and 21.42 mS for MP, gds of 1.495 and 0.968 mS, 208.5 fF of MN's drain overlap, 234.6 fF of MP's, 447.2 fF on MP's gate and 180.5 fF of drain junction. RF measured alone in ngspice is 806.1 Ohm against the sizer's 810 Ohm, and RB 3.964 kOhm against 4.0 kOhm. PGATE moves 0.802 V per volt at RFIN. The hand formula keeps gamma at the textbook 1, so that it stays a check apart from the sizer's fitted value.
