* mirror, extracted: one instance a finger, channel ends in either order, internal nets in lower
* case, the resistor-side source nets renamed, and a dummy
.subckt mirror VDD VSS IN OUT EN
X0 VSS x x VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=4
X1 x x VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=4
X2 OUT x VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
X3 VSS x OUT VSS sky130_fd_pr__nfet_01v8 w=4 l=4
X4 OUT x VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
X5 VSS x OUT VSS sky130_fd_pr__nfet_01v8 w=4 l=4
X6 OUT x VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
X7 OUT x VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
X8 OUT x VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
X9 VSS x OUT VSS sky130_fd_pr__nfet_01v8 w=4 l=4
X10 spb vbp vbp VDD sky130_fd_pr__pfet_01v8 w=10 l=4
X11 vbp vbp spb VDD sky130_fd_pr__pfet_01v8 w=10 l=4
X12 net_3_7 vbp OUT VDD sky130_fd_pr__pfet_01v8 w=20 l=4
X13 OUT vbp net_9_1 VDD sky130_fd_pr__pfet_01v8 w=20 l=4
X14 OUT vbp net_3_7 VDD sky130_fd_pr__pfet_01v8 w=20 l=4
X15 net_9_1 vbp OUT VDD sky130_fd_pr__pfet_01v8 w=20 l=4
X16 x vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4
X17 vbp IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
X18 OUT vbp c VDD sky130_fd_pr__pfet_01v8 w=2 l=1
X19 y vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4
X20 OUT EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X21 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
X22 net_3_7 VDD VSS sky130_fd_pr__res_high_po_5p73 l=20
X23 net_9_1 VDD VSS sky130_fd_pr__res_high_po_5p73 l=20
X24 spb VDD VSS sky130_fd_pr__res_high_po_5p73 l=10
.ends mirror
