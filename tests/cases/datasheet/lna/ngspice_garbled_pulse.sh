#!/bin/sh
# stand-in for ngspice that runs the real one and then garbles the third line of the pulse waveform
"$KZ_REAL_NGSPICE" "$@" || exit $?
if [ -f pulse.dat ]; then
  sed -i '3c\ 1.2.3e-12  0.0  0.0' pulse.dat
fi
exit 0
