kind = "analog"

[[spec]]
name = "iout"
figure = "dc.iout_ua"
min = 1.5
max = 2.5
unit = "uA"
about = "current sourced by IOUT into the standard load"

[[spec]]
name = "iout_mismatch"
figure = "dc.iout_ua"
min = 1.5
max = 2.5
unit = "uA"
samples = 3
about = "every mismatch sample at the typical corner, standard load"

[[spec]]
name = "line"
figure = "line.change_pct"
max = 5
unit = "%"
about = "(largest minus smallest IOUT over VDD from 1.08 to 1.32 V) / IOUT at 1.2 V"

[[spec]]
name = "tempco"
figure = "temp.tc_ppm"
max = 500
unit = "ppm/C"
about = "(largest minus smallest IOUT from -40 to 125 C) / (IOUT at 27 C times 165 C)"
