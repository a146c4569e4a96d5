kind = "analog"

[[spec]]
name = "iout"
figure = "dc.iout_ua"
min = 1.5
max = 2.5
