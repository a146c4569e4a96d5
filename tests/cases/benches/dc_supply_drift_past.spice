* stand-in for iref: the output holds, the supply current drifts 5% by 6 us
.subckt iref VDD VSS EN IOUT
iout VDD IOUT dc 2u
isupply VDD VSS dc 4u pwl(0 4u 6u 4.3u)
.ends iref
