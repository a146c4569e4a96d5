* stand-in for iref: after a run the cell keeps 1.05 uA from VDD with EN low, against 0.2 uA after power-up
.subckt iref VDD VSS EN IOUT
bran VSS ran i = 1u * u(v(EN, VSS) - 0.6) * u(1 - v(ran, VSS))
cran ran VSS 1p
rran ran VSS 1e12
bout VDD IOUT i = 2u * min(max(v(EN, VSS) / 1.2, 0), 1)
boff VDD VSS i = (1 - min(max(v(EN, VSS) / 1.2, 0), 1)) * (v(ran, VSS) > 0.5 ? 1.05u : 0.2u)
.ends iref
