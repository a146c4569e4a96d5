* stand-in for iref: no output current at all
.subckt iref VDD VSS EN IOUT
rleak VDD VSS 1meg
.ends iref
