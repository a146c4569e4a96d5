# iref_trim

`iref_trim` is `iref` with a six-bit trim of its output mirror. The core is `iref`'s loop with the sizes of `iref`'s recipe, and its branch current IREF is not trimmed. MP1, the mirror's diode, and MP2, its copy into ND, are K equal PMOS units each. IOUT comes from a fixed group of N0 units and six binary groups of 1, 2, 4, 8, 16 and 32 units of the same kind, so

    IOUT = (N0 + code) IREF / K

and each code step is one unit's current. Each binary group reaches IOUT through a PMOS switch whose gate is the inverse of its trim bit, and each switch has one finger for each unit of its group, so every switch drops the same voltage whatever its group. The gates of every unit stay on PG at any code, so the loop does not see the code. The figures below are on the schematic, because the layout is drawn in a later step.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS, EN, IOUT | as `iref` | |
| TRIM0 to TRIM5 | input | trim code, TRIM0 the least significant bit, CMOS levels at VDD; a higher code gives a higher current |

## Sizes

`kumbiasizer size iref_trim` writes `src/blocks/iref_trim/sizes.rs`. The sizes below come from the tables at commit cd3205a.

| Part | Size |
|---|---|
| unit | 0.7/2 um, one finger |
| MP1, MP2 | K = 83 units each |
| fixed group | N0 = 59 units |
| binary groups | 1 to 32 units, 63 in all |
| switch of a group of n units | n fingers of 0.3/0.13 um |
| trim inverters | `iref`'s enable devices, 0.5/0.13 um |

The sizer takes the untrimmed output at 27 C and 1.2 V at the five processes with rppd at its typical, bcs and wcs sheet (260, 234 and 286 Ohm per square, read from the kit's corner card), widens it by 6% at each end for 3-sigma mismatch, and takes the largest K whose 64 codes cover that spread with four codes to spare at each end. The 6% rounds up 3 times the sigma over mean of 500 mismatch samples of `iref` (0.0188, `reports/iref-mc.md`). N0 centres the spread in the range. The unit's W over L is MP1's W over L in `iref` divided by K, so the core keeps its operating point. The tables predicted 1.472 to 2.415 uA, or 1.384 to 2.559 uA with mismatch, and IOUT / IREF reaches from 0.7108 to 1.4699 in steps of 1/83.

The unit's length is the longest of the tables' lengths at which every unit together puts at most 5 pF of gate capacitance on PG. The loop settles through PG, so long units match well but wake slowly. In scratch runs of the wake bench on the schematic at ff_125, units of 1.815/5 um (about 14 pF on PG) settled in 2.69 us against the 2 us limit, and units of 0.725/2 um (1.8 pF) in 0.96 us. The 2 um unit has a current sigma of 4.8% by the kit's mismatch card at its gm/ID, so the step at the 31 to 32 carry has a mismatch sigma of about 4.8% times the root of 63, 0.38 LSB. The `trim_step` row is measured at the corners without mismatch, so it does not see this spread. A stretch row of the project, `trim_step_mismatch`, ran the step over 20 mismatch samples at tt_27 in the CI run of commit 8095476 (`signoff run signoff/iref-trim.toml`) and gave 0.178 to 0.803 LSB, with 5 of the 20 samples over 0.5 LSB. It was then taken out of the configuration to keep CI within its hour. A unit between 2 and 5 um long would need tables at that length.

The search aims at 1.95 uA, not 2 uA, because the trimmed current rises more at 125 C and 1.32 V than it falls at -40 C and 1.08 V. Aimed at 2 uA, IOUT spread from 1.976 to 2.120 uA over the 15 corners in a scratch run of the same circuit.

## Trim search

Every bench that measures the trimmed cell finds its code in the same ngspice run, with the corner's process, resistors and mismatch sample. The decks are written by `benches/iref_trim/decks.py`, and a test compares them with the committed ones. A voltage source holds the code, and each TRIM pin is bit k of it at VDD's level. The search sets the temperature to 27 C and VDD to 1.2 V, tries the bits from the most significant down, keeps each bit whose IOUT stays at or below 1.95 uA, and then compares the chosen code with the next one and keeps the nearer. It then sets the corner's own temperature (`option temp`) and supply and measures. Any IOUT under 0.4 uA at a tried code fails the run as the zero-current state. `tests/python/test_trim_search.py` runs the generated dc deck on ideal stand-in cells: a target on a code, 0.4 and 0.6 LSB above one, both ends of the range, a bit order that only the right wiring gives, and the zero-current guard.

`trimsweep` sweeps the code source from 0 to 63 at the corner and 1.2 V. `benches/iref_trim/trim_post.py` reads the sweep and prints `dnl_lsb`, the largest departure of one step from the mean step, and reads the chosen code and prints `code_margin`, the codes to the nearer end. Both are tested in `tests/python/test_trim_post.py`.

The stb bench is `scripts/stb_probe.py iref_trim`, which ties the TRIM pins to the row's code (0 or 63) and breaks the loop at MN2's gate as for `iref`.

## Figures

From `signoff run signoff/iref-trim.toml` and `signoff run signoff/iref-trim-crossings.toml` at commit cd3205a, on the schematic. The wake, kick and ramp benches stepped finer in that run than they do now, as the section on run time gives.

| Row | Limit | Worst | Where | Range | Kind |
|---|---|---|---|---|---|
| iout | 1.9 to 2.1 uA | 2.0754 uA | ff_125, 1.32 V | 1.9263 to 2.0754 uA | binding |
| iout_mismatch | 1.9 to 2.1 uA | 1.9342 uA | tt_27, sample 16 | 1.9342 to 1.9614 uA | binding |
| trim_margin | 4 codes or more | 15 | ss | 15 to 29 | binding |
| trim_step | 0.5 LSB or less | 0.0057785 LSB | ff_125 | 0.00033671 to 0.0057785 LSB | binding |
| isupply | 8 uA or less | 6.3266 uA | ss_125 | 5.4156 to 6.3266 uA | binding |
| line | 5% or less | 2.1916% | ff_125 | 0.83549 to 2.1916% | binding |
| wake | 2 us or less | 0.96074 us | ff_125 | 0.3426 to 0.96074 us | binding |
| isupply_off | 1 uA or less | 0.24889 uA | ff_125 | 0.00013991 to 0.24889 uA | binding |
| startup | 1.5 to 2.5 uA | 1.9438 uA | ss_m40, tramp 1 us | 1.9438 to 2.0516 uA | binding |
| recovery | 1.5 to 2.5 uA | 1.9438 uA | ss_m40 | 1.9438 to 2.0516 uA | binding |
| phase_margin | 60 deg or more | 87.706 deg | ss_m40, code 63 | 87.706 to 92.862 deg | binding |
| tempco | 500 ppm/C or less | 315.88 ppm/C | ff_27 | 71.983 to 315.88 ppm/C | stretch |
| trim_step_mismatch | 0.5 LSB or less | 0.80252 LSB, missed | tt_27, sample 8 | 0.17817 to 0.80252 LSB, 5 of 20 outside | stretch, the project's own, from the CI run of 8095476 |
| area | 10000 um2 or less | not measured | | | stretch |

The crossings (`signoff/iref-trim-crossings.toml`, the 31 corners of `iref-crossings`):

| Row | Limit | Worst | Where | Range | Kind |
|---|---|---|---|---|---|
| iout | 1.9 to 2.1 uA | 2.1488 uA, missed | ff_125_rbcs, 1.32 V | 1.8953 to 2.1488 uA, 4 of 93 outside | binding |
| trim_margin | 4 codes or more | 5 | ss_27_rbcs | 5 to 30 | binding |
| isupply | 8 uA or less | 7.1184 uA | ss_125_rbcs | 4.9992 to 7.1184 uA | binding |
| line | 5% or less | 2.2936% | ff_125_rbcs | 0.76015 to 2.2936% | binding |

The dynamic rows run at ss_m40, ss_125, tt_27, ff_m40 and ff_125, and `iref` holds the loop's dynamics at all 15 corners. Each row is met on the schematic except the crossings' iout.

## Code at every corner

The code depends only on the process and the resistor corner, because it is found at 27 C and 1.2 V. The sizer's prediction from the tables (`kumbiasizer size iref_trim`) stands beside the code that the dc bench found, as the second calculation of the code.

| Process | Typical rppd, predicted | bench | bcs rppd, predicted | bench | wcs rppd, predicted | bench |
|---|---|---|---|---|---|---|
| tt | 27 | 24 | 15 | 12 | 39 | 36 |
| ss | 19 | 15 | 8 | 5 | 29 | 25 |
| ff | 37 | 35 | 23 | 21 | 51 | 49 |
| sf | 22 | 19 | 11 | 8 | 34 | 30 |
| fs | 32 | 29 | 19 | 17 | 45 | 42 |

The typical column holds for the 15 corners of `signoff/iref-trim.toml` and the other two for the 30 resistor crossings of `signoff/iref-trim-crossings.toml`. The bench's codes are those that the dc bench found, the same in its runs at 1.08, 1.2 and 1.32 V, because every run searches at 1.2 V. The two ends of the range are ss with bcs resistors and ff with wcs resistors.

The tables predict the untrimmed current about 3% under ngspice, so they predict codes 2 to 3 above the bench's. That offset is the same at both ends of the range, so the range and the bit order agree. It eats into the margin at the low end, where the bench found code 5 at ss with bcs resistors against a predicted 8.

## Run time

The cell simulates about ten times slower than `iref`, because it holds 288 PMOS units. Three choices keep both trim configurations near their budget. A `.nodeset` near the running state lets each operating point of the search converge without gmin stepping, which cut a scratch run of nine operating points at ss_27 from 5.7 to 2.4 s. The dc bench guards its final operating point instead of comparing it with an enable transient, because the only other state of the loop with EN high is the zero-current one. The wake and kick benches step at 50 ns, the ramp bench at max(tramp, 20 us)/250 and the temp bench at 5 C. A second run of those three benches at 25 ns, 20 ns and /500 (`signoff run signoff/iref-trim.toml` at commit cd3205a) moved no figure by more than a tenth of its margin: the wake time by 0.072 us at most (0.3426 against 0.2709 us at ss_m40, where a tenth of the margin is 0.104 us, and 0.9607 against 0.9356 us at ff_125), and the off current, the start-up and the recovery current by 0.00001 uA at most. The temp bench at 5 C moved `tc_ppm` by 0.36 ppm/C at most against its 1 C steps in the CI run of 8095476, where a tenth of the margin is 18.4 ppm/C.

## Open items

The crossings' `iout` row is missed on the schematic. At ff_125 with bcs resistors the trimmed current rises by about 10% from 27 C to 125 C and reaches 2.149 uA at 1.32 V, and at fs_125 with wcs resistors it falls to 1.895 uA at 1.08 V. A trim at one temperature cannot remove a drift that depends on the resistor corner, because MN1 then sits away from its flattest current density. It stands in `signoff/pending` with these figures.

The step's spread over mismatch misses its stretch limit, as the section on sizes gives.

Every row stays open until the layout is drawn and extracted, which is the next step (`unbuilt:cell:iref_trim`).
