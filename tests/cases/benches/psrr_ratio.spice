* stand-in for iref: IOUT is held at 0.6 V plus ripple times VDD, so the figure is -20 log10(ripple) dB
.subckt iref VDD VSS EN IOUT
bout IOUT VSS v = 0.6 + {ripple} * v(VDD)
.ends iref
