#!/bin/sh
# stand-in for ngspice that fails on its deck the way a missing model does
echo "Error: unknown subckt: xdut vdd 0 vdd rfin rfout lna"
exit 1
