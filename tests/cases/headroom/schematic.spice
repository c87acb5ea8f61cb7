** mirror cell of the headroom cases, as xschem writes it
.subckt mirror VDD VSS IN OUT EN
XMNX X X VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' nrd='0.29 / W' mult=1 m=1
XMNY OUT X VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=32 nf=8 mult=1 m=1
XMPB VBP VBP SPB VDD sky130_fd_pr__pfet_01v8 L=4 W=20 nf=2 mult=1 m=1
XMPPA OUT VBP SPPA VDD sky130_fd_pr__pfet_01v8 L=4 W=40 nf=2 mult=1 m=1
XMPPB OUT VBP SPPB VDD sky130_fd_pr__pfet_01v8 L=4 W=40 nf=2 mult=1 m=1
XMPX X VBP VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=10 nf=1 mult=1 m=1
XMNB VBP IN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=1 m=1
XMCAS C VBP OUT VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 mult=1 m=1
XMPS Y VBP VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 mult=1 m=1
XMSW OUT EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 mult=1 m=1
XRPPA SPPA VDD VSS sky130_fd_pr__res_high_po_5p73 L=20 mult=1 m=1
XRPPB SPPB VDD VSS sky130_fd_pr__res_high_po_5p73 L=20 mult=1 m=1
XRPB SPB VDD VSS sky130_fd_pr__res_high_po_5p73 L=10 mult=1 m=1
.ends
.subckt other A B
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
.ends
