# iref at the crossing corners

The reference sets its branch current as I = VGS(MN1) / RREF, and MN1's VGS itself depends on the current. A relative change of either factor therefore moves the current by more than itself. With x = (gm/ID) VGS of MN1, dlnI/dlnR = -1 / (1 - 1/x), and the same factor applies to a change of VGS at fixed current. MN1 of commit a7456bd (halves of 1.75/10 um at 1.145 uA/um) has x of 2.4 to 4.4 over the locked corners in the gm/ID tables, so the factor runs from 1.29 (ss_m40) to 1.72 (ff_125), and is 1.42 at tt_27.

`signoff/iref-crossings.toml` runs the dc and line benches at the 31 corners of the locked crossing file: tt_27 with typical resistors, and tt, ss, ff, sf and fs at -40, 27 and 125 C with rppd at bcs (234 Ohm per square) and wcs (286 Ohm per square). `make crossings` runs it, and `.ci/run` runs it after the main sign-off.

## Result

In `taskset -c 2,3 signoff run signoff/iref-crossings.toml` at commit a7456bd, IOUT ran from 1.4894 uA (ff_125 with wcs resistors at 1.08 V) to 2.6444 uA (ss_125 with bcs resistors at 1.32 V). That is a ratio of 1.776, where the band of 1.5 to 2.5 uA allows 1.667, and 10 of the 93 values lie outside it. The isupply row (at most 8 uA) and the line row (at most 5%) were met at every crossing corner. The iout row is open in `signoff/pending`, after the three attempts of `docs/attempts/iref-crossings.md`.

## Parts of the spread

Each part below is the ratio of the largest to the smallest IOUT at 1.2 V when only that factor moves, averaged over the other factors in logarithms, from the values of the run above.

| Factor | Ratio from the run | From the gm/ID tables |
|---|---|---|
| rppd, bcs against wcs | 1.331 (1.289 to 1.383) | 1.222 in R, to the power 1.42: 1.33 |
| process, among tt, ss, ff, sf and fs | 1.251 (1.221 to 1.281) | VGS(MN1) of 0.4907 V at ss_27 against 0.4177 V at ff_27, 1.175 to the power 1.42: 1.26 |
| temperature, -40 to 125 C | 1.030 (1.012 to 1.049) | VGS rises by 3.0% from -40 to 125 C at tt, and rppd by 3.0% |
| VDD, 1.08 to 1.32 V | 1.020 (at most 1.031) | the line change of the mirror |

The resistor corner and MN1's VGS over process take nearly all of the spread, and they multiply: 1.331 times 1.251 is already 1.665, the whole band. Temperature adds little, because MN1 sits where VGS over RREF is flattest, and VDD adds the 2% of the line change. The tables give VGS at a fixed current density with 2 um wide devices, and they put both leading parts within 1% of the run.

A narrower spread needs a reference whose VGS tracks rppd's corner, or a trim. Every resistor of the kit moves in one direction at its corners (rppd by 10%, rsil by 14% and rhigh by 25%), so a mix of resistors cannot cancel the corner. A longer MN1 spreads less over process: L = 10 um gave 1.776 against 1.905 at L = 5 um, and L = 10 um is the longest lv device.

## IOUT at every crossing corner

IOUT in uA from the run above.

| Corner | 1.08 V | 1.2 V | 1.32 V |
|---|---|---|---|
| tt_27 | 1.9665 | 1.9850 | 2.0004 |
| tt_27_rbcs | 2.2758 | 2.2998 | 2.3193 |
| tt_m40_rbcs | 2.2630 | 2.2930 | 2.3174 |
| tt_125_rbcs | 2.3219 | 2.3435 | 2.3615 |
| ss_27_rbcs | 2.5091 | 2.5476 | 2.5738 |
| ss_m40_rbcs | 2.4731 | 2.5182 | 2.5502 |
| ss_125_rbcs | 2.5839 | 2.6210 | 2.6444 |
| ff_27_rbcs | 2.0283 | 2.0461 | 2.0616 |
| ff_m40_rbcs | 2.0391 | 2.0617 | 2.0809 |
| ff_125_rbcs | 2.0622 | 2.0831 | 2.1041 |
| sf_27_rbcs | 2.4112 | 2.4401 | 2.4624 |
| sf_m40_rbcs | 2.3883 | 2.4239 | 2.4516 |
| sf_125_rbcs | 2.4729 | 2.4988 | 2.5188 |
| fs_27_rbcs | 2.1404 | 2.1611 | 2.1783 |
| fs_m40_rbcs | 2.1378 | 2.1638 | 2.1854 |
| fs_125_rbcs | 2.1740 | 2.1934 | 2.2106 |
| tt_27_rwcs | 1.7240 | 1.7387 | 1.7511 |
| tt_m40_rwcs | 1.7487 | 1.7682 | 1.7844 |
| tt_125_rwcs | 1.6922 | 1.7051 | 1.7168 |
| ss_27_rwcs | 1.9197 | 1.9409 | 1.9571 |
| ss_m40_rwcs | 1.9256 | 1.9530 | 1.9739 |
| ss_125_rwcs | 1.9120 | 1.9292 | 1.9426 |
| ff_27_rwcs | 1.5224 | 1.5338 | 1.5440 |
| ff_m40_rwcs | 1.5651 | 1.5799 | 1.5928 |
| ff_125_rwcs | 1.4894 | 1.5065 | 1.5259 |
| sf_27_rwcs | 1.8336 | 1.8508 | 1.8648 |
| sf_m40_rwcs | 1.8507 | 1.8734 | 1.8916 |
| sf_125_rwcs | 1.8133 | 1.8277 | 1.8399 |
| fs_27_rwcs | 1.6153 | 1.6281 | 1.6391 |
| fs_m40_rwcs | 1.6476 | 1.6646 | 1.6790 |
| fs_125_rwcs | 1.5756 | 1.5883 | 1.6005 |
