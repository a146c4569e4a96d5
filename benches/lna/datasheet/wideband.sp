lna stability: two-port S-parameters over a wide band with 50 Ohm ports behind 1 nF

* the sweep's start, stop and points per decade are set by the datasheet script
* in a .control block ahead of this one

xdut vdd 0 vdd rfin rfout lna
vdd vdd 0 {vdd}
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
cblock1 port1 rfin 1n
cblock2 port2 rfout 1n

.option klu

.control
set num_threads=1
op
let isupply = -i(vdd)
if isupply < 0.1e-3
  echo "stability: the operating point draws $&isupply A, so the reference did not start"
  quit 1
end
let isupply_ma = isupply * 1e3
let rfout_dc_v = v(rfout)
echo isupply_ma = $&isupply_ma
echo rfout_dc_v = $&rfout_dc_v

sp dec $sp_per_decade $sp_start $sp_stop
let Rbase = 50
wrs2p wideband.s2p
.endc
.end
