* stand-in for iref: IOUT is smallest at 40 C and largest at 125 C
.subckt iref VDD VSS EN IOUT
bout VDD IOUT i = 2u * (1 + 1u * (temper - 40) * (temper - 40))
.ends iref
