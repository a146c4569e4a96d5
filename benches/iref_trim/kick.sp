iref_trim kick: 200 ns hold of the loop in its zero-current state, then release, at the trimmed code, written by benches/iref_trim/decks.py

xdut vdd 0 en pin trim0 trim1 trim2 trim3 trim4 trim5 iref_trim
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.01u {vdd})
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
vcode code 0 0
btrim0 trim0 0 v = v(vdd) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
btrim1 trim1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
btrim2 trim2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
btrim3 trim3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
btrim4 trim4 0 v = v(vdd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
btrim5 trim5 0 v = v(vdd) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))

* each operating point of the search started from nothing and went through
* gmin stepping; a start near the running state cuts an op to a third
.nodeset v(xdut.pg)={vdd-0.35} v(xdut.nd)=0.8 v(xdut.nx)=0.45
.option method=gear abstol=1e-11
.control
set num_threads=1
* trim search at 27 C and 1.2 V; the bits fall from the most significant,
* which leaves the greatest code at or below the target, so the code above
* it is tried too and the nearer of the two is kept
* a source with a dc value starts a transient from that value, so the
* sources keep none of their own and get one for the search alone
let vdd_dc = @vdd[dc]
set vdd_dc = "$&vdd_dc"
set temp_corner = "$temp"
option temp=27
alter vdd dc=1.2
let en_dc = @ven[dc]
set en_dc = "$&en_dc"
alter ven dc=1.2
set code = 0
foreach weight 32 16 8 4 2 1
  let trial = $code + $weight
  set code = "$&trial"
  alter vcode dc=$code
  op
  if i(vload) < 0.4e-6
    echo "trim: IOUT is $&i(vload) A at code $code, the zero-current state"
    quit 1
  end
  if i(vload) > 1.95e-6
    let trial = $code - $weight
    set code = "$&trial"
  else
    let kept = i(vload)
    set below = "$&kept"
  end
end
if $code = 0
  alter vcode dc=$code
  op
  if i(vload) < 0.4e-6
    echo "trim: IOUT is $&i(vload) A at code $code, the zero-current state"
    quit 1
  end
  let kept = i(vload)
  set below = "$&kept"
end
if $code < 63
  let trial = $code + 1
  set code = "$&trial"
  alter vcode dc=$code
  op
  if i(vload) < 0.4e-6
    echo "trim: IOUT is $&i(vload) A at code $code, the zero-current state"
    quit 1
  end
  if abs(i(vload) - 1.95e-6) >= abs(1.95e-6 - $below)
    let trial = $code - 1
    set code = "$&trial"
  end
end
alter vcode dc=$code
echo code = $code
echo $code > code.txt

* the corner's own temperature and supply
option temp=$temp_corner
alter vdd dc=$vdd_dc
alter ven dc=$en_dc

tran 50n 40.2u
meas tran iout_before find i(vsense) at=20u
meas tran iout_pulse find i(vsense) at=20.2u
meas tran iout_after find i(vsense) at=40.2u

* a net that the cell lacks becomes a bare top-level node, which rests at
* the level of its switch, so the hold would reach nothing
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
let iout_after_ua = iout_after * 1e6
echo iout_before_ua = $&iout_before_ua
echo iout_end_of_pulse_ua = $&iout_end_of_pulse_ua
echo iout_after_ua = $&iout_after_ua
.endc
.end
