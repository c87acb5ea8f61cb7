# ==================================================================================================
# bias_settle.tcl: bias_ref and bias_dist wake-up, VCM, power-down
# ==================================================================================================
# Design bench with no row of its own: every result is printed as a note.

source [file join [pwd] tcl bench.tcl]

namespace eval ::settle {
  variable tol_rel 0.01
}

proc ::settle::deck {vdd out} {
  set fet "nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1"
  set L {}
  lappend L "* bias_settle: wake-up, VCM against supply, ITUNE compliance, power-down"
  lappend L ".include [::bench::env HEADER]" ".include [::bench::env NETLIST]"
  lappend L ".option method=gear"

  # supply: the corner's value for the wake-up, then 1.7, 1.8 and 1.9 V for 1 us each, then 1.7 V
  # for the compliance step, then the corner's value again for power-down
  set s 50e-9
  set vpwl "0 $vdd 2.5u $vdd [expr {2.5e-6 + $s}] 1.7 3.5u 1.7 [expr {3.5e-6 + $s}] 1.8 4.5u 1.8"
  append vpwl " [expr {4.5e-6 + $s}] 1.9 5.5u 1.9 [expr {5.5e-6 + $s}] 1.7 7.4u 1.7 [expr {7.4e-6 + $s}] $vdd"
  lappend L "VDD vdd 0 pwl($vpwl)" "VDDR vddr 0 pwl($vpwl)"
  lappend L "VEN en_s 0 pwl(0 0 0.5u 0 0.5002u $vdd 7.5u $vdd 7.5002u 0)" "REN en_s en 1k"

  # the two blocks on their own supply sources, IREF through an ammeter
  lappend L "Xref vddr 0 en iref_r bias_ref" "VAM iref_r iref_d 0"
  lappend L "Xdist vdd 0 en iref_d ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 itune vcm bias_dist"

  # cell inputs: diode and three copies (as in gm_cell)
  for {set i 1} {$i <= 8} {incr i} {
    lappend L "VIB$i ib$i ibd$i 0"
    lappend L "XLB$i ibd$i ibd$i 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 $fet"
    lappend L "XLC$i 0 ibd$i 0 0 sky130_fd_pr__nfet_01v8 L=2 W=12 $fet"
  }

  # tune_dac pin: the typical tap, then the top code's tap at ss_cold (6.5 us)
  lappend L "VTU itune 0 pwl(0 1.1 6.5u 1.1 [expr {6.5e-6 + $s}] 1.55 7.4u 1.55 [expr {7.4e-6 + $s}] 1.1)"

  # VCM gates: 16 CMFB devices W=4 L=1, replica W=13 L=2, driver pair estimate, wire
  lappend L "XLV1 0 vcm 0 0 sky130_fd_pr__nfet_01v8 L=1 W=64 $fet"
  lappend L "XLV2 0 vcm 0 0 sky130_fd_pr__nfet_01v8 L=2 W=13 $fet"
  lappend L "XLV3 0 vcm 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 $fet"
  lappend L "CLV vcm 0 150f"

  lappend L ".save i(VAM) i(VDD) i(VDDR) i(VTU) i(VIB1) v(vcm) v(iref_d) v(xref.vp) v(xref.vr) v(xdist.pb) v(xdist.pt)"
  lappend L ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
  lappend L "tran 1n 8.5u 0 2n uic"
  lappend L "let iref = i(VAM)" "let itune = i(VTU)" "let ib = i(VIB1)" "let isup = -i(VDD)" "let iref_sup = -i(VDDR)"
  lappend L "wrdata $out iref itune ib v(vcm) isup iref_sup v(iref_d) v(xref.vp) v(xref.vr) v(xdist.pb) v(xdist.pt)"
  lappend L "echo bench-done" ".endc"
  return $L
}

# value of column COL at the last sample not after T
proc ::settle::at {t col tq} {
  set v {}
  foreach a $t b $col { if {$a > $tq} break; set v $b }
  return $v
}

# mean of column COL over [T0, T1]
proc ::settle::mean {t col t0 t1} {
  set s 0.0; set n 0
  foreach a $t b $col { if {$a >= $t0 && $a <= $t1} { set s [expr {$s + $b}]; incr n } }
  return [expr {$s / $n}]
}

# time after TREF when COL last leaves FINAL +- tol_rel; samples in [TREF, TEND]
proc ::settle::time {t col tref tend final} {
  variable tol_rel
  set band [expr {abs($final) * $tol_rel}]
  set last $tref
  foreach a $t b $col {
    if {$a < $tref || $a > $tend} continue
    if {abs($b - $final) > $band} { set last $a }
  }
  return [expr {$last - $tref}]
}

::bench::main {
  set vdd [::bench::vdd]
  set file [file join [::bench::dir] bias_settle.txt]
  ::bench::run bias_settle [::settle::deck $vdd $file]
  lassign [meas::read_table $file] t iref itune ib vcm isup isupr viref vp vr pb pt

  # wake-up: EN rises at 0.5 us, finals from 2.4 to 2.5 us
  foreach name {iref itune ib vcm} {
    set final [::settle::mean $t [set $name] 2.4e-6 2.5e-6]
    ::bench::note ${name}_final [expr {$name eq "vcm" ? $final : $final * 1e6}]
    ::bench::note t_${name}_us [expr {[::settle::time $t [set $name] 0.5e-6 2.5e-6 $final] * 1e6}]
  }
  ::bench::note isupply_ref_ua [expr {[::settle::mean $t $isupr 2.4e-6 2.5e-6] * 1e6}]
  ::bench::note isupply_dist_ua [expr {[::settle::mean $t $isup 2.4e-6 2.5e-6] * 1e6}]

  # operating point at the corner's supply: IREF pin, MN2's drain and source, the PMOS lines
  foreach name {viref vp vr pb pt} {
    ::bench::note $name [::settle::mean $t [set $name] 2.4e-6 2.5e-6]
  }

  # VCM, ITUNE and IB against supply
  foreach v {1.7 1.8 1.9} tend {3.5e-6 4.5e-6 5.5e-6} {
    set tag [string map {. p} $v]
    ::bench::note vcm_$tag [::settle::mean $t $vcm [expr {$tend - 0.1e-6}] $tend]
    ::bench::note itune_ua_$tag [expr {[::settle::mean $t $itune [expr {$tend - 0.1e-6}] $tend] * 1e6}]
    ::bench::note ib_ua_$tag [expr {[::settle::mean $t $ib [expr {$tend - 0.1e-6}] $tend] * 1e6}]
  }

  # ITUNE compliance at 1.7 V
  set low  [::settle::mean $t $itune 6.4e-6 6.5e-6]
  set high [::settle::mean $t $itune 7.3e-6 7.4e-6]
  ::bench::note itune_drop_pct_1p55 [expr {(1 - $high / $low) * 100}]

  # power-down: EN falls at 7.5 us
  ::bench::note ipd_ua [expr {([::settle::mean $t $isup 8.4e-6 8.5e-6] + [::settle::mean $t $isupr 8.4e-6 8.5e-6]) * 1e6}]
  foreach name {vcm viref vp pb pt} {
    ::bench::note ${name}_pd [::settle::at $t [set $name] 8.5e-6]
  }
}
