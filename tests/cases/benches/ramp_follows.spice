* stand-in for iref: IOUT follows VDD up to 2 uA at 1.2 V, so it first reaches 90% of its end value when VDD does
.subckt iref VDD VSS EN IOUT
bout VDD IOUT i = 2u * v(VDD) / 1.2
.ends iref
