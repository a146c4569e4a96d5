iref wake: power-up with EN low, enable, disable, enable again

xdut vdd 0 en iout iref
vdd vdd 0 pwl(0 0 10u {vdd})
* EN crosses half of VDD at 31, 46 and 67 us
ven en 0 pwl(0 0 30.995u 0 31.005u {vdd} 45.995u {vdd} 46.005u 0 66.995u 0 67.005u {vdd})
vload iout load 0
xload load load 0 0 sg13_lv_nmos w=2u l=1u ng=1
cbias iout 0 {cbias}

* the final value is the mean IOUT over the last 2 us of the 20 us window, and
* IOUT must stay within 2% of it over that stretch to count as settled. A final
* value under 0.5 uA is a loop held at zero, which would otherwise sit inside
* its own 2% band at once. Either case prints the window length.

.option method=gear
.control
set num_threads=1
tran 10n 87u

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
