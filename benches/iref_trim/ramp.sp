iref_trim ramp: VDD and EN rise together from 0 V over tramp, at the trimmed code, written by benches/iref_trim/decks.py

xdut vdd 0 en iout trim0 trim1 trim2 trim3 trim4 trim5 iref_trim
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ven en 0 pwl(0 0 {tramp} {vdd})
vload iout load 0
xload load load 0 0 sg13_lv_nmos w=2u l=1u ng=1

.csparam ramp_end={tramp}
.tran {max(tramp,20u)/250} {tramp+20u}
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

* t_start_us runs to the first point where IOUT reaches 90% of iout_end_ua,
* and an output that ends under 0.1 uA has not started, so t_start_us is
* then the whole run
run
let iout = i(vload)
let last = length(time) - 1
let run_end = time[last]
let iout_end = iout[last]
let t_start = run_end
if iout_end ge 0.1u
  let late = time + run_end * (iout lt 0.9 * iout_end)
  let t_start = vecmin(late)
end

let iout_end_ua = iout_end * 1e6
let t_start_us = t_start * 1e6
echo iout_end_ua = $&iout_end_ua
echo t_start_us = $&t_start_us
.endc
.end
