* one unit of dac6 steered to its 63 kOhm load: three segments, the cascode and the switch, with the
* bias voltages of the core at tt. Direct Newton iteration from ngspice's starting guess fails on it
* (ngspice 45, the kit's tt models), so an operating point needs gmin stepping.
VDD VDD 0 1.8
VBIAS BIAS 0 0.8123
VCAS VCAS 0 1.17
VDP DP 0 1.8
RLOAD VDD OUT 63k
XS1 U BIAS 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=1.5
XS2 U BIAS 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=1.5
XS3 U BIAS 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=1.5
XC X VCAS U 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
XP OUT DP X 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
* a source that touches nothing else, swept so that every point has the same solution
VSWEEP SWEEP 0 0
RSWEEP SWEEP 0 1k
