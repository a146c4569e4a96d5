* the loop of loop_above.spice with its fingers of MN2 on two pieces of ND
.subckt iref VDD VSS EN IOUT
ibias VDD IOUT dc 2u
XMN2a PG ND NX VSS sg13_lv_nmos w=5u l=1u cg=10p
XMN2b PG ND__1 NX VSS sg13_lv_nmos w=5u l=1u cg=10p
rpiece ND ND__1 1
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
