* ==================================================================================================
* hvt.spice: a high-Vt pfet
* ==================================================================================================

.subckt hvt VDD IN OUT
XM1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 nf=1 mult=1 m=1
.ends
