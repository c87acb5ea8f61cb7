# ==================================================================================================
# startup.tcl: start-up of bias_ref and bias_dist from zero
# ==================================================================================================
# t_start_us is printed only when the final IREF of every case lies in 5..18 uA, so a reference
# that rests at zero current gives no value and fails its row.

source [file join [pwd] tcl bench.tcl]

namespace eval ::startup {
    variable win_lo 5e-6
    variable win_hi 18e-6
    variable tol_rel 0.01
}

# VPWL and ENPWL are PWL point lists (time value ...)
proc ::startup::deck {title vpwl enpwl tstop tmax out} {
    set L {}
    lappend L "* startup: $title (written by benches/startup.tcl)"
    lappend L ".include [::bench::env HEADER]" ".include [::bench::env NETLIST]"
    lappend L ".option method=gear"
    lappend L "VDD vdd 0 pwl($vpwl)"
    lappend L "VEN en_s 0 pwl($enpwl)" "REN en_s en 1k"
    lappend L "Xref vdd 0 en iref_r bias_ref"
    lappend L "VAM iref_r iref_d 0"
    lappend L "Xdist vdd 0 en iref_d ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 itune vcm bias_dist"
    # loads: a cell's input diode on each IB, about 110 kohm of string on ITUNE, 0.5 pF on VCM
    set fet "nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1"
    for {set i 1} {$i <= 8} {incr i} {
        lappend L "XLB$i ib$i ib$i 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 $fet"
    }
    lappend L "XLT itune 0 0 sky130_fd_pr__res_high_po_0p69 L=235 mult=1 m=1"
    lappend L "XLC vcm 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1"
    lappend L ".save i(VAM) i(VDD)"
    lappend L ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    lappend L "tran [expr {$tmax / 2}] $tstop 0 $tmax uic"
    lappend L "let iam = i(VAM)" "let isup = -i(VDD)"
    lappend L "wrdata $out iam isup"
    lappend L "echo bench-done" ".endc"
    return $L
}

# Samples of columns T, I, S with T in [T0, T1].
proc ::startup::window {t i s t0 t1} {
    set tt {}; set ii {}; set ss {}
    foreach a $t b $i c $s {
        if {$a >= $t0 && $a <= $t1} {lappend tt $a; lappend ii $b; lappend ss $c}
    }
    return [list $tt $ii $ss]
}

# One case: window [T0W, T1W], settling measured from TREF. Returns {final settle_or_empty}.
proc ::startup::case {t i s t0w t1w tref} {
    variable tol_rel
    lassign [window $t $i $s $t0w $t1w] tt ii ss
    set final [lindex $ii end]
    set ts {}
    if {[catch {meas::settle_time $tt $ii $final [expr {abs($final) * $tol_rel}] $tref} r]} {
        puts stderr "startup: case from [expr {$tref * 1e6}] us: $r"
    } else {
        set ts $r
    }
    return [list $final $ts]
}

::bench::main {
    set vdd [::bench::vdd]
    set d [::bench::dir]
    set e 0.2e-9
    # run A: 1 us ramp, then EN-low pulses of 50 ns (at 4 us), 100 ns (at 7 us), 1 us (at 10 us)
    set en "0 0 1e-6 $vdd"
    foreach {tf tr} {4e-6 4.05e-6 7e-6 7.1e-6 10e-6 11e-6} {
        lappend en $tf $vdd [expr {$tf + $e}] 0 $tr 0 [expr {$tr + $e}] $vdd
    }
    set fa [file join $d startup_a.txt]
    ::bench::run startup_a [::startup::deck "1 us ramp and EN pulses" "0 0 1e-6 $vdd" [join $en] 14e-6 2e-9 $fa]
    lassign [meas::read_table $fa] t i s
    set cases {}
    lappend cases t_ramp1_us   [::startup::case $t $i $s 0 4e-6 1e-6]
    lappend cases t_en50n_us   [::startup::case $t $i $s 3.9e-6 7e-6 4.05e-6]
    lappend cases t_en100n_us  [::startup::case $t $i $s 6.9e-6 10e-6 7.1e-6]
    lappend cases t_en1u_us    [::startup::case $t $i $s 9.9e-6 14e-6 11e-6]
    # runs B and C: 10 us and 100 us ramps, EN following the supply
    foreach {name tramp tmax} {t_ramp10_us 10e-6 5e-9 t_ramp100_us 100e-6 20e-9} {
        set tstop [expr {$tramp + 3e-6}]
        set f [file join $d startup_[expr {int($tramp * 1e6)}]u.txt]
        set pwl "0 0 $tramp $vdd"
        ::bench::run startup_[expr {int($tramp * 1e6)}]u [::startup::deck "$tramp s ramp" $pwl $pwl $tstop $tmax $f]
        lassign [meas::read_table $f] t i s
        lappend cases $name [::startup::case $t $i $s 0 $tstop $tramp]
    }
    # end of the 100 us ramp run: final IREF and supply current (mean of the last 0.2 us)
    set tend [lindex $t end]
    ::bench::note iref_ua [expr {[meas::mean $t $i [expr {$tend - 0.2e-6}] $tend] * 1e6}]
    ::bench::note ibias_ua [expr {[meas::mean $t $s [expr {$tend - 0.2e-6}] $tend] * 1e6}]
    set ok 1
    set worst {}
    foreach {name c} $cases {
        lassign $c final ts
        if {$final < $::startup::win_lo || $final > $::startup::win_hi} {
            puts stderr "startup: $name: final IREF [expr {$final * 1e6}] uA outside 5..18 uA"
            set ok 0
            continue
        }
        if {$ts eq {}} {set ok 0; continue}
        ::bench::note $name [expr {$ts * 1e6}]
        lappend worst [expr {$ts * 1e6}]
    }
    if {$ok} {::bench::figure t_start_us [meas::worst_max $worst]}
}
