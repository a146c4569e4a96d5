* stand-in for iref: the operating point holds no current, the transient holds 2 uA
.subckt iref VDD VSS EN IOUT
iout VDD IOUT dc 0 pwl(0 0 2u 2u)
rbias VDD VSS 1meg
.ends iref
