#!/bin/sh
# ngspice stand-in that exits 1 part way through
echo "Circuit: * mismatch sample of nfet_01v8"
echo "fatal: stand-in run stopped"
exit 1
