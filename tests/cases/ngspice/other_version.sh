#!/bin/sh
# stand-in for ngspice that reports version 99 and runs every deck with the real ngspice
if [ "$1" = "-v" ]; then
  "$KZ_REAL_NGSPICE" -v | sed 's/ngspice-[0-9][0-9]*/ngspice-99/'
  exit 0
fi
exec "$KZ_REAL_NGSPICE" "$@"
