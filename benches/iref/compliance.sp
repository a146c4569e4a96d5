iref compliance: IOUT against a voltage forced on it, EN at VDD

* the figures are the forced voltages where IOUT, going up from 0.5 V, has
* moved by 2% and by 5% from its value at 0.5 V, interpolated between sweep
* points; a band that holds to the end of the sweep reads as VDD

xdut vdd 0 en iout iref
vdd vdd 0 {vdd}
ven en 0 {vdd}
vforce iout 0 0.5

.dc vforce 0.2 {vdd} 0.01

.control
set num_threads=1
run
let vout = v(iout)
let iout = i(vforce)
let index = vector(length(vout))
let top = length(vout) - 1

* the dc sweep starts from an operating point that can land on the
* zero-current state, so an IOUT under 0.1 uA at 0.5 V fails the run
meas dc iout_ref find iout at=0.5
if iout_ref < 0.1u
  echo "compliance: IOUT is $&iout_ref A at 0.5 V, the zero-current state"
  quit 1
end
let deviation = abs(iout - iout_ref) / iout_ref
let past_ref = vout gt 0.5

* 2% band
let outside = (deviation gt 0.02) * past_ref
let first = vecmin(index + length(vout) * (1 - outside))
let v2 = vout[top]
if first le top
  let inside = first - 1
  let v2 = vout[inside] + (vout[first] - vout[inside]) * (0.02 - deviation[inside]) / (deviation[first] - deviation[inside])
end

* 5% band
let outside = (deviation gt 0.05) * past_ref
let first = vecmin(index + length(vout) * (1 - outside))
let v5 = vout[top]
if first le top
  let inside = first - 1
  let v5 = vout[inside] + (vout[first] - vout[inside]) * (0.05 - deviation[inside]) / (deviation[first] - deviation[inside])
end

let iout_ua = iout * 1e6
set wr_singlescale
set wr_vecnames
wrdata compliance.dat iout_ua

let iout_ref_ua = iout_ref * 1e6
echo iout_ref_ua = $&iout_ref_ua
echo v2_pct = $&v2
echo v5_pct = $&v5
.endc
.end
