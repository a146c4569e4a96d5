* the loop of loop_above.spice with MN2 between PG and NX gated by SU, so no MN2 on ND
.subckt iref VDD VSS EN IOUT
ibias VDD IOUT dc 2u
XMN2 PG SU NX VSS sg13_lv_nmos w=10u l=1u cg=20p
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
