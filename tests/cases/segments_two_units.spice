* two units of three segments, the reference, a dummy and a cascode on unit 1, as Magic lists them
.subckt two_units VSS IREF U0 U1
X0 U0__label1xt1 IREF__label2xt1 VSS__label3xt1 VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.75 l=1.5
X1 VSS__label3xt2 IREF__label2xt2 U0__label1xt2 VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.75 l=1.5
X2 U0 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1.5
X3 U1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1.5
X4 U1__label4xt1 IREF
+ VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1.5
X5 VSS IREF U1 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1.5
X6 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1.5
X7 VSS IREF IREF VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1.5
X8 IREF__label2xt9 IREF VSS__label3xt9 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1.5
X9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1.5
X10 OUTP VCAS U1__label4xt2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
C1 U0 VSS 1f
.ends
