* wirecap case: wiring resistance but no capacitor
.subckt none VSS U0
R1 U0 U0__a 10
X1 U0__a VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1.5
.ends
