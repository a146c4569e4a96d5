* a small lna with every group of the cell and one device the datasheet does not know
.subckt iref VDD VSS EN IOUT
XMN1 IOUT EN VSS VSS sg13_lv_nmos w=0.875u l=10u ng=1
.ends iref
.subckt lna VDD VSS EN RFIN RFOUT
X1 VDD VSS EN IB iref
XMB1 IB IB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMB2_1 PB IB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMB2_2 PB IB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMB3 PB PB VDD VDD sg13_lv_pmos w=43.23u l=0.13u ng=22
XMEN PB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN_1 RFOUT RFIN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMN_2 RFOUT RFIN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMN_3 RFOUT RFIN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMP_1 RFOUT PGATE VDD VDD sg13_lv_pmos w=43.23u l=0.13u ng=22
XMP_2 RFOUT PGATE VDD VDD sg13_lv_pmos w=43.23u
+ l=0.13u ng=22
XRF RFOUT RFIN VSS rppd w=1u l=2.865u b=0
XCC RFIN PGATE cap_cmim w=72.75u l=72.75u
XRB1 PB PGATE VSS rppd w=0.5u l=7.53u b=0
XCD RFOUT VSS cap_cmim w=5u l=5u
.ends lna
