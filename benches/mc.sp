mentune mismatch sample at the typical code
* ==================================================================================================
* mc.sp: one mismatch sample of the whole macro
* ==================================================================================================

.include $ROOT/netlist/biquad.spice
.include $ROOT/netlist/mentune.spice
.include $ROOT/benches/macro_tt_code.inc
VIP inp_s vcmb dc 0 ac 0.5
VIN inn_s vcmb dc 0 ac -0.5
RIP inp_s inp 50
RIN inn_s inn 50
.save v(outp) v(outn) v(xdut.b1p) v(xdut.b1n) v(xdut.vtune) v(vcm)
.save v(xdut.xbq1.ap) v(xdut.xbq1.an) v(xdut.xbq2.ap) v(xdut.xbq2.an)
.save @m.xdut.xref.xmp3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdist.xmtu.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xdist.xmb1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdist.xmb2.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xdist.xmb3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdist.xmb4.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xdist.xmb5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdist.xmb6.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xdist.xmb7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdist.xmb8.msky130_fd_pr__pfet_01v8[id]
.csparam vdd_c = {vdd}
.control
* offset from a transient: a failed operating point would become one anyway
tran 2n 2.5u 0 2n uic
let vd = v(outp)-v(outn)
meas tran vos avg vd from=2.0u to=2.5u
let vos_mv = vos*1000
print vos_mv

* bias chain of this sample, for the per-block split (benches/mc_post.tcl prints them as notes)
let vd1 = v(xdut.b1p)-v(xdut.b1n)
let iref = abs(@m.xdut.xref.xmp3.msky130_fd_pr__pfet_01v8[id])
let itune = abs(@m.xdut.xdist.xmtu.msky130_fd_pr__pfet_01v8[id])
let ib1 = abs(@m.xdut.xdist.xmb1.msky130_fd_pr__pfet_01v8[id])
let ib2 = abs(@m.xdut.xdist.xmb2.msky130_fd_pr__pfet_01v8[id])
let ib3 = abs(@m.xdut.xdist.xmb3.msky130_fd_pr__pfet_01v8[id])
let ib4 = abs(@m.xdut.xdist.xmb4.msky130_fd_pr__pfet_01v8[id])
let ib5 = abs(@m.xdut.xdist.xmb5.msky130_fd_pr__pfet_01v8[id])
let ib6 = abs(@m.xdut.xdist.xmb6.msky130_fd_pr__pfet_01v8[id])
let ib7 = abs(@m.xdut.xdist.xmb7.msky130_fd_pr__pfet_01v8[id])
let ib8 = abs(@m.xdut.xdist.xmb8.msky130_fd_pr__pfet_01v8[id])
set wr_singlescale
set wr_vecnames
wrdata mc.bias vd1 iref itune v(xdut.vtune) v(vcm) ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8

* common mode of each node pair against VCM, the output pair last
let cm_a1 = (v(xdut.xbq1.ap)+v(xdut.xbq1.an))/2 - v(vcm)
let cm_b1 = (v(xdut.b1p)+v(xdut.b1n))/2 - v(vcm)
let cm_a2 = (v(xdut.xbq2.ap)+v(xdut.xbq2.an))/2 - v(vcm)
let cm_out = (v(outp)+v(outn))/2 - v(vcm)
wrdata mc.cm cm_a1 cm_b1 cm_a2 cm_out

* the AC's operating point falls back on a transient operating point when Newton fails, which
* takes the PWL wake-up at time 0 (power-down): hold BIAS_EN high and CM_HOLD low from t = 0
alter @ven[pwl] = [ 0 $&vdd_c 1e-6 $&vdd_c ]
alter @vch[pwl] = [ 0 0 1e-6 0 ]
* the AC on KLU, whose operating point takes half of Sparse's time; the transient above stays on
* Sparse, where it is faster
option klu
ac dec 40 1k 100meg
let h = db(v(outp)-v(outn))
wrdata mc.ac h
.endc
.end
