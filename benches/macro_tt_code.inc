* ==================================================================================================
* macro_tt_code.inc: macro at the typical code for plain decks
* ==================================================================================================
* BIAS_EN rises at 100 ns and CM_HOLD falls at 0.8 us, so an operating point sees both awake.

.param c = {mentune_tt_code}
VDD vdd 0 {vdd}
Xdut vdd 0 inp inn outp outn vcm tune0 tune1 tune2 tune3 tune4 bias_en cm_hold mentune
VT0 t0s 0 {vdd*(c - 2*floor(c/2))}
VT1 t1s 0 {vdd*(floor(c/2) - 2*floor(c/4))}
VT2 t2s 0 {vdd*(floor(c/4) - 2*floor(c/8))}
VT3 t3s 0 {vdd*(floor(c/8) - 2*floor(c/16))}
VT4 t4s 0 {vdd*floor(c/16)}
RT0 t0s tune0 1k
RT1 t1s tune1 1k
RT2 t2s tune2 1k
RT3 t3s tune3 1k
RT4 t4s tune4 1k
EVCM vcmb 0 vcm 0 1
CLP outp 0 1p
CLN outn 0 1p
VEN en_s 0 dc {vdd} pwl(0 0 100n 0 100.2n {vdd})
REN en_s bias_en 1k
VCH ch_s 0 dc 0 pwl(0 {vdd} 800n {vdd} 800.2n 0)
RCH ch_s cm_hold 1k
