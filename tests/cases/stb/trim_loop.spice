* the loop of loop_above.spice as iref_trim, with each trim pin on a load of its own
* that does not touch the loop, so the figures are those of loop_above.spice at every code
.subckt iref_trim VDD VSS EN IOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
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
rtrim0 TRIM0 VSS 1meg
rtrim1 TRIM1 VSS 1meg
rtrim2 TRIM2 VSS 1meg
rtrim3 TRIM3 VSS 1meg
rtrim4 TRIM4 VSS 1meg
rtrim5 TRIM5 VSS 1meg
.ends iref_trim
