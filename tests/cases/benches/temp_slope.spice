* stand-in for iref: IOUT is 2 uA at 27 C and changes linearly by slope (a fraction per C)
.subckt iref VDD VSS EN IOUT
bout VDD IOUT i = 2u * (1 + {slope} * (temper - 27))
.ends iref
