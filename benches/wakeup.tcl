# ==================================================================================================
# wakeup.tcl: wake-up from power-down by the sequencer
# ==================================================================================================

source [file join [pwd] tcl trim.tcl]
bench::main {
    lassign [trim::search] code fc
    set vdd [bench::vdd]
    # the final window ends 2.5 us after en, past the slow CM and VTUNE tails at ss_cold
    set ten 1.0e-6; set tend 3.5e-6
    # en falls at the end of the final window, and the power-down runs for 0.5 us after it
    set tstop [expr {$tend + 0.5e-6}]
    # the supply ramps in 50 ns; the macro is in power-down until en
    set L [bench::deck "wakeup at code $code" -code $code -enable seq -supply "pwl(0 0 50n $vdd)"]
    lappend L "VENA en_a 0 pwl(0 0 $ten 0 [expr {$ten + 200e-12}] $vdd $tend $vdd [expr {$tend + 200e-12}] 0)"
    # node pairs inside the filter, the output pair last
    set pairs {xdut.xbq1.ap xdut.xbq1.an xdut.b1p xdut.b1n xdut.xbq2.ap xdut.xbq2.an outp outn}
    set saves {}
    set lets {}
    set k 0
    foreach {p n} $pairs {
        lappend saves "v($p)" "v($n)"
        lappend lets "let cm$k = (v($p)+v($n))/2"
        incr k
    }
    # each cell's hold-switch well VW with the node pair that the cell drives
    set wells {}
    foreach bq {xbq1 xbq2} b {{xdut.b1p xdut.b1n} {outp outn}} {
        foreach g {xg1 xg2 xg3} {lappend wells xdut.$bq.$g.vw xdut.$bq.ap xdut.$bq.an}
        lappend wells xdut.$bq.xg4.vw {*}$b
    }
    set wsaves {}
    foreach node $wells {lappend wsaves "v($node)"}
    lappend L ".save [join $saves] v(ready) v(vcm) v(xdut.vtune) i(vdd) v(bias_en) v(cm_hold) v(vdd) [join [lsort -unique $wsaves]]"
    # steps of at most 2 ns: the settling figures read as with 1 ns steps, in about half the time
    lappend L ".control" "tran 1n $tstop 0 2n uic" {*}$lets "let idd = -i(vdd)"
    lappend L "wrdata wakeup.tran cm0 cm1 cm2 cm3 v(ready) v(xdut.vtune) v(vcm) idd v(bias_en) v(cm_hold) v(vdd) $wsaves" \
        "echo bench-done" ".endc"
    bench::run wakeup $L
    set cols [meas::read_table [file join [bench::dir] wakeup.tran]]

    # hold switch junctions over the whole run
    # MSEQP's diffusions on the pair and MWP's on VCM lie in the n-wells on VW, and MWD's on VW in
    # a well on VDD. The pair's own dip below VSS at wake-up forward-biases every NMOS drain on
    # it, MSEQ's among them, so it is noted apart.
    set t_all [lindex $cols 0]
    set vcm_all [lindex $cols 13]
    set vdd_all [lindex $cols 21]
    set fwd [dict create pair -1.0 vcm -1.0 vdd -1.0 substrate -1.0]
    set t_pair 0.0
    set below -1.0
    for {set k 23} {$k < [llength $cols]} {incr k 6} {
        foreach ti $t_all vw [lindex $cols $k] vp [lindex $cols $k+2] vn [lindex $cols $k+4] \
            vc $vcm_all vd $vdd_all {
            set pair [expr {max($vp, $vn) - $vw}]
            if {$pair > [dict get $fwd pair]} {dict set fwd pair $pair; set t_pair $ti}
            if {$vc - $vw > [dict get $fwd vcm]} {dict set fwd vcm [expr {$vc - $vw}]}
            if {$vw - $vd > [dict get $fwd vdd]} {dict set fwd vdd [expr {$vw - $vd}]}
            if {-$vw > [dict get $fwd substrate]} {dict set fwd substrate [expr {-$vw}]}
            if {-min($vp, $vn) > $below} {set below [expr {-min($vp, $vn)}]}
        }
    }
    bench::note pair_below_vss_mv [expr {$below * 1e3}]
    dict for {name v} $fwd {bench::note hold_junction_${name}_mv [expr {$v * 1e3}]}
    bench::note hold_junction_pair_t_us [expr {$t_pair * 1e6}]
    bench::figure hold_junction_fwd_mv [expr {[tcl::mathfunc::max {*}[dict values $fwd]] * 1e3}]

    # the wake-up figures end at tend, before the power-down
    set n 0
    foreach ti $t_all {if {$ti > $tend} break; incr n}
    set awake {}
    foreach col [lrange $cols 0 19] {lappend awake [lrange $col 0 [expr {$n - 1}]]}
    lassign $awake t cm0 - cm1 - cm2 - cm - rdy - vt - vcm - idd
    set tr [meas::first_above $t $rdy [expr {$vdd / 2}]]
    set cmf [meas::mean $t $cm [expr {$tend - 0.2e-6}] $tend]
    set vtf [meas::mean $t $vt [expr {$tend - 0.2e-6}] $tend]
    set vcmf [meas::mean $t $vcm [expr {$tend - 0.2e-6}] $tend]

    # CM error at ready: the worst node pair
    set errs {}
    foreach name {a1 b1 a2 out} v [list $cm0 $cm1 $cm2 $cm] {
        set final [meas::mean $t $v [expr {$tend - 0.2e-6}] $tend]
        set err [expr {abs([meas::interp $t $v $tr] - $final) * 1e3}]
        bench::note cm_err_at_ready_${name}_mv $err
        lappend errs $err
    }
    bench::figure cm_err_at_ready_mv [meas::worst_max $errs]
    bench::figure vtune_err_at_ready_mv [expr {abs([meas::interp $t $vt $tr] - $vtf) * 1e3}]
    bench::figure p_mw [expr {$vdd * [meas::mean $t $idd [expr {$tend - 0.5e-6}] $tend] * 1e3}]
    bench::figure ipd_ua [expr {[meas::mean $t $idd 0.6e-6 0.9e-6] * 1e6}]
    bench::note cm_final_err_mv [expr {($cmf - $vcmf) * 1e3}]
    bench::note t_ready_us [expr {($tr - $ten) * 1e6}]
    bench::note code $code
    if {abs($cmf - $vcmf) <= 0.030} {
        set tcm [meas::settle_time $t $cm $cmf 0.010 $ten]
        bench::figure t_wake_us [expr {max($tr - $ten, $tcm) * 1e6}]
    } else {
        puts "note: final output CM [format %.4f $cmf] V is not within 30 mV of VCM [format %.4f $vcmf] V: no t_wake_us"
    }
}
