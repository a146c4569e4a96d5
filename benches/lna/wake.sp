lna wake: power-up with EN low, then EN rises

* the final values are the means over the last 2 us of the 10 us after EN
* rises, and the supply current and RFOUT's dc level must each stay within
* 2% of theirs to count as settled. A final supply under 0.1 mA is a
* reference held at zero, which would otherwise settle at once.

xdut vdd 0 en rfin rfout lna
vdd vdd 0 pwl(0 0 5u {vdd})
* EN crosses half of VDD at 10 us
ven en 0 pwl(0 0 9.995u 0 10.005u {vdd})
rsource feed 0 50
cblock feed rfin 1n
cload rfout 0 100f

.option method=gear
* KLU solves the extracted netlist's thousands of wire resistors about 2.5 times faster than the default
.option klu
.control
set num_threads=1
tran 25n 20u

meas tran supply_off find i(vdd) at=9.5u
let isupply_off_ua = -supply_off * 1e6
meas tran vdd_end find v(vdd) at=20u
let en_half = v(en) - vdd_end / 2
meas tran t_edge when en_half=0 rise=last
meas tran supply_final avg i(vdd) from=18u to=20u
meas tran rfout_final avg v(rfout) from=18u to=20u
let supply_final = -supply_final
let window = 20e-6 - t_edge
let t_settle = window

* the last time after the edge that either figure is outside its band
if supply_final > 0.1e-3
  let off_supply = abs(-i(vdd) - supply_final) / supply_final
  let off_rfout = abs(v(rfout) - rfout_final) / rfout_final
  let outside = ((off_supply gt 0.02) + (off_rfout gt 0.02) gt 0) * (time ge t_edge)
  let last = vecmax(outside * vector(length(time)))
  if outside[last] = 0
    let t_settle = 0
  else
    let t_out = time[last]
    if t_out < 18e-6
      let t_settle = time[last + 1] - t_edge
    end
  end
end

let t_settle_us = t_settle * 1e6
let supply_final_ma = supply_final * 1e3
echo isupply_off_ua = $&isupply_off_ua
echo supply_final_ma = $&supply_final_ma
echo rfout_final_v = $&rfout_final
echo t_settle_us = $&t_settle_us
.endc
.end
