* stand-in for iref: the output drifts 2.5% between the operating point and 6 us
.subckt iref VDD VSS EN IOUT
iout VDD IOUT dc 2u pwl(0 2u 6u 2.05u)
rbias VDD VSS 1meg
.ends iref
