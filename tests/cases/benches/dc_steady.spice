* stand-in for iref: a steady 2 uA source, so the operating point and the transient agree
.subckt iref VDD VSS EN IOUT
iout VDD IOUT dc 2u
rbias VDD VSS 1meg
.ends iref
