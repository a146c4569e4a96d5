#!/bin/sh
# stand-in for ngspice that exits cleanly but writes a garbled sweep file for every wrdata line
if [ "$1" = "-v" ]; then echo "** ngspice-45 : Circuit level simulation program"; exit 0; fi
for deck in "$@"; do :; done
sed -n 's/^wrdata \([^ ]*\) .*/\1/p' "$deck" | while read -r file; do
  printf ' v-sweep x\n 0.0 1.0e-9\n 0.01 1.2.3\n' > "$file"
done
exit 0
