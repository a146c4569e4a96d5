lna noise: noise figure at 868 MHz from a 50 Ohm source taken at 290 K

* ngspice counts the source resistor's noise at the corner's temperature, so
* its 4kTRs is taken out of the input noise and the figure is referred to the
* standard 290 K: NF = 10 log10(1 + (inoise^2 - 4kT Rs) / (4k 290 Rs))

xdut vdd 0 vdd rfin rfout lna
vdd vdd 0 {vdd}
vsource source 0 dc 0 ac 1
rsource source feed 50
cblock feed rfin 1n
cload rfout 0 100f
btemp celsius 0 v=temper

* KLU solves the extracted netlist's thousands of wire resistors about 2.5 times faster than the default
.option klu

.control
set num_threads=1
op
let isupply = -i(vdd)
if isupply < 0.1e-3
  echo "noise: the operating point draws $&isupply A, so the reference did not start"
  quit 1
end
let kelvin = v(celsius) + 273.15
set kelvin = $&kelvin

* ngspice has no noise analysis with KLU, so the noise runs on the default solver
option sparse
noise v(rfout) vsource lin 1 868meg 868meg
setplot noise1
let boltzmann = 1.380649e-23
let source_ohm = 50
let own = 4 * boltzmann * $kelvin * source_ohm
let standard = 4 * boltzmann * 290 * source_ohm
let factor = 1 + (inoise_spectrum ^ 2 - own) / standard
let nf_db = 10 * log10(factor)
let inoise_nv = inoise_spectrum * 1e9
echo nf_db = $&nf_db
echo inoise_nv = $&inoise_nv
.endc
.end
