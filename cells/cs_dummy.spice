* cs_dummy: dummy segment
.subckt cs_dummy VSS
XM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
.ends
