gm_cell DC gain at the trimmed VTUNE
* ==================================================================================================
* gm_cell_gain.sp: DC gain of one cell at the trimmed VTUNE
* ==================================================================================================

VDD vdd 0 {vdd}
VCM vcm 0 0.95
VTU vtune 0 {vtune}
IB vdd ib {ib}
VEN en 0 {vdd}
VCH cm_hold 0 0

* gain: inputs at VCM with a differential AC signal, outputs open but for 1 pF a side
VIP inp vcm dc 0 ac 0.5
VIN inn vcm dc 0 ac -0.5
Xg vdd 0 inp inn outp outn vtune vcm ib en cm_hold outp outn gm_cell
CLP outp 0 1p
CLN outn 0 1p

* transconductance: a second cell with its outputs held at VCM through ammeters
Xs vdd 0 inp inn sp sn vtune vcm ib en cm_hold sp sn gm_cell
VSP sp vcm 0
VSN sn vcm 0

.control
op
ac lin 1 1k 1k
let gain_db = db(v(outp)-v(outn))
let gm_us = real(i(vsp)-i(vsn))*1e6
print gain_db gm_us
.endc
.end
