* linear stand-ins for the lv devices, used as the header of the stb tests: the nmos
* is 10 uS per square from gate-source voltage to drain-source current with a gate
* capacitance cg to its bulk, and the pmos draws no current
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 cg=1f
gchannel d s g s {1e-5 * w / l}
cgate g b {cg}
.ends sg13_lv_nmos

.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1
rgate g s 1e15
.ends sg13_lv_pmos
