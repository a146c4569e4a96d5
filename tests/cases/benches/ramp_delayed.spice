* stand-in for iref: IOUT is off until 5 us and reaches 2 uA at 5.01 us, whatever VDD does
.subckt iref VDD VSS EN IOUT
iout VDD IOUT pwl(0 0 5u 0 5.01u 2u)
.ends iref
