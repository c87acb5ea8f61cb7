gm_cell offset and transconductance under mismatch
* ==================================================================================================
* gm_cell_mc.sp: offset and g of one gm_cell
* ==================================================================================================

.param ib=10u vt=1.288 vcmv=0.95

VDD   vdd   0    {vdd}
VCM   vcm   0    {vcmv}
VT    vtune 0    {vt}
IIB   vdd   ib   {ib}
VEN   en    0    {vdd}
VHD   hold  0    0
VD    vd    0    0
EIP   inp   vcm  vd 0  0.5
EIN   inn   vcm  vd 0 -0.5
XDUT  vdd 0 inp inn outp outn vtune vcm ib en hold outp outn gm_cell
VOP   outp  vcm  0
VON   outn  vcm  0

.control
op
let i0 = i(VOP) - i(VON)

alter VD dc = 2m
op
let ip = i(VOP) - i(VON)

alter VD dc = -2m
op
let im = i(VOP) - i(VON)

let gm = abs(op2.ip - op3.im) / 4m
let vos = 1000 * op1.i0 / gm
let gmu = 1e6 * gm
echo "vos_mv = $&vos"
echo "gm_us = $&gmu"
.endc
.end
