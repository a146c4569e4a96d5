iref psrr: 1 kHz ripple on VDD against the ripple on the standard load

* the ac analysis would take a zero-current operating point without a word
* and read a large figure, so the run fails when IOUT is under 0.1 uA there

xdut vdd 0 vdd iout iref
vdd vdd 0 dc {vdd} ac 1
vload iout load 0
xload load load 0 0 sg13_lv_nmos w=2u l=1u ng=1
cbias iout 0 {cbias}

.control
set num_threads=1
op
let iout_op = i(vload)
if iout_op < 0.1u
  echo "psrr: the operating point holds $&iout_op A at IOUT, the zero-current state"
  quit 1
end

ac lin 1 1k 1k
let psrr_1k_db = db(v(vdd) / v(iout))
echo psrr_1k_db = $&psrr_1k_db
.endc
.end
