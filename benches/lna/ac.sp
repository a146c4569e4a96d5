lna ac: voltage gain at 868 MHz from a 50 Ohm source with 100 fF on RFOUT

xdut vdd 0 vdd rfin rfout lna
vdd vdd 0 {vdd}
vsource source 0 dc 0 ac 1
rsource source feed 50
cblock feed rfin 1n
cload rfout 0 100f

* KLU solves the extracted netlist's thousands of wire resistors about 2.5 times faster than the default
.option klu

.control
set num_threads=1
op
let isupply = -i(vdd)
if isupply < 0.1e-3
  echo "ac: the operating point draws $&isupply A, so the reference did not start"
  quit 1
end
let isupply_ma = isupply * 1e3
let rfout_v = v(rfout)
set isupply_ma = $&isupply_ma
set rfout_v = $&rfout_v

ac lin 1 868meg 868meg
let gain_db = db(v(rfout) / v(rfin))
echo gain_db = $&gain_db
echo isupply_ma = $isupply_ma
echo rfout_dc_v = $rfout_v
.endc
.end
