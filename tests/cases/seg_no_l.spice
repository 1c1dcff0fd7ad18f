* cs_seg with no length
.subckt cs_seg DRAIN BIAS VSS
XM1 DRAIN BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2
.ends
