gm_cell operating point and open-loop gain
* ==================================================================================================
* gm_cell_op.sp: bias currents and DC gain of one gm_cell
* ==================================================================================================
* Values below are for tt; ib=6u vt=1.202 at ss_cold and ib=16u vt=1.345 at ff_hot.

.param ib=10u vt=1.288 vcmv=0.95

VDD   vdd   0    {vdd}
VCM   vcm   0    {vcmv}
VT    vtune 0    {vt}
IIB   vdd   ib   {ib}
VEN   en    0    {vdd}
VHD   hold  0    0
VIP   inp   vcm  dc 0 ac 0.5
VIN   inn   vcm  dc 0 ac -0.5
XDUT  vdd 0 inp inn outp outn vtune vcm ib en hold outp outn gm_cell

.control
op
let out_cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let vbp       = v(xdut.vbp)
let vs        = v(xdut.sp)
let idd_ua    = -1e6 * i(VDD)
echo "out_cm_mv = $&out_cm_mv"
echo "vbp = $&vbp"
echo "vs = $&vs"
echo "idd_ua = $&idd_ua"

ac dec 10 10 1g
let gdiff = vdb(outp, outn)
meas ac gain_dc_db find gdiff at=10
.endc
.end
