| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| current sourced by IOUT into the standard load | at least 1.5, at most 2.5 | 1.8 | uA | ff_125 vdd=1.08 | 1.8 | 2.2 | met |
| every mismatch sample at the typical corner, standard load | at least 1.5, at most 2.5 | 1.9 | uA | tt_27 sample 2 | 1.9 | 2.1 | met |
| (largest minus smallest IOUT over VDD from 1.08 to 1.32 V) / IOUT at 1.2 V | at most 5 | 2.5 | % | ss_m40 | 1.5 | 2.5 | met |
| the line row with its own limit | at most 4 | 2.5 | % | ss_m40 | 1.5 | 2.5 | met |
