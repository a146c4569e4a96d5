* stand-in for iref: a source with a broken expression
.subckt iref VDD VSS EN IOUT
bout IOUT VSS v = 0.6 + * v(VDD)
.ends iref
