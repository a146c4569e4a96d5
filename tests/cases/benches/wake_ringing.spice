* stand-in for iref: IOUT rings by 10% at 1 MHz while EN is high and never settles
.subckt iref VDD VSS EN IOUT
bout VDD IOUT i = 2u * min(max(v(EN, VSS) / 1.2, 0), 1) * (1 + 0.1 * sin(6.2832e6 * time))
.ends iref
