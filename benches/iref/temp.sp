iref temp: output current from -40 to 125 C

* a sweep point that lands on the zero-current state would read as a large
* tc_ppm or none at all, so any IOUT under 0.1 uA fails the run

xdut vdd 0 vdd iout iref
vdd vdd 0 {vdd}
vload iout load 0
xload load load 0 0 sg13_lv_nmos w=2u l=1u ng=1

.control
set num_threads=1
dc temp -40 125 1
let iout = i(vload)
meas dc iout_min min iout
meas dc iout_max max iout
meas dc iout_27 find iout at=27
if iout_min < 0.1u
  echo "temp: IOUT falls to $&iout_min A in the sweep, the zero-current state"
  quit 1
end
let tc_ppm = 1e6 * (iout_max - iout_min) / (iout_27 * 165)
echo tc_ppm = $&tc_ppm
.endc
.end
