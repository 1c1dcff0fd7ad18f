* dac6_bias: cascode bias and decoupling of the bias net
.subckt dac6_bias IREF VCAS VDD VSS
* copy of the reference current, three segments as in a unit
XC1 PB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1.5
XC2 PB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1.5
XC3 PB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1.5
* pfet mirror, drawn as one interdigitated pair of four fingers each
XP1 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1
XP2 VCAS PB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1
* cascode bias diode
XD VCAS VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
* decoupling of the bias net, one instance per drawn finger
XCI1 VSS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=14.2 l=4
XCI2 VSS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=14.2 l=4
XCI3 VSS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=14.2 l=4
XCI4 VSS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=14.2 l=4
XCI5 VSS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=14.2 l=4
XCI6 VSS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=14.2 l=4
XCI7 VSS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=14.2 l=4
XCI8 VSS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=14.2 l=4
XCI9 VSS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=14.2 l=4
XCI10 VSS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=14.2 l=4
* decoupling of VCAS, one instance per drawn finger
XCV1 VSS VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=4
XCV2 VSS VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=4
XCV3 VSS VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=4
XCV4 VSS VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=4
XCV5 VSS VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=4
XCV6 VSS VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=4
XCV7 VSS VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=4
XCV8 VSS VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=4
XCV9 VSS VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=4
XCV10 VSS VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=4
XCV11 VSS VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=4
XCV12 VSS VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=4
XCV13 VSS VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=4
.ends
