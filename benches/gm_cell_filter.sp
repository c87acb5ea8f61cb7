two biquads of gm_cell with ideal bias, trimmed to 10 MHz
* ==================================================================================================
* gm_cell_filter.sp: two biquads of gm_cell with ideal bias
* ==================================================================================================

.param ib=10u vcmv=0.95
.param wa1=14.18 wb1=32.66 wa2=26.95 wb2=17.01
.include $ROOT/netlist/biquad.spice

VDD   vdd   0    {vdd}
VCM   vcm   0    {vcmv}
VT    vtune 0    1.288
VEN   en    0    {vdd}
VHD   hold  0    0
I1    vdd   ib1  {ib}
I2    vdd   ib2  {ib}
I3    vdd   ib3  {ib}
I4    vdd   ib4  {ib}
I5    vdd   ib5  {ib}
I6    vdd   ib6  {ib}
I7    vdd   ib7  {ib}
I8    vdd   ib8  {ib}

* source, 50 ohm per side
VSP   sp    vcm  dc 0 ac 0.5
VSN   sn    vcm  dc 0 ac -0.5
RIP   sp    inp  50
RIN   sn    inn  50

Xbq1  vdd 0 inp inn b1p b1n vtune vcm ib1 ib2 ib3 ib4 en hold biquad wa={wa1} wb={wb1} cwa=35f cwb=50f
Xbq2  vdd 0 b1p b1n outp outn vtune vcm ib5 ib6 ib7 ib8 en hold biquad wa={wa2} wb={wb2} cwa=35f cwb=50f
CLP   outp  0    1p
CLN   outn  0    1p

.control
* trim: secant search on VTUNE for fc = 10 MHz, eight steps
let vlo = 1.15
let vhi = 1.40
let vts = vector(8)
let fcs = vector(8)
let k = 0
while k < 8
  if k = 0
    let vn = vlo
  end
  if k = 1
    let vn = vhi
  end
  if k > 1
    let a = k - 2
    let b = k - 1
    let vn = vts[b]
    if abs(fcs[b] - fcs[a]) > 1000
      let vn = vts[b] + (1e7 - fcs[b]) * (vts[b] - vts[a]) / (fcs[b] - fcs[a])
    end
  end
  alter VT dc = vn
  ac dec 40 1k 100meg
  let hn = db(v(outp,outn)) - db(v(outp,outn))[0]
  meas ac fcx when hn=-3.0103
  let vts[k] = vn
  let fcs[k] = fcx
  echo "trim step $&k vtune=$&vn fc=$&fcx"
  let k = k + 1
end

* Q and w0 of each biquad from its -90 degree point
let vtrim = vn
let g0 = db(v(outp,outn))[0]
let ph1 = cph(v(b1p,b1n))
let ph2 = cph(v(outp,outn)/v(b1p,b1n))
let m1 = mag(v(b1p,b1n))
let m2 = mag(v(outp,outn)/v(b1p,b1n))
meas ac f01 when ph1=-1.5707963
meas ac f02 when ph2=-1.5707963
meas ac a1 find m1 at=f01
meas ac a2 find m2 at=f02
let q1 = a1 / m1[0]
let q2 = a2 / m2[0]
let g1 = db(m1[0])
let g2 = db(m2[0])
let fr = real(frequency)
let ideal = -10 * log10(1 + (fr / fcx)^8)
let dev = abs(hn - ideal)
meas ac bw_dev_db max dev from=100k to=10meg
let fcm = fcx / 1e6
let f01m = f01 / 1e6
let f02m = f02 / 1e6
echo "vtune_trim = $&vtrim"
echo "fc_mhz = $&fcm"
echo "gain_dc_db = $&g0"
echo "gain1_db = $&g1"
echo "gain2_db = $&g2"
echo "q1 = $&q1"
echo "q2 = $&q2"
echo "f01_mhz = $&f01m"
echo "f02_mhz = $&f02m"
echo "bw_dev = $&bw_dev_db"

* node pairs against VCM
op
let cma1 = 1000 * ((v(xbq1.ap) + v(xbq1.an)) / 2 - v(vcm))
let cmb1 = 1000 * ((v(b1p) + v(b1n)) / 2 - v(vcm))
let cma2 = 1000 * ((v(xbq2.ap) + v(xbq2.an)) / 2 - v(vcm))
let cmb2 = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let idd = -1000 * i(VDD)
echo "cm_a1_mv = $&cma1"
echo "cm_b1_mv = $&cmb1"
echo "cm_a2_mv = $&cma2"
echo "cm_b2_mv = $&cmb2"
echo "idd_ma = $&idd"
.endc
.end
