* stand-in for iref: PG, ND and NX sit on dividers at their running levels and IOUT follows PG, so the cell returns to 2 uA after any hold
.subckt iref VDD VSS EN IOUT
rpg VDD pg 100k
rpg0 pg VSS 250k
rnd VDD nd 100k
rnd0 nd VSS 180k
rnx VDD nx 100k
rnx0 nx VSS 58k
bout VDD IOUT i = 2u * min(max(v(EN, VSS) / 1.2, 0), 1) * min(max(v(VDD, pg) / 0.343, 0), 1)
.ends iref
