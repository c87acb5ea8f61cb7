** tail mirror whose reference sits under a replica of the pair, as xschem writes it
.subckt tails VDD VSS VCM VBP SENP SENN D
XMPT T VBP SPT VDD sky130_fd_pr__pfet_01v8 L=4 W=40 nf=2 mult=1 m=1
XMPB VBP VBP SPB VDD sky130_fd_pr__pfet_01v8 L=4 W=96 nf=6 mult=1 m=1
XMNT TR T VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=80 nf=4 mult=1 m=1
XMXT T VCM TR VSS sky130_fd_pr__nfet_01v8 L=2 W=32 nf=4 mult=1 m=1
XMA1 VDD SENP TA VSS sky130_fd_pr__nfet_01v8 L=2 W=16 nf=2 mult=1 m=1
XMA2 D VCM TA VSS sky130_fd_pr__nfet_01v8 L=2 W=16 nf=2 mult=1 m=1
XMTA TA T VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=80 nf=4 mult=1 m=1
XMTB TB T VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=80 nf=4 mult=1 m=1
.ends
