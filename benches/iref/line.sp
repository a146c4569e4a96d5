iref line: output current over the supply range

xdut vdd 0 vdd iout iref
vdd vdd 0 {vdd}
vload iout load 0
xload load load 0 0 sg13_lv_nmos w=2u l=1u ng=1

.control
set num_threads=1
dc vdd 1.08 1.32 0.01
let iout = i(vload)
meas dc iout_min min iout
meas dc iout_max max iout
meas dc iout_nom find iout at=1.2
if iout_nom < 1e-9
  echo "line: no output current at 1.2 V"
  quit 1
end
let change_pct = 100 * (iout_max - iout_min) / iout_nom
echo change_pct = $&change_pct
.endc
.end
