#!/bin/sh
# stand-in for ngspice that exits cleanly and prints nothing
exit 0
