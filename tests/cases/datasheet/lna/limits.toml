[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ff_125"
process = "ff"
vdd = 1.2
temp = 125

[[spec]]
name = "s11"
figure = "sp.s11_max_db"
max = -10
unit = "dB"
stretch = true
at = {vdd = [1.08, 1.2, 1.32]}
about = "worst input reflection from 0.4 to 1.0 GHz"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 15
unit = "dB"
stretch = true
at = {vdd = [1.08, 1.2, 1.32]}
about = "voltage gain at 868 MHz"

[[spec]]
name = "noise_figure"
figure = "noise.nf_db"
max = 4
unit = "dB"
stretch = true
at = {vdd = [1.08, 1.2, 1.32]}
about = "noise figure at 868 MHz"

[[spec]]
name = "wake"
figure = "wake.t_settle_us"
max = 2
unit = "us"
stretch = true
about = "from EN crossing half of VDD until settled"

[[spec]]
name = "isupply"
figure = "ac.isupply_ma"
max = 1.5
unit = "mA"
at = {vdd = [1.08, 1.2, 1.32]}
about = "total current drawn from VDD"

[[spec]]
name = "isupply_off"
figure = "wake.isupply_off_ua"
max = 1
unit = "uA"
stretch = true
about = "VDD current with EN low"
