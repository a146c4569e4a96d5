#!/bin/sh
# stand-in for ngspice that fails on its deck the way a bad model name does
echo "Error: unknown subckt: xm0v0 d g 0 b0 sg13_lv_nmosx w=2u l=0.13u ng=1"
echo "    Simulation interrupted due to error!"
exit 1
