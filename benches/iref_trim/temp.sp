iref_trim temp: output current from -40 to 125 C at the code found at 27 C, written by benches/iref_trim/decks.py

xdut vdd 0 en iout trim0 trim1 trim2 trim3 trim4 trim5 iref_trim
vdd vdd 0 {vdd}
ven en vdd 0
vload iout load 0
xload load load 0 0 sg13_lv_nmos w=2u l=1u ng=1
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
.option method=gear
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

* a point on the zero-current state would read as a large tc_ppm
dc temp -40 125 5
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
