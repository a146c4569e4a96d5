lna sp: two-port S-parameters with 50 Ohm ports behind dc-blocking capacitors

* port 2 is terminated in the use case's 100 fF afterwards by sp_post.py, so
* RFOUT carries no load of its own here

xdut vdd 0 vdd rfin rfout lna
vdd vdd 0 {vdd}
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
cblock1 port1 rfin 1n
cblock2 port2 rfout 1n

* KLU solves the extracted netlist's thousands of wire resistors about 2.5 times faster than the default
.option klu

.control
set num_threads=1
op
let isupply = -i(vdd)
if isupply < 0.1e-3
  echo "sp: the operating point draws $&isupply A, so the reference did not start"
  quit 1
end

* 4 MHz steps, so that 868 MHz is a point
sp lin 151 0.4g 1.0g
let Rbase = 50
wrs2p lna.s2p
.endc
.end
