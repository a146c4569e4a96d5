* the loop of loop_above.spice cut off before its .ends
.subckt iref VDD VSS EN IOUT
ibias VDD IOUT dc 2u
XMN2 PG ND NX VSS sg13_lv_nmos w=10u l=1u cg=20p
rsource NX VSS 1m
rpg PG VSS 10k
cpg PG VSS 6.3p
ebuffer BUF VSS PG VSS 1
rdelay BUF DELAY 1k
cdelay DELAY VSS 1p
gback VSS ND DELAY VSS 1m
