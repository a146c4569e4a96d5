iref dc: operating point against the end of an enable transient

* the operating point alone can land on the zero-current solution, so the
* same figures are read again 5 us after EN rises, over twice the wake
* limit, and the run fails when the two differ by more than 2%

xdut vdd 0 en iout iref
vdd vdd 0 {vdd}
ven en 0 dc {vdd} pwl(0 0 1u 0 1.01u {vdd})
vload iout load 0
xload load load 0 0 sg13_lv_nmos w=2u l=1u ng=1
cbias iout 0 1p

.option method=gear
.control
set num_threads=1
op
let iout_op = i(vload) * 1e6
let isupply_op = -i(vdd) * 1e6
set iout_op = $&iout_op
set isupply_op = $&isupply_op

tran 20n 6u
meas tran iout_tran find i(vload) at=6u
meas tran isupply_tran find i(vdd) at=6u
let iout_end = iout_tran * 1e6
let isupply_end = -isupply_tran * 1e6
let iout_gap = abs($iout_op - iout_end) / iout_end
let isupply_gap = abs($isupply_op - isupply_end) / isupply_end
if iout_gap > 0.02 or isupply_gap > 0.02
  echo "dc: operating point and transient disagree, iout $iout_op against $&iout_end uA, isupply $isupply_op against $&isupply_end uA"
  quit 1
end

echo iout_ua = $iout_op
echo isupply_ua = $isupply_op
.endc
.end
