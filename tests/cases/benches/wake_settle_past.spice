* stand-in for iref: IOUT follows EN through a 2.05 us delay line, so it settles just past 2 us
.subckt iref VDD VSS EN IOUT
tdelay EN VSS late VSS z0=1k td=2.05u
rterm late VSS 1k
bout VDD IOUT i = 2u * min(max(v(late, VSS) / 1.2, 0), 1)
.ends iref
