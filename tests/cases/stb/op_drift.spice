* the loop of loop_above.spice with 1.9 uA at IOUT in the operating point and 2 uA at
* the end of the enable transient, 5% apart
.subckt iref VDD VSS EN IOUT
ibias VDD IOUT dc 1.9u pwl(0 1.9u 1u 1.9u 1.01u 2u)
XMN2 PG ND NX VSS sg13_lv_nmos w=10u l=1u cg=20p
rsource NX VSS 1m
rpg PG VSS 10k
cpg PG VSS 6.3p
ebuffer BUF VSS PG VSS 1
rdelay BUF DELAY 1k
cdelay DELAY VSS 1p
gback VSS ND DELAY VSS 1m
rnd ND VSS 1meg
cnd ND VSS 80p
XMCD VDD ND VDD VDD sg13_lv_pmos w=10u l=10u ng=1
XMSP SU ND VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
rsu SU VSS 1meg
.ends iref
