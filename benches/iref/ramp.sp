iref ramp: VDD and EN rise together from 0 V over tramp

* ngspice never steps further than the tran step, which is max(tramp, 20 us)/2000:
* the ramp gets 2000 points from 20 us up, and 100 at 1 us and 1000 at 10 us,
* and the 20 us tail 2000 points at 1 and 10 us and fewer from 100 us up. The
* step was tramp/2000 until the sign-off of the rc-extracted cell passed 20
* minutes on 2 cores, when the 20 us tail of the 1 us ramp took 40000 points.

* t_start_us runs from the start of the ramp to the first accepted point where
* IOUT reaches 90% of iout_end_ua, and an output that ends under 0.1 uA has
* not started, so t_start_us is then the whole run

xdut vdd 0 vdd iout iref
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vload iout load 0
xload load load 0 0 sg13_lv_nmos w=2u l=1u ng=1

.csparam ramp_end={tramp}
.tran {max(tramp,20u)/2000} {tramp+20u}

.control
set num_threads=1
run
let iout = i(vload)
let last = length(time) - 1
let run_end = time[last]
let iout_end = iout[last]

let ramp_points = length(time) * mean(time le ramp_end * 1.000001)
let tail_points = length(time) - ramp_points
echo ramp_points = $&ramp_points
echo tail_points = $&tail_points

* first point at 90%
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
