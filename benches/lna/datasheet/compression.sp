lna compression: a sine from the 50 Ohm source at each of a list of levels, 100 fF on RFOUT

* the carrier, the source amplitudes and the time step and stop are written by
* the datasheet script ahead of this deck. Every level is a transient of its
* own from the operating point, written to level_ and its place in the list,
* from 0.

xdut vdd 0 vdd rfin rfout lna
vdd vdd 0 {vdd}
vsource source 0 dc 0 sin(0 0 {carrier})
rsource source feed 50
cblock feed rfin 1n
cload rfout 0 100f

.option klu

.control
set num_threads=1
op
let isupply = -i(vdd)
if isupply < 0.1e-3
  echo "compression: the operating point draws $&isupply A, so the reference did not start"
  quit 1
end
let isupply_ma = isupply * 1e3
let rfout_dc_v = v(rfout)
echo isupply_ma = $&isupply_ma
echo rfout_dc_v = $&rfout_dc_v

save v(rfout) v(rfin)
set wr_vecnames
set wr_singlescale
set index = 0
foreach amplitude $amplitudes
  alter @vsource[sin] = [ 0 $amplitude $carrier ]
  tran $tran_step $tran_stop
  wrdata level_$index v(rfout) v(rfin)
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
