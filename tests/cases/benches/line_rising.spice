* stand-in for iref: IOUT rises 10% per volt about 2 uA at 1.2 V, so the change over 1.08 to 1.32 V is 2.4%
.subckt iref VDD VSS EN IOUT
bout VDD IOUT i = 2u * (1 + 0.1 * (v(VDD) - 1.2))
.ends iref
