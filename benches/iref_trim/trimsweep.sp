iref_trim trimsweep: IOUT at every code, written by benches/iref_trim/decks.py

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
dc vcode 0 63 1
let iout_ua = i(vload) * 1e6
if vecmin(iout_ua) < 0.4
  echo "trimsweep: IOUT falls to $&vecmin(iout_ua) uA, the zero-current state"
  quit 1
end
wrdata trimsweep.txt iout_ua
.endc
.end
