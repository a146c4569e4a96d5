* stand-in for iref: 2 uA up to 100 C, then the zero-current state above it
.subckt iref VDD VSS EN IOUT
bout VDD IOUT i = temper > 100 ? 1p : 2u
.ends iref
