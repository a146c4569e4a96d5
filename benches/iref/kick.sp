iref kick: 200 ns hold of the loop in its zero-current state, then release

xdut vdd 0 en pin iref
vdd vdd 0 {vdd}
ven en 0 dc {vdd} pwl(0 0 1u 0 1.01u {vdd})
* the load current lags the pin by the discharge of cbias, so the figures
* are read at the pin through vsense
vsense pin iout 0
vload iout load 0
xload load load 0 0 sg13_lv_nmos w=2u l=1u ng=1
cbias iout 0 {cbias}

* hold switches on the inner nets
vkick kick 0 pwl(0 0 20u 0 20.001u 1 20.2u 1 20.201u 0)
spg xdut.pg vdd kick 0 swkick
snd xdut.nd 0 kick 0 swkick
snx xdut.nx 0 kick 0 swkick
.model swkick sw vt=0.5 vh=0 ron=10 roff=1e12

.option method=gear
.control
set num_threads=1
tran 20n 40.2u
meas tran iout_before find i(vsense) at=20u
meas tran iout_pulse find i(vsense) at=20.2u
meas tran iload_pulse find i(vload) at=20.2u
meas tran iout_after find i(vsense) at=40.2u
meas tran pg_pulse find v(xdut.pg) at=20.2u
meas tran nd_pulse find v(xdut.nd) at=20.2u
meas tran nx_pulse find v(xdut.nx) at=20.2u

* a net that the cell lacks becomes a bare top-level node, which rests at
* the level of its switch, so the hold would reach nothing and the row
* would pass untouched
meas tran vdd_before find v(vdd) at=20u
meas tran pg_before find v(xdut.pg) at=20u
meas tran nd_before find v(xdut.nd) at=20u
meas tran nx_before find v(xdut.nx) at=20u
let pg_rest = vdd_before - pg_before
if iout_before > 0.5e-6
  if pg_rest < 0.01 or nd_before < 0.01 or nx_before < 0.01
    echo "kick: xdut.pg, xdut.nd or xdut.nx rests at its hold level in a running cell, so it is not a net of the cell"
    quit 1
  end
end

let iout_before_ua = iout_before * 1e6
let iout_end_of_pulse_ua = iout_pulse * 1e6
let iload_end_of_pulse_ua = iload_pulse * 1e6
let iout_after_ua = iout_after * 1e6
echo iout_before_ua = $&iout_before_ua
echo iout_end_of_pulse_ua = $&iout_end_of_pulse_ua
echo iload_end_of_pulse_ua = $&iload_end_of_pulse_ua
echo iout_after_ua = $&iout_after_ua
.endc
.end
