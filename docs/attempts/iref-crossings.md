# Attempts on the iref crossings

The crossing corners put rppd at its bcs and wcs corners against every process and temperature, and IOUT must stay within 1.5 to 2.5 uA at 1.08, 1.2 and 1.32 V. That band allows a largest-to-smallest ratio of 1.667. Because I = VGS(MN1) / R, a uniform change of RREF moves every corner by the same factor and cannot narrow the ratio, so each attempt changes MN1. `docs/crossings.md` gives the analysis of the spread.

Every attempt was built with `make size` and `make build` from the recipe named, committed, and run as `taskset -c 0,1 signoff run signoff/iref-crossings.toml` beside `taskset -c 4-7 signoff run signoff/iref.toml --only spec`. The fault and rebuilt checks of the main sign-off were not run for the attempts. The design that was kept went through the whole sign-off afterwards.

## Starting point

MN1 in halves of 0.43/5 um at 2.339 uA/um, where VGS over RREF is flattest from -40 to 125 C, and RREF of 12 segments (the sizes of commit 049da1f). The crossings configuration was run on the working tree that was then committed as 629e9b3. IOUT ran from 1.3985 uA (ff_125 with wcs resistors at 1.08 V) to 2.6637 uA (ss_125 with bcs resistors at 1.32 V), a ratio of 1.905, with 16 of 93 values outside the band.

Before the attempts, MN1 was varied in copies of the extracted netlist, with the dc bench at all 31 crossing corners at 1.08 and 1.32 V. These runs were made in a scratch folder and not kept. At L = 5 um, halves of 0.3, 0.6, 0.8 and 1.2 um gave ratios of 1.959, 2.009, 2.147 and 2.325, so the flattest density was already near the least spread at that length. At L = 10 um, halves of 0.45, 0.6, 0.86 and 1.2 um gave 1.955, 1.857, 1.778 and 1.895, and at L = 8 um, 0.7 um halves gave 1.811. A longer MN1 therefore spreads less.

## Attempt 1: MN1 at L = 10 um

The recipe's `reference_l_nm` went from 5000 to 10000, with MN1 at its own flattest density, because the longer device's VGS spread less over process in the scratch runs. The sizer chose halves of 1.75/10 um at 1.145 uA/um and 12 RREF segments of 38.185 um. This is commit f56ec3a.

| Figure | Value |
|---|---|
| crossing IOUT | 1.4894 (ff_125, wcs, 1.08 V) to 2.6444 uA (ss_125, bcs, 1.32 V), ratio 1.776, 10 of 93 outside |
| crossing isupply and line | met |
| main rows | all 15 met; IOUT 1.7373 to 2.2484 uA, phase margin 64.19 deg at ss_m40, line 2.7207% at ss_m40, tempco 177.7 ppm/C at ff_27, sigma/mean 0.020299 |

## Attempt 2: MN1 at 1.25 times its flattest density

`reference_density_scale` went to 1.25 at L = 10 um, so that MN1 sits in stronger inversion, where the overdrive adds to VGS a part that tracks the threshold less. The sizer chose halves of 1.4/10 um at 1.432 uA/um and 13 RREF segments. This is commit 34af87a.

| Figure | Value |
|---|---|
| crossing IOUT | 1.5002 (ff_125, wcs, 1.08 V) to 2.6869 uA (ss_125, bcs, 1.32 V), ratio 1.791, 8 of 93 outside |
| crossing isupply and line | met |
| main rows | all 15 met; phase margin 68.986 deg at ss_m40, line 2.8795% at ss_m40, tempco 298.23 ppm/C at ss_27, sigma/mean 0.014836 |

Fewer values fell outside because the larger RREF moved the whole spread up, but the ratio grew.

## Attempt 3: MN1 at 0.8 times its flattest density

`reference_density_scale` went to 0.8 at L = 10 um, for a higher (gm/ID) VGS, which lowers dlnI/dlnR and so the pull of RREF's corner (design review, finding 14). The sizer chose halves of 2.18/10 um at 0.916 uA/um and 11 RREF segments. This is commit 5d543b9.

| Figure | Value |
|---|---|
| crossing IOUT | 1.4802 (ff_125, wcs, 1.08 V) to 2.637 uA (ss_125, bcs, 1.32 V), ratio 1.781, 15 of 93 outside |
| crossing isupply and line | met |
| main rows | all 15 met, but the phase margin fell to 60.074 deg at ss_m40 against its limit of 60; tempco 396.66 ppm/C at ff_27 |

The weaker inversion lowered the resistor's pull but widened the spread of VGS over process by about as much, and MN1's larger gate slowed the loop.

## Outcome

Attempt 1 gave the least ratio, 1.776 against the band's 1.667, and kept every main row, so its sizes were kept (commit a7456bd). No attempt brought every crossing into the band. The iout row of the crossings stands in `signoff/pending` with the best figure. The two other crossing rows, isupply and line, were met in every attempt.
