lna pulse: a pulse on the 50 Ohm source rings down at RFOUT with 100 fF on it

* the pulse comes from .param lines and the time step and stop from a .control
* block, both written by the datasheet script ahead of this deck

xdut vdd 0 vdd rfin rfout lna
vdd vdd 0 {vdd}
vsource source 0 dc 0 pulse(0 {pulse_v} {pulse_delay} {pulse_edge} {pulse_edge} {pulse_width} 1)
rsource source feed 50
cblock feed rfin 1n
cload rfout 0 100f

.option klu

.control
set num_threads=1
op
let isupply = -i(vdd)
if isupply < 0.1e-3
  echo "pulse: the operating point draws $&isupply A, so the reference did not start"
  quit 1
end
let isupply_ma = isupply * 1e3
let rfout_dc_v = v(rfout)
echo isupply_ma = $&isupply_ma
echo rfout_dc_v = $&rfout_dc_v

save v(rfout) v(rfin)
tran $tran_step $tran_stop
set wr_vecnames
set wr_singlescale
wrdata pulse.dat v(rfout) v(rfin)
.endc
.end
