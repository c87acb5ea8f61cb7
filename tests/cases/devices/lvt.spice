* ==================================================================================================
* lvt.spice: a low-Vt nfet among plain devices
* ==================================================================================================

.subckt lvt VDD VSS IN OUT
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XM2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 mult=1 m=1
XM3 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
.ends
