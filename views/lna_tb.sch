v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 -300 100 -260 {lab=GND}
N 100 -360 100 -420 {lab=VDD}
N 100 -420 380 -420 {lab=VDD}
N 380 -420 500 -420 {lab=VDD}
N 500 -420 500 -360 {lab=VDD}
N 380 -320 380 -420 {lab=VDD}
N 420 -320 380 -320 {lab=VDD}
N 500 -240 500 -200 {lab=GND}
N 180 -220 180 -180 {lab=GND}
N 180 -280 210 -280 {lab=SOURCE}
N 270 -280 290 -280 {lab=FEED}
N 290 -280 310 -280 {lab=FEED}
N 370 -280 400 -280 {lab=RFIN}
N 400 -280 420 -280 {lab=RFIN}
N 580 -300 660 -300 {lab=RFOUT}
N 660 -300 660 -280 {lab=RFOUT}
N 660 -220 660 -200 {lab=GND}
C {lna.sym} 500 -300 0 0 {name=dut}
C {devices/vsource.sym} 100 -330 0 0 {name=vdd value=1.2}
C {devices/vsource.sym} 180 -250 0 0 {name=vsource value="dc 0 ac 1"}
C {devices/res.sym} 240 -280 3 0 {name=rsource
value=50
footprint=1206
device=resistor
m=1}
C {devices/capa.sym} 340 -280 3 0 {name=cblock
m=1
value=1n
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 660 -250 0 0 {name=cload
m=1
value=100f
footprint=1206
device="ceramic capacitor"}
C {devices/gnd.sym} 100 -260 0 0 {name=l1 lab=GND}
C {devices/gnd.sym} 500 -200 0 0 {name=l2 lab=GND}
C {devices/gnd.sym} 180 -180 0 0 {name=l3 lab=GND}
C {devices/gnd.sym} 660 -200 0 0 {name=l4 lab=GND}
C {devices/lab_pin.sym} 100 -420 0 0 {name=p1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -280 0 0 {name=p2 sig_type=std_logic lab=SOURCE}
C {devices/lab_pin.sym} 290 -280 1 0 {name=p3 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 400 -280 1 0 {name=p4 sig_type=std_logic lab=RFIN}
C {devices/lab_pin.sym} 660 -300 1 0 {name=p5 sig_type=std_logic lab=RFOUT}
C {devices/code_shown.sym} 100 -700 0 0 {name=MODELS only_toplevel=true
value=".lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
"}
C {devices/code_shown.sym} 420 -700 0 0 {name=NGSPICE only_toplevel=true
format="tcleval( @value )"
value=".include [file normalize [xschem get current_dirname]/../cells/lna.spice]
.control
set num_threads=1
op
let isupply_ma = -i(vdd) * 1e3
echo isupply_ma = $&isupply_ma
ac lin 1 868meg 868meg
let gain_db = db(v(rfout) / v(rfin))
echo gain_db = $&gain_db
.endc
"}
