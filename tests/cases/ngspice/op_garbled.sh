#!/bin/sh
# stand-in for ngspice that runs every deck with the real ngspice but prints the spot check's
# operating points with one value garbled
for deck in "$@"; do :; done
if [ -f "$deck" ] && head -n 1 "$deck" | grep -q '^spot check'; then
  "$KZ_REAL_NGSPICE" "$@" | sed '0,/\[gm\] = /s/\[gm\] = .*/[gm] = 1.2.3e-5/'
  exit 0
fi
exec "$KZ_REAL_NGSPICE" "$@"
