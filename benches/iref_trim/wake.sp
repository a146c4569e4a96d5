iref_trim wake: power-up with EN low, enable, disable, enable again, at the trimmed code, written by benches/iref_trim/decks.py

xdut vdd 0 en iout trim0 trim1 trim2 trim3 trim4 trim5 iref_trim
vdd vdd 0 pwl(0 0 10u {vdd})
* EN crosses half of VDD at 31, 46 and 67 us
ven en 0 pwl(0 0 30.995u 0 31.005u {vdd} 45.995u {vdd} 46.005u 0 66.995u 0 67.005u {vdd})
vload iout load 0
xload load load 0 0 sg13_lv_nmos w=2u l=1u ng=1
cbias iout 0 {cbias}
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

* the final value is the mean IOUT over the last 2 us of the 20 us window, and
* IOUT must stay within 2% of it over that stretch to count as settled; a
* final value under 0.5 uA is a loop held at zero, and either case prints
* the window length
tran 50n 87u

* off currents
meas tran isupply_powerup find i(vdd) at=30u
meas tran isupply_disabled find i(vdd) at=66u
let off_powerup = -isupply_powerup * 1e6
let off_disabled = -isupply_disabled * 1e6
let off_worst = off_powerup
if off_disabled > off_powerup
  let off_worst = off_disabled
end

* settling after the last edge
meas tran vdd_end find v(vdd) at=87u
let en_half = v(en) - vdd_end / 2
meas tran t_edge when en_half=0 rise=last
meas tran iout_final avg i(vload) from=85u to=87u
let window = 87e-6 - t_edge
let t_settle = window
if iout_final > 0.5e-6
  let deviation = abs(i(vload) - iout_final) / iout_final
  let outside = (deviation gt 0.02) * (time ge t_edge)
  let last = vecmax(outside * vector(length(time)))
  if outside[last] = 0
    let t_settle = 0
  else
    let t_out = time[last]
    if t_out < 85e-6
      let t_in = time[last + 1]
      let crossing = t_out + (t_in - t_out) * (deviation[last] - 0.02) / (deviation[last] - deviation[last + 1])
      let t_settle = crossing - t_edge
    end
  end
end

let iout_final_ua = iout_final * 1e6
let t_settle_us = t_settle * 1e6
echo isupply_powerup_ua = $&off_powerup
echo isupply_disabled_ua = $&off_disabled
echo isupply_off_ua = $&off_worst
echo iout_final_ua = $&iout_final_ua
echo t_settle_us = $&t_settle_us
.endc
.end
