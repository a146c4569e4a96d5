#!/bin/sh
# stand-in for ngspice that fails on its deck the way a bad model name does
if [ "$1" = "-v" ]; then echo "** ngspice-45 : Circuit level simulation program"; exit 0; fi
echo "Error: unknown subckt: xm0v0 d g 0 b0 sg13_lv_nmosx w=2u l=0.13u ng=1"
echo "    Simulation interrupted due to error!"
exit 1
