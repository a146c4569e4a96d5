#!/bin/sh
# stand-in for ngspice that prints the saved output named after the folder it runs in, and
# leaves the saved lna.s2p behind in the sp folder
folder=$(basename "$PWD")
if [ ! -f "$KZ_CANNED/$folder.txt" ]; then
  echo "Error: no saved output for $folder"
  exit 1
fi
cat "$KZ_CANNED/$folder.txt"
if [ "$folder" = sp ] && [ -f "$KZ_CANNED/lna.s2p" ]; then
  cp "$KZ_CANNED/lna.s2p" lna.s2p
fi
exit 0
