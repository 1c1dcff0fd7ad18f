* two units of three segments and the reference, in the form Magic writes the core: unit nets in lower case,
* source and drain of X1 and X4 exchanged, a dummy, a decoupling device and a copy segment on the bias net,
* and the cascode of unit 1 on its unit net
.subckt two_units VSS IREF U0 U1 VCAS OUT
X0 u0 IREF VSS VSS sky130_fd_pr__nfet_01v8 ad=0.21375 pd=2.07 as=0.21375 ps=2.07 w=0.75 l=1.5
X1 VSS IREF u0 VSS sky130_fd_pr__nfet_01v8 ad=0.21375 pd=2.07 as=0.21375 ps=2.07 w=0.75 l=1.5
X2 u0 IREF VSS VSS sky130_fd_pr__nfet_01v8 ad=0.21375 pd=2.07 as=0.21375 ps=2.07 w=0.75 l=1.5
X3 u1 IREF VSS VSS sky130_fd_pr__nfet_01v8 ad=0.21375 pd=2.07 as=0.21375 ps=2.07 w=0.75 l=1.5
X4 VSS IREF u1 VSS sky130_fd_pr__nfet_01v8 ad=0.21375 pd=2.07 as=0.21375 ps=2.07 w=0.75 l=1.5
X5 u1 IREF VSS VSS sky130_fd_pr__nfet_01v8 ad=0.21375 pd=2.07 as=0.21375 ps=2.07 w=0.75 l=1.5
X6 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 ad=0.21375 pd=2.07 as=0.21375 ps=2.07 w=0.75 l=1.5
X7 VSS IREF IREF VSS sky130_fd_pr__nfet_01v8 ad=0.21375 pd=2.07 as=0.21375 ps=2.07 w=0.75 l=1.5
X8 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 ad=0.21375 pd=2.07 as=0.21375 ps=2.07 w=0.75 l=1.5
X9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.21375 pd=2.07 as=0.21375 ps=2.07 w=0.75 l=1.5
X10 VSS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
X11 xbias_pb IREF VSS VSS sky130_fd_pr__nfet_01v8 ad=0.21375 pd=2.07 as=0.21375 ps=2.07 w=0.75 l=1.5
X12 OUT VCAS u1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
C0 u0 VSS 1.2f
C1 IREF u1 0.3f
.ends
