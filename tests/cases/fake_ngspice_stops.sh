#!/bin/sh
# ngspice stand-in that stops before the done marker and still exits 0
echo "Circuit: * mismatch sample of nfet_01v8"
echo "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
exit 0
