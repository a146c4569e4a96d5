#!/bin/sh
# stand-in for ngspice that runs every deck with the real ngspice but fails the spot check's
# operating points the way a point that does not converge does
for deck in "$@"; do :; done
if [ -f "$deck" ] && head -n 1 "$deck" | grep -q '^spot check'; then
  echo "Error: no convergence in the operating point"
  exit 1
fi
exec "$KZ_REAL_NGSPICE" "$@"
