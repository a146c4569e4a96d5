* two-finger stand-in of the generated lna netlist
.subckt iref VDD VSS EN IOUT
XMN1_1 ND NX VSS VSS sg13_lv_nmos w=0.875u l=10u ng=1
XRREF1 NX VSS VSS rppd w=0.5u l=38.185u b=0
.ends iref
.subckt lna VDD VSS EN RFIN RFOUT
X1 VDD VSS EN IB iref
XMB3 PB PB VDD VDD sg13_lv_pmos w=33.49u l=0.13u ng=17
XMN_1 RFOUT RFIN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMN_2 RFOUT RFIN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMP_1 RFOUT PGATE VDD VDD sg13_lv_pmos w=18.1u
+ l=0.13u ng=10
XRF RFOUT RFIN VSS rppd w=1u l=3.12u b=0
XCC PGATE RFIN cap_cmim w=20u l=30u
XRB1 PB NB VSS rppd w=0.5u l=7.885u b=0
XRB2 NB PGATE VSS rppd w=0.5u l=3.9425u b=0
.ends lna
