* stand-in for iref: the loop never leaves its zero-current state, IOUT stays at 1 nA of leakage
.subckt iref VDD VSS EN IOUT
iout VDD IOUT dc 1n
.ends iref
