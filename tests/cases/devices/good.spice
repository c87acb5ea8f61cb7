* ==================================================================================================
* good.spice: every listed device, a cell call and wire loads
* ==================================================================================================

.subckt unit A B VSS
XR1 A B VSS sky130_fd_pr__res_high_po_5p73 L=17.11 mult=1 m=1
XR2 A B VSS sky130_fd_pr__res_high_po_0p35 L=45 mult=1 m=1
.ends
.subckt good VDD VSS IN OUT
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W={wa} L={wa} MF=1
Xu OUT VDD VSS unit
CwOUT OUT VSS 35f
CwIN IN VSS {cw}
.ends good
