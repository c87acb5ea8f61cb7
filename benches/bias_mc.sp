bias chain under mismatch
* ==================================================================================================
* bias_mc.sp: bias chain currents under mismatch
* ==================================================================================================

.option method=gear
VDD vdd 0 {vdd}
VEN en 0 pwl(0 0 0.2u 0 0.2002u {vdd})
Xref vdd 0 en iref_r bias_ref
VAM iref_r iref_d 0
Xdist vdd 0 en iref_d ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 itune vcm bias_dist
VTU itune 0 1.1
VI1 ib1 d1 0
VI2 ib2 d2 0
VI3 ib3 d3 0
VI4 ib4 d4 0
VI5 ib5 d5 0
VI6 ib6 d6 0
VI7 ib7 d7 0
VI8 ib8 d8 0
XL1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XL2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XL3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XL4 d4 d4 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XL5 d5 d5 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XL6 d6 d6 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XL7 d7 d7 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XL8 d8 d8 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
.save i(VAM) i(VTU) i(VI1) i(VI2) i(VI3) i(VI4) i(VI5) i(VI6) i(VI7) i(VI8)
.tran 2n 3u 0 5n uic
.meas tran iref_ua find par('i(VAM)*1e6') at=3u
.meas tran itune_ua find par('i(VTU)*1e6') at=3u
.meas tran ib1_ua find par('i(VI1)*1e6') at=3u
.meas tran ib2_ua find par('i(VI2)*1e6') at=3u
.meas tran ib5_ua find par('i(VI5)*1e6') at=3u
.meas tran ib8_ua find par('i(VI8)*1e6') at=3u
.end
