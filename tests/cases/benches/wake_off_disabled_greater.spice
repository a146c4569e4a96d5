* stand-in for iref: 0.1 uA from VDD while EN is low before the first enable, 0.3 uA after it
.subckt iref VDD VSS EN IOUT
bran VSS ran i = 1u * u(v(EN, VSS) - 0.6) * u(1 - v(ran, VSS))
cran ran VSS 1p
rran ran VSS 1e12
bout VDD IOUT i = 2u * min(max(v(EN, VSS) / 1.2, 0), 1)
boff VDD VSS i = (1 - min(max(v(EN, VSS) / 1.2, 0), 1)) * (v(ran, VSS) > 0.5 ? 0.3u : 0.1u)
.ends iref
