* stand-in for iref: IOUT follows EN through a 1.95 us delay line, so it settles just inside 2 us
.subckt iref VDD VSS EN IOUT
tdelay EN VSS late VSS z0=1k td=1.95u
rterm late VSS 1k
bout VDD IOUT i = 2u * min(max(v(late, VSS) / 1.2, 0), 1)
.ends iref
