* stand-in for iref: as kick_recovers, but once PG comes within 50 mV of VDD a flag latches and IOUT stays at zero
.subckt iref VDD VSS EN IOUT
rpg VDD pg 100k
rpg0 pg VSS 250k
rnd VDD nd 100k
rnd0 nd VSS 180k
rnx VDD nx 100k
rnx0 nx VSS 58k
bdead VSS dead i = 10u * u(v(pg, VSS) - v(VDD, VSS) + 0.05) * u(1.2 - v(dead, VSS))
cdead dead VSS 1p
rdead dead VSS 1e12
bout VDD IOUT i = 2u * min(max(v(EN, VSS) / 1.2, 0), 1) * min(max(v(VDD, pg) / 0.343, 0), 1) * (v(dead, VSS) < 0.5 ? 1 : 0)
.ends iref
