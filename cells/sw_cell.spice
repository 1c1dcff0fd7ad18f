* sw_cell: cascode, switch pair and driver of one unit
.subckt sw_cell UNIT D VCAS OUTP OUTN VDD VSS
* cascode
XMC X VCAS UNIT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
* switch pair, DP high steers the unit to OUTP
XMP OUTP DP X VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XMN OUTN DN X VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
* driver
XN1 DN D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 DN D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN2 DP DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 DP DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
