#!/usr/bin/env tclsh
# ==================================================================================================
# gen_tune_dac.tcl: writes the VTUNE generator schematic
# ==================================================================================================

set here [file dirname [file normalize [info script]]]
set output_file [expr {$argc > 0 ? [lindex $argv 0] : [file join $here .. xschem tune_dac.sch]}]

# ==================================================================================================
# gm_cell half-circuit and replica
# ==================================================================================================
# Keep these equal to gm_cell's half-circuit (input device, degeneration unit, units per side,
# current per side at the typical VTUNE of tt). The replica is that half-circuit scaled to
# replica_units units.
set cell_in_w      64
set cell_in_l      2
set cell_in_nf     8
set cell_unit_w    1.85
set cell_unit_l    3
set cell_units     8
set cell_i_side    131.4e-6
set replica_units  4
set itune_tt       10e-6

# ITUNE also flows into SR, so MR1 carries only the rest of the replica's share at the cells'
# current density.
set replica_i  [expr {$cell_i_side * $replica_units / $cell_units}]
set mr1_w      [format %.1f [expr {$cell_in_w * ($replica_i - $itune_tt) / $cell_i_side}]]
set mr1_nf     [expr {max(1, int(round($cell_in_nf * $mr1_w / $cell_in_w)))}]

# threshold diode MT, in fingers of the unit's geometry
set mt_nf      6
set mt_w       [format %.2f [expr {$mt_nf * $cell_unit_w}]]
set mt_l       $cell_unit_l

# ==================================================================================================
# String
# ==================================================================================================
# One res_high_po_1p41 per step, body to VSS. Model of one resistor at tt, 27 C:
#   R = 345.83 / (weff + 0.1558) + 325 (L + 0.247) / weff (1 + tc1 (T - 30) + tc2 (T - 30)^2)
# with weff = w - 0.001 um, tc1 = 0.514e-3, tc2 = 0.122e-5 (the head term has no tempco).
set res_w    1p41
set weff     1.409
set rhead    [expr {345.8312 / ($weff + 0.1558)}]
set rsq      [expr {325.0 / $weff * (1 + 0.514e-3 * (27 - 30) + 0.122e-5 * 9)}]
proc length_of {r} {
  format %.2f [expr {($r - $::rhead) / $::rsq - 0.247}]
}

# Overdrive ov_k = ov_0 x ratio^k at ITUNE = 10 uA, tt: 3.0 % a code in overdrive, which the
# cell's input gm compresses to about 2.6 % in g. The span reaches from ff devices at -40 C and
# 1.9 V with R and C low, which trim at code 3, to ss devices at 85 C and 1.7 V with R and C high,
# which trim at code 28 with the ITUNE node 0.15 V under VDD. Code 29's overdrive is held where it
# was at 2.73 % a code, because its tap already sits within 60 mV of VDD at ff_hot and 1.7 V.
set ov_first  0.3354
set ov_last   0.8406
set ratio     [expr {pow($ov_last / $ov_first, 1.0 / 31)}]

# Fixed part F_k = V(Q) - V(SR) - Vt_deg at each code, tt, as printed by benches/tune_dac_dc.tcl
# (its "code" notes). It falls with the code because V(SR) falls as VTUNE rises.
set fixed {
  0.1966 0.1963 0.1959 0.1956 0.1952 0.1949 0.1945 0.1941 0.1938 0.1934 0.1930 0.1926 0.1921 0.1917 0.1913 0.1908
  0.1903 0.1899 0.1894 0.1888 0.1883 0.1877 0.1871 0.1865 0.1858 0.1851 0.1843 0.1835 0.1825 0.1815 0.1802 0.1787
}

# Tap k sits R_k = (ov_k - F_k) / ITUNE above Q; R_0 is the base resistor.
for {set k 0} {$k < 32} {incr k} {
  set rtap($k) [expr {($ov_first * pow($ratio, $k) - [lindex $fixed $k]) / $itune_tt}]
}
set base_pieces 4

# ==================================================================================================
# VTUNE driver
# ==================================================================================================
# Bias current from VDD through RBIAS into the diode MBND, about 9 uA at tt. It is taken from
# VDD, not VCM, so the driver is biased soon after EN and already follows the tap while ITUNE
# ramps up. Every mirror on VBN and VBP is built of one finger size, because the kit's narrow
# and short bins (W = 0.5 to 3, L = 1) put copies of one diode up to 46 % off their drawn ratio.
# NMOS fingers are 4/6: at 4/4 the copy at VTUNE (1.2 V) ran 3 % high at ss_cold. PMOS fingers
# are 8/2: 1.5 % low with 0.35 V across the copy, where 2/4 was 8 % low. The 26 fingers on VBN
# and the 10 on VBP are charged fast enough only with 9 uA in MBND, 4.4 uA in MBP and the VBN
# kick: with 5 and 2.2 uA, VBP took 0.8 us to come down at ss_cold, MPKL left K low meanwhile,
# the slew boost stayed on, and VTUNE ran to VDD.
set rbias        110e3
set rbias_pieces 8
set bias_n_w     4
set bias_n_l     6
set bias_p_w     8
set bias_l       2
set tail_fingers 3
set pair_w       24
set pair_l       2
set pair_nf      3
set casc_w       16
set casc_l       0.5
set casc_nf      1
set vcp_w        2
set vcp_l        2
set out_p_w      60
set out_p_l      0.5
set out_p_nf     6
set out_n_fingers 12
set cc_side      27
set rz           10000
set boost_w      4
set boost_l      0.5

# switch and logic sizes
set force_w      4
set sense_n_w    0.5
set sense_p_w    2
set logic_l      0.5

# ==================================================================================================
# Reasons written beside the devices
# ==================================================================================================
set why(MR1) "MR1 replica input device, W=$mr1_w L=$cell_in_l nf=$mr1_nf at VCM: gm_cell's W=$cell_in_w over\
$cell_units units at [expr {$cell_i_side * 1e6}] uA a side, scaled to $replica_units units.\
ITUNE also flows into SR, so W = $cell_in_w x ([expr {$replica_i * 1e6}] - 10) / [expr {$cell_i_side * 1e6}] keeps the cells' current density"
set why(MRD) "MRD1..$replica_units: $replica_units separate degeneration units W=$cell_unit_w L=$cell_unit_l,\
the cell's own unit (at least 4 for matching)"
set why(MT)  "MT threshold diode, W=$mt_w L=$mt_l nf=$mt_nf (fingers of the unit's geometry, so its Vt is the\
unit's plus the body effect of SR). About 3 uA a square at 10 uA, so its Vov grows\
as sqrt(ITUNE / mu), like ITUNE x R, and the fixed part F follows the string over corners\
(F at code 16 is 0.19 V at tt, 0.12 V at ss_cold and 0.27 V at ff_hot, DC runs of tune_dac_dc)"
set why(FORCE) "MF0..31 force switches, PMOS W=$force_w L=0.15, n-well on the ITUNE node (the source):\
no body effect, so the on-resistance stays low at the lowest taps at ss_cold.\
One switch between the pin and the tap, so the pin sits only 12 to 17 mV above the tap (tt, ss_cold, ff_hot)"
set why(SENSE) "MSN/MSP0..31 sense gates, NMOS W=$sense_n_w, PMOS W=$sense_p_w L=0.15 with its n-well on S:\
they carry no current, so they are small to keep S light"
set why(DEC) "decoder: NOR2 and NOR3 predecode, NAND3 with EN per tap, so EN low opens every switch.\
L=$logic_l because minimum-length gates leak at ff_hot (static code, speed does not matter)"
set why(BIAS) "bias: RBIAS [expr {$rbias / 1e3}] kohm from VDD (switched by MBEN) into the diode MBND, about 9 uA at tt,\
taken from VDD so that the driver is biased soon after EN; MBND is four fingers of ${bias_n_w}/$bias_n_l, and MBNP and\
MBNC, two fingers each, feed MBP (two fingers of ${bias_p_w}/$bias_l) and MBC with half of it. MBC, W=$vcp_w L=$vcp_l, sets\
the cascode gate VCP: its Vsg less that of MPCA is what MPA and MPB keep across them, and VDD less its Vsg\
is what MBNC keeps. Its 4.4 uA keeps the pole of VCP, on the gates of MPCA and MPCB, well above the loop's crossing"
set why(KICK) "VBN kick: the 26 fingers on VBN take 0.2 us to charge from RBIAS alone, and until VBN and VBP are up the\
slew boost misfires and VTUNE runs to VDD. While VBN is low, MKW (W=0.42 L=4, gate ENB) holds KS high and the\
follower MKK (W=2 L=0.5) charges VBN from VDD; MKS, two fingers on VBN, takes KS down as VBN nears its\
final value and ends the kick. MKR holds KS low in power-down"
set why(PAIR) "MNA/MNB input pair W=$pair_w L=$pair_l nf=$pair_nf (48 um2 each, offset against wake-up: 60 um2 gave 1.23 mV of offset sigma but 0.29 us of settling\
at ss_cold, through the tap node's capacitance), MNT tail $tail_fingers fingers, 0.75 x MBND.\
NMOS because VTUNE spans 1.0 to 1.8 V over corners. MNB's gate is the sensed tap, MNA's is VTUNE"
set why(FOLD) "MPA/MPB sources, 4 fingers of MBP's (twice the bias current, 64 um2 each for offset), MPCA/MPCB folding\
cascodes W=$casc_w L=$casc_l with the n-well on their sources: near weak inversion and without body effect,\
their Vsg stays 0.25 V under MBC's at ss_cold; wider loaded VCP and cost 5 deg of phase margin. MNC/MND mirror W=4 L=4. The fold lets D sit at\
VDD - Vsg(MPO), which a drain of the pair at VTUNE - Vt cannot reach at ss_cold"
set why(OUT) "MPO output PMOS W=$out_p_w L=$out_p_l nf=$out_p_nf: common source, so VTUNE follows its tap up to 1.62 V\
at ff_hot and 1.7 V; MNO sink, $out_n_fingers fingers (3 x MBND, about 27 uA), sets gm(MPO),\
and with it the output pole on the 6 pF of degeneration gates"
set why(BOOST) "slew boost: MCA (W=1, gate on the tap) against MCB (W=2, gate on VTUNE) on MCT's 2.2 uA, with MPKL's\
1.1 uA as MCA's load, so K falls only while the tap is more than about 30 mV above VTUNE (wake-up).\
MPK W=$boost_w L=$boost_l then drives tens of uA into the mirror diode C, and MND pulls D and the Miller\
capacitor down. Small devices keep K fast; at balance K sits within 0.12 V of VDD, so the linear loop\
never sees MPK"
set why(CC)  "CC Miller capacitor ${cc_side}x$cc_side um (about 1.5 pF) with RZ [expr {$rz / 1e3}] kohm, well above 1 / gm(MPO) (2 kohm):\
its left-half-plane zero adds phase near the crossing. The loop includes the replica (VTUNE moves the tap\
through SR), which costs about 10 deg. With CC at 27 um the time constant is 16.6 ns at ss_cold and the whole\
loop keeps 54.7 deg at ff_hot"
set why(PD)  "power-down: EN low opens MBEN and pulls D, K, VBP and VCP to VDD and VBN, VTUNE, Q, S and the ITUNE node to VSS;\
NMOS W=0.5 L=0.5 and PMOS W=1 L=0.5 for low leakage at ff_hot"

# ==================================================================================================
# Writers
# ==================================================================================================
set lines {}
set label_count 0
proc emit {s} { lappend ::lines $s }
proc lab {x y net} {
  incr ::label_count
  emit "C {lab_pin.sym} $x $y 0 0 {name=l$::label_count lab=$net}"
}
proc text {x y s} { emit "T {$s} $x $y 0 0 0.2 0.2 {}" }
set junctions {ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}

# nfet at (x, y): D (x+20,y-30) G (x-20,y) S (x+20,y+30) B (x+20,y)
proc nfet {name x y w l nf d g s b} {
  emit "C {sky130_fd_pr/nfet_01v8.sym} $x $y 0 0 {name=$name W=$w L=$l nf=$nf mult=1 model=nfet_01v8 spiceprefix=X\n$::junctions}"
  lab [expr {$x+20}] [expr {$y-30}] $d
  lab [expr {$x-20}] $y $g
  lab [expr {$x+20}] [expr {$y+30}] $s
  lab [expr {$x+20}] $y $b
}

# pfet at (x, y): S (x+20,y-30) G (x-20,y) D (x+20,y+30) B (x+20,y)
proc pfet {name x y w l nf d g s b} {
  emit "C {sky130_fd_pr/pfet_01v8.sym} $x $y 0 0 {name=$name W=$w L=$l nf=$nf mult=1 model=pfet_01v8 spiceprefix=X\n$::junctions}"
  lab [expr {$x+20}] [expr {$y-30}] $s
  lab [expr {$x-20}] $y $g
  lab [expr {$x+20}] [expr {$y+30}] $d
  lab [expr {$x+20}] $y $b
}

# res_high_po at (x, y): P (x,y-30) M (x,y+30) B (x-20,y)
proc res {name x y l p m} {
  emit "C {sky130_fd_pr/res_high_po_$::res_w.sym} $x $y 0 0 {name=$name L=$l model=res_high_po_$::res_w spiceprefix=X mult=1}"
  lab $x [expr {$y-30}] $p
  lab $x [expr {$y+30}] $m
  lab [expr {$x-20}] $y VSS
}

# cap_mim_m3_1 at (x, y): c0 (x,y-30) c1 (x,y+30)
proc cap {name x y side top bottom} {
  emit "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name model=cap_mim_m3_1 W=$side L=$side MF=1 spiceprefix=X}"
  lab $x [expr {$y-30}] $top
  lab $x [expr {$y+30}] $bottom
}

# Resistance R in PIECES equal res_high_po in series from P down to M, inner nodes NAME_1...
proc chain {name x y r pieces p m} {
  set lo $m
  set length [length_of [expr {double($r) / $pieces}]]
  for {set i 1} {$i <= $pieces} {incr i} {
    set hi [expr {$i == $pieces ? $p : "${name}_$i"}]
    res $name$i [expr {$x + 100 * $i}] $y $length $hi $lo
    set lo $hi
  }
}

# static gates, L = logic_l: NMOS W=0.5 and PMOS W=1 per unit of stack
proc inverter {name x y in out} {
  pfet ${name}P $x $y 1 $::logic_l 1 $out $in VDD VDD
  nfet ${name}N $x [expr {$y+150}] 0.5 $::logic_l 1 $out $in VSS VSS
}
proc nor {name x y ins out} {
  set n [llength $ins]
  set top VDD
  set i 0
  foreach in $ins {
    incr i
    set bottom [expr {$i == $n ? $out : "${name}_$i"}]
    pfet ${name}P$i [expr {$x + 100 * $i}] $y $n $::logic_l 1 $bottom $in $top VDD
    nfet ${name}N$i [expr {$x + 100 * $i}] [expr {$y+150}] 0.5 $::logic_l 1 $out $in VSS VSS
    set top $bottom
  }
}
proc nand {name x y ins out} {
  set n [llength $ins]
  set bottom VSS
  set i 0
  foreach in $ins {
    incr i
    set top [expr {$i == $n ? $out : "${name}_$i"}]
    pfet ${name}P$i [expr {$x + 100 * $i}] $y 1 $::logic_l 1 $out $in VDD VDD
    nfet ${name}N$i [expr {$x + 100 * $i}] [expr {$y+150}] [expr {0.5 * $n}] $::logic_l 1 $top $in $bottom VSS
    set bottom $top
  }
}

# ==================================================================================================
# Header and ports
# ==================================================================================================
emit "v {xschem version=3.4.5 file_version=1.2}"
emit "G {}"; emit "K {}"; emit "V {}"; emit "S {}"; emit "E {}"
text -600 -800 "tune_dac: generated by tools/gen_tune_dac.tcl, edit the script and rerun it.\nITUNE is forced into the selected tap of a tapered res_high_po string stacked on the threshold diode MT and\nthe replica half-cell (MR1 at VCM, MRD1..$replica_units on VTUNE), so VTUNE - Vt - Vs = ITUNE x R_tap + F.\nThe tap is sensed through its own gate and buffered onto VTUNE by a folded NMOS pair and a PMOS common-source output.\nEN low: switches open, string, S and VTUNE at VSS, driver off."
set y -500
set port_count 0
foreach {kind net} {iopin VDD iopin VSS iopin ITUNE ipin VCM ipin TUNE0 ipin TUNE1 ipin TUNE2
                    ipin TUNE3 ipin TUNE4 ipin EN opin VTUNE} {
  incr port_count
  emit "C {$kind.sym} -600 $y 0 0 {name=p$port_count lab=$net}"
  incr y 30
}

# ==================================================================================================
# Replica half-cell and threshold diode
# ==================================================================================================
nfet MR1 0 0 $mr1_w $cell_in_l $mr1_nf VDD VCM SR VSS
text 60 -40 $why(MR1)
for {set i 1} {$i <= $replica_units} {incr i} {
  nfet MRD$i [expr {200 * $i - 200}] 300 $cell_unit_w $cell_unit_l 1 SR VTUNE VSS VSS
}
text 0 350 $why(MRD)
nfet MT 0 -300 $mt_w $mt_l $mt_nf Q Q SR VSS
text 60 -340 $why(MT)

# ==================================================================================================
# String
# ==================================================================================================
set x 2000
chain RB $x 1300 $rtap(0) $base_pieces T0 Q
text [expr {$x + 100}] 1360 "RB1..$base_pieces: R_0 = (ov_0 - F_0) / ITUNE = [format %.0f $rtap(0)] ohm at tt"
for {set k 0} {$k < 31} {incr k} {
  set r [expr {$rtap([expr {$k + 1}]) - $rtap($k)}]
  set yy [expr {1100 - 150 * $k}]
  res RS$k [expr {$x + 200}] $yy [length_of $r] T[expr {$k + 1}] T$k
  text [expr {$x + 240}] [expr {$yy - 20}] "step $k: [format %.0f $r] ohm, tap [expr {$k + 1}] at [format %.0f $rtap([expr {$k + 1}])] ohm above Q"
}
text [expr {$x + 200}] -3700 "RS0..30: one res_high_po_1p41 per step, tapered for ov ratio [format %.4f $ratio] a code"

# ==================================================================================================
# Decoder and switches
# ==================================================================================================
set x 5000
foreach {name in out} {IEN EN ENB I0 TUNE0 TUNE0B I1 TUNE1 TUNE1B I2 TUNE2 TUNE2B
                       I3 TUNE3 TUNE3B I4 TUNE4 TUNE4B} {
  inverter $name $x -4200 $in $out
  incr x 200
}
for {set i 0} {$i < 4} {incr i} {
  set ins [list [expr {$i & 1 ? "TUNE0B" : "TUNE0"}] [expr {$i & 2 ? "TUNE1B" : "TUNE1"}]]
  nor NL$i [expr {5000 + 400 * $i}] -3900 $ins LO$i
}
for {set j 0} {$j < 8} {incr j} {
  set ins {}
  foreach b {2 3 4} {
    lappend ins [expr {($j >> ($b - 2)) & 1 ? "TUNE${b}B" : "TUNE$b"}]
  }
  nor NH$j [expr {5000 + 500 * $j}] -3600 $ins HI$j
}
text 5000 -4400 $why(DEC)
for {set k 0} {$k < 32} {incr k} {
  set yy [expr {-3200 + 250 * $k}]
  nand ND$k 5000 $yy [list LO[expr {$k & 3}] HI[expr {$k >> 2}] EN] SELB$k
  inverter IS$k 5500 $yy SELB$k SEL$k
  pfet MF$k 5800 $yy $force_w 0.15 1 T$k SELB$k ITUNE ITUNE
  nfet MSN$k 6000 $yy $sense_n_w 0.15 1 S SEL$k T$k VSS
  pfet MSP$k 6200 $yy $sense_p_w 0.15 1 T$k SELB$k S S
}
text 5800 -3400 $why(FORCE)
text 6000 -3300 $why(SENSE)

# ==================================================================================================
# VTUNE driver
# ==================================================================================================
set x 8000
pfet MBEN [expr {$x - 200}] -300 1 0.5 1 RBT ENB VDD VDD
chain RBIAS [expr {$x - 1200}] -100 $rbias $rbias_pieces RBT VBN
nfet MBND [expr {$x + 400}] 0 [expr {4 * $bias_n_w}] $bias_n_l 4 VBN VBN VSS VSS
pfet MBP [expr {$x + 200}] -300 [expr {2 * $bias_p_w}] $bias_l 2 VBP VBP VDD VDD
nfet MBNP [expr {$x + 200}] 0 [expr {2 * $bias_n_w}] $bias_n_l 2 VBP VBN VSS VSS
pfet MBC [expr {$x + 600}] -300 $vcp_w $vcp_l 1 VCP VCP VDD VDD
nfet MBNC [expr {$x + 600}] 0 [expr {2 * $bias_n_w}] $bias_n_l 2 VCP VBN VSS VSS
text $x 400 $why(BIAS)
nfet MKS $x 1000 [expr {2 * $bias_n_w}] $bias_n_l 2 KS VBN VSS VSS
pfet MKW [expr {$x + 200}] 1000 0.42 4 1 KS ENB VDD VDD
nfet MKK [expr {$x + 400}] 1000 2 0.5 1 VDD KS VBN VSS
nfet MKR [expr {$x + 600}] 1000 0.5 0.5 1 KS ENB VSS VSS
text $x 1100 $why(KICK)

set x 9000
nfet MNT $x 300 [expr {$tail_fingers * $bias_n_w}] $bias_n_l $tail_fingers TAIL VBN VSS VSS
nfet MNA $x 0 $pair_w $pair_l $pair_nf A VTUNE TAIL VSS
nfet MNB [expr {$x + 400}] 0 $pair_w $pair_l $pair_nf B S TAIL VSS
text $x 500 $why(PAIR)
pfet MPA $x -600 [expr {4 * $bias_p_w}] $bias_l 4 A VBP VDD VDD
pfet MPB [expr {$x + 400}] -600 [expr {4 * $bias_p_w}] $bias_l 4 B VBP VDD VDD
pfet MPCA [expr {$x + 800}] -600 $casc_w $casc_l $casc_nf C VCP A A
pfet MPCB [expr {$x + 1200}] -600 $casc_w $casc_l $casc_nf D VCP B B
nfet MNC [expr {$x + 800}] -300 4 4 1 C C VSS VSS
nfet MND [expr {$x + 1200}] -300 4 4 1 D C VSS VSS
text $x -800 $why(FOLD)

set x 11000
pfet MPO $x -300 $out_p_w $out_p_l $out_p_nf VTUNE D VDD VDD
nfet MNO $x 0 [expr {$out_n_fingers * $bias_n_w}] $bias_n_l $out_n_fingers VTUNE VBN VSS VSS
text $x 200 $why(OUT)
nfet MCT [expr {$x + 200}] 900 $bias_n_w $bias_n_l 1 KT VBN VSS VSS
nfet MCA [expr {$x + 200}] 600 1 1 1 K S KT VSS
nfet MCB [expr {$x + 400}] 600 2 1 1 VDD VTUNE KT VSS
pfet MPKL [expr {$x + 200}] 300 [expr {$bias_p_w / 2.0}] $bias_l 1 K VBP VDD VDD
pfet MPK [expr {$x + 400}] 300 $boost_w $boost_l 1 C K VDD VDD
text [expr {$x + 200}] 450 $why(BOOST)
cap CC [expr {$x + 400}] -300 $cc_side D CZ
res RZ [expr {$x + 600}] -300 [length_of $rz] CZ VTUNE
text [expr {$x + 400}] -500 $why(CC)

# ==================================================================================================
# Power-down
# ==================================================================================================
set x 12500
pfet MXD $x -300 1 0.5 1 D EN VDD VDD
pfet MXBP [expr {$x + 200}] -300 1 0.5 1 VBP EN VDD VDD
pfet MXCP [expr {$x + 400}] -300 1 0.5 1 VCP EN VDD VDD
pfet MXK [expr {$x + 600}] -300 1 0.5 1 K EN VDD VDD
set i 0
foreach net {VBN VTUNE Q S ITUNE} {
  nfet MX$net [expr {$x + 200 * $i}] 0 0.5 0.5 1 $net ENB VSS VSS
  incr i
}
text $x 200 $why(PD)

set f [open $output_file w]
puts $f [join $lines \n]
close $f
