| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst input reflection from 0.4 to 1.0 GHz | at most -10 | -9.9 | dB | ff_125 vdd=1.08 | -12 | -9.9 | missed (stretch) |
| voltage gain at 868 MHz | at least 15 | 23 | dB | tt_27 vdd=1.08 | 23 | 26 | met (stretch) |
| noise figure at 868 MHz | at most 4 | 3.5 | dB | ff_125 vdd=1.08 | 2.5 | 3.5 | met (stretch) |
| from EN crossing half of VDD until settled | at most 2 | 1.4 | us | tt_27 | 1 | 1.4 | met (stretch) |
| total current drawn from VDD | at most 1.5 | 1.6 | mA | ff_125 vdd=1.32 | 1.08 | 1.6 | missed |
| VDD current with EN low | at most 1 | 11.9 | uA | ff_125 | 0.1 | 11.9 | missed (stretch) |
