iref ramp: VDD and EN rise together from 0 V over tramp

* ngspice never steps further than the tran step, so tramp/2000 gives the
* ramp 2000 points at every tramp. The 20 us tail costs 40000 more at 1 us
* and 4000 at 10 us, and fewer than 500 from 100 us up.

* t_start_us runs from the start of the ramp to the first accepted point where
* IOUT reaches 90% of iout_end_ua, and an output that ends under 0.1 uA has
* not started, so t_start_us is then the whole run

xdut vdd 0 vdd iout iref
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vload iout load 0
xload load load 0 0 sg13_lv_nmos w=2u l=1u ng=1

.csparam ramp_end={tramp}
.tran {tramp/2000} {tramp+20u}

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
