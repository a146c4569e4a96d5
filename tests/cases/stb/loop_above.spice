* three-pole loop with the linear models, gm1 gm2 R1 R2 / ((1 + s R1 C1) (1 + s R2 C2) (1 + s R3 C3))
* with gm1 = 1 mS (gback), gm2 = 100 uS (MN2), R1 = 10k and C1 = 6.3p on PG, R2 = 1meg and
* C2 = 100p on ND (cnd and the gate of MN2), R3 C3 = 1 ns, so 60.7 deg of phase margin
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
rnd ND VSS 1meg
cnd ND VSS 80p
XMCD VDD ND VDD VDD sg13_lv_pmos w=10u l=10u ng=1
XMSP SU ND VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
rsu SU VSS 1meg
.ends iref
