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
| MB2 | 16 units of 2/1 um | first mirror step, 32 uA into PB |
| MB3 | 18.1/0.13 um in 10 fingers | PMOS diode, one unit of MP |
| MP | 23 units of 18.1/0.13 um, 416.3 um | current source and second amplifier |
| MN | 57 units of 4/0.13 um in 2 fingers, 228 um | amplifier |
| RF | rppd 1/2.63 um, 750 Ohm | feedback from RFOUT to RFIN |
| RB | rppd 0.5/11.45 um, 6.0 kOhm | PB to PGATE |
| CC | cmim 59.35 um square, 5.28 pF | RFIN to PGATE, top plate on PGATE |
| MEN | 0.5/0.13 um | holds PB at VDD while EN is low |

## Sizing

`kumbiasizer size lna` works from the gm/ID tables at the 15 locked corners and from the currents that the reference's own recipe predicts at 1.2 V. A finger is at most 2 um wide, the width of the tables' reference device. In an ngspice operating point at tt_27 of a first trial netlist with 5 um fingers (run in a scratch folder, not kept, its commit not recorded), MN carried 4.57 uA per um where the tables give 3.42 uA per um at the same bias, 34% more. The recipe searches the gm/ID of MN (8 to 22) and of MP (6 to 20) at tt_27 and the input resistance that sets RF through Rin = (RF + Zo) / (1 + gm Zo) (50 to 90 Ohm). For each point it sizes CC so that CC / (CC + Cgate) is 0.8, with MP's drain overlap counted at the Miller factor of 15 dB, RB for a high-pass corner 100 times under 0.4 GHz, and MB2 so that its current fills a unit of two 2 um fingers of MB3 and slews PGATE by its VSG within 100 ns. It then predicts the bias, the input reflection from 0.4 to 1.0 GHz and the gain at 868 MHz from a three-node model (RFIN, RFOUT and PGATE) with the tables' gm, gds and cgg and the overlap and junction capacitance per um of the kit's operating point. It keeps the point with the greatest least margin to the S11, gain and noise limits at tt_27 and the five 125 C corners, and scales the core current until the predicted supply stays under 1.40 mA at every corner.

The noise figure is predicted as F = 1 + (T / 290 K) (gamma / (gm Rs) + Rs / RF) with gamma = 1 and gm the sum of MN's and MP's. It reads 0.7 to 1.1 dB below the noise bench at every corner, so the search never treats the noise row as binding. MP contributes its full channel noise while only 77% of RFIN reaches its gate, and gamma of the kit's model at L = 0.13 um is above 1. This was not studied further.

## Figures on the schematic

The table gives each row at every corner from `signoff run signoff/lna.toml` at commit 0bc88d2, with the sizer's prediction of the same commit (`kumbiasizer size lna`) in parentheses. The sizer predicts no wake time. It gives RB (CC + Cgate) as 33.5 ns and the slew of PGATE as 46 to 82 ns.

| Corner | S11 (dB) | Gain (dB) | Noise figure (dB) | Wake (us) | Supply (mA) |
|---|---|---|---|---|---|
| tt_27 | -12.78 (-12.84) | 17.06 (17.10) | 3.05 (2.17) | 1.338 | 1.190 (1.155) |
| tt_m40 | -13.17 (-13.41) | 17.59 (17.64) | 2.44 (1.70) | 1.467 | 1.129 (1.084) |
| tt_125 | -11.74 (-11.73) | 16.29 (16.32) | 3.91 (2.84) | 1.182 | 1.292 (1.282) |
| ss_27 | -13.29 (-13.21) | 17.12 (17.16) | 3.10 (2.22) | 1.419 | 1.121 (1.079) |
| ss_m40 | -13.75 (-13.81) | 17.61 (17.66) | 2.50 (1.74) | 1.581 | 1.040 (0.990) |
| ss_125 | -12.17 (-12.12) | 16.41 (16.45) | 3.94 (2.86) | 1.263 | 1.248 (1.231) |
| ff_27 | -12.56 (-12.76) | 17.18 (17.22) | 2.97 (2.12) | 1.253 | 1.234 (1.211) |
| ff_m40 | -12.85 (-13.31) | 17.78 (17.84) | 2.35 (1.64) | 1.376 | 1.199 (1.163) |
| ff_125 | -11.64 (-11.64) | 16.34 (16.32) | 3.84 (2.81) | 1.037 | 1.323 (1.309) |
| sf_27 | -13.00 (-13.14) | 17.37 (17.41) | 2.97 (2.12) | 1.365 | 1.251 (1.210) |
| sf_m40 | -13.31 (-13.68) | 17.88 (17.94) | 2.38 (1.66) | 1.483 | 1.184 (1.133) |
| sf_125 | -12.17 (-12.19) | 16.62 (16.65) | 3.80 (2.76) | 1.183 | 1.365 (1.351) |
| fs_27 | -12.70 (-12.69) | 16.86 (16.91) | 3.11 (2.22) | 1.339 | 1.124 (1.097) |
| fs_m40 | -13.15 (-13.30) | 17.42 (17.48) | 2.49 (1.73) | 1.470 | 1.071 (1.033) |
| fs_125 | -11.48 (-11.45) | 16.05 (16.08) | 4.00 (2.91) | 1.184 | 1.217 (1.208) |

| Row | Limit | Worst | Corner | Margin |
|---|---|---|---|---|
| s11 | at most -10 dB | -11.482 dB | fs_125 | 1.48 dB |
| gain | at least 15 dB | 16.050 dB | fs_125 | 1.05 dB |
| noise_figure | at most 4 dB | 3.9962 dB | fs_125 | 0.004 dB |
| wake | at most 2 us | 1.5814 us | ss_m40 | 0.42 us |
| isupply | at most 1.5 mA | 1.3645 mA | sf_125 | 0.135 mA |

The worst reflection lies at 1.0 GHz at the cold and room-temperature corners and at 0.4 GHz at the five 125 C corners. The rows are stretch rows, so signoff prints them as notes. Its spec check ends in ERROR, because no binding row is measured, and `signoff/pending` holds that item under `lna:spec`. The noise figure is met by 0.004 dB at fs_125 and will need margin before extraction adds wiring resistance. With EN low the cell draws 0.057 uA at tt_27 and 7.65 uA at ff_125 in the same run (the wake bench's `isupply_off_ua`), most of it the subthreshold leakage of MP and MN at 125 C. No row limits it.

## Benches

Every bench reaches RFIN and RFOUT through 1 nF, so no port or source moves the bias point, and the ac, noise and sp benches stop with an error when the operating point draws under 0.1 mA, which is the reference held at zero.

| Bench | Analysis | Figures |
|---|---|---|
| sp | `sp` from 0.4 to 1.0 GHz in 2 MHz steps with 50 Ohm ports at RFIN and RFOUT, `wrs2p` after `let Rbase = 50`; `benches/lna/sp_post.py` terminates port 2 in 100 fF with scikit-rf | `s11_max_db`, the worst terminated reflection in the band, `s21_db` at 868 MHz with 50 Ohm ports, `s11_868_db` and `s11_worst_ghz` |
| ac | operating point, then ac at 868 MHz from a 50 Ohm source with 100 fF on RFOUT | `gain_db`, `isupply_ma`, `rfout_dc_v` |
| noise | noise at RFOUT referred to the 50 Ohm source at 868 MHz; the source's own 4kTRs at the corner's temperature is taken out and the standard 290 K one put in | `nf_db`, `inoise_nv` |
| wake | VDD rises in 5 us with EN low, EN rises at 10 us, 10 us more at 5 ns steps | `t_settle_us`, the last time after EN that the supply current or RFOUT's level is more than 2% from its mean over the last 2 us, and `isupply_off_ua` at 9.5 us |

## Cross-checks at tt_27

`make crosscheck` (`scripts/lna_crosscheck.py`) ran at commit 0bc88d2 on `build/netlist/lna.spice` and passed all three comparisons.

| Figure | Bench | Second method | Difference | Tolerance |
|---|---|---|---|---|
| S11 at 868 MHz with 100 fF on RFOUT | -12.890 dB, sp bench terminated by scikit-rf | -12.890 dB, one-port ngspice `sp` with 100 fF on RFOUT | 0.000 dB | 0.2 dB |
| gain at 868 MHz | 17.063 dB, ac bench | 17.036 dB, the three-node relation with the operating point's gm, gds and capacitances | 0.027 dB | 1 dB |
| noise figure at 868 MHz | 3.050 dB, noise bench | 2.278 dB, F = 1 + gamma / (gm Rs) + Rs / RF with gamma = 1 and gm = gm_n + 0.773 gm_p | 0.772 dB | 1 dB |

ngspice's `sp` needs two ports, so the one-port run puts its second port on a node that touches nothing. The operating point gave gm of 17.75 mS for MN and 18.6 mS for MP, gds of 1.214 and 0.885 mS, 115.4 fF of MN's drain overlap, 154.9 fF of MP's, 301.5 fF on MP's gate and 109.3 fF of drain junction. RF measured alone in ngspice is 745.7 Ohm against the sizer's 750 Ohm, and RB 5.954 kOhm against 6.0 kOhm. PGATE moves 0.773 V per volt at RFIN.
