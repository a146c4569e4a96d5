* run at ff, 1.2 V, 125 C
.temp 125
.param vdd=1.2
.include cells.spice
