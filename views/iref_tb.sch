v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 -300 100 -260 {lab=GND}
N 100 -360 100 -420 {lab=VDD}
N 100 -420 280 -420 {lab=VDD}
N 280 -420 400 -420 {lab=VDD}
N 400 -420 400 -360 {lab=VDD}
N 280 -300 280 -420 {lab=VDD}
N 320 -300 280 -300 {lab=VDD}
N 400 -240 400 -200 {lab=GND}
N 480 -300 520 -300 {lab=IOUT}
N 520 -300 640 -300 {lab=IOUT}
N 520 -300 520 -280 {lab=IOUT}
N 520 -220 520 -200 {lab=GND}
N 640 -300 640 -280 {lab=IOUT}
N 640 -220 640 -200 {lab=LOAD}
N 640 -200 640 -180 {lab=LOAD}
N 600 -200 640 -200 {lab=LOAD}
N 600 -150 600 -200 {lab=LOAD}
N 640 -120 640 -100 {lab=GND}
N 640 -150 720 -150 {lab=GND}
N 720 -150 720 -100 {lab=GND}
C {iref.sym} 400 -300 0 0 {name=dut}
C {devices/vsource.sym} 100 -330 0 0 {name=vdd value=1.2}
C {devices/vsource.sym} 640 -250 0 0 {name=vload value=0}
C {devices/capa.sym} 520 -250 0 0 {name=cbias
m=1
value=1p
footprint=1206
device="ceramic capacitor"}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -150 0 0 {name=load
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/gnd.sym} 100 -260 0 0 {name=l1 lab=GND}
C {devices/gnd.sym} 400 -200 0 0 {name=l2 lab=GND}
C {devices/gnd.sym} 520 -200 0 0 {name=l3 lab=GND}
C {devices/gnd.sym} 640 -100 0 0 {name=l4 lab=GND}
C {devices/gnd.sym} 720 -100 0 0 {name=l5 lab=GND}
C {devices/lab_pin.sym} 100 -420 0 0 {name=p1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -300 1 0 {name=p2 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 600 -200 0 0 {name=p3 sig_type=std_logic lab=LOAD}
C {devices/code_shown.sym} 100 -700 0 0 {name=MODELS only_toplevel=true
value=".lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
"}
C {devices/code_shown.sym} 420 -700 0 0 {name=NGSPICE only_toplevel=true
format="tcleval( @value )"
value=".include [file normalize [xschem get current_dirname]/../cells/iref.spice]
.control
set num_threads=1
op
let iout_ua = i(vload) * 1e6
echo iout_ua = $&iout_ua
.endc
"}
