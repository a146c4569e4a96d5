* the lna netlist with its .subckt line lost
.subckt lna_core VDD VSS RFIN RFOUT
XMN RFOUT RFIN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
.ends lna_core
X1 VDD VSS EN IB iref
XMN_1 RFOUT RFIN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XRF RFOUT RFIN VSS rppd w=1u l=2.865u b=0
.ends lna
