* stand-in for iref: the output drifts 1.5% between the operating point and 21 us
.subckt iref VDD VSS EN IOUT
iout VDD IOUT dc 2u pwl(0 2u 21u 2.03u)
rbias VDD VSS 1meg
.ends iref
