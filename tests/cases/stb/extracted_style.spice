* iref in the form the extraction writes: renumbered devices, lower-case inner nets,
* MN2 in two fingers with drain and source in both orders, one line continued
.subckt iref VDD VSS EN IOUT
X0 VDD pg IOUT VDD sg13_lv_pmos ad=0.91865p pd=5.215u as=0.91865p ps=5.215u w=4.835u l=1u
X1 nx net_1 VSS rppd l=39.945u w=0.5u b=0
X2 net_1 VSS VSS rppd l=39.945u w=0.5u b=0
X3 nd pg VDD VDD sg13_lv_pmos w=4.835u l=1u
X4 pg pg VDD VDD sg13_lv_pmos w=4.835u l=1u
X5 VDD nd VDD VDD sg13_lv_pmos ad=3.4p pd=20.68u as=28.7p ps=0.315m w=10u l=10u
X6 VDD pg VDD VDD sg13_lv_pmos w=10u l=10u
X7 nd nx VSS VSS sg13_lv_nmos w=1.05u l=5u
X8 pg nd nx VSS sg13_lv_nmos ad=0.46p pd=3.1u as=0.46p ps=3.1u
+ w=1.3775u l=1u
X9 nx nd pg VSS sg13_lv_nmos w=1.3775u l=1u
X10 su nd VDD VDD sg13_lv_pmos w=0.15u l=10u
X11 su nx VSS VSS sg13_lv_nmos w=1u l=5u
X12 pg su sx VSS sg13_lv_nmos w=0.5u l=0.5u
X13 sx EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X14 nd enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Cw0 nd pg 1.59e-14
Cw1 nd nx 5.13e-15
.ends
