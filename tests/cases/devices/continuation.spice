* ==================================================================================================
* continuation.spice: the model on a continuation line
* ==================================================================================================

.subckt continuation VSS IN OUT
XM1 OUT IN VSS VSS
+ sky130_fd_pr__nfet_01v8_lvt
+ L=0.15 W=1 nf=1 mult=1 m=1
.ends
