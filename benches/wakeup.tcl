# ==================================================================================================
# wakeup.tcl: wake-up from power-down by the sequencer
# ==================================================================================================

source [file join [pwd] tcl trim.tcl]
bench::main {
    lassign [trim::search] code fc
    set vdd [bench::vdd]
    # the final window ends 2.5 us after en, past the slow CM and VTUNE tails at ss_cold
    set ten 1.0e-6; set tend 3.5e-6
    # the supply ramps in 50 ns; the macro is in power-down until en
    set L [bench::deck "wakeup at code $code" -code $code -enable seq -supply "pwl(0 0 50n $vdd)"]
    lappend L "VENA en_a 0 pwl(0 0 $ten 0 [expr {$ten + 200e-12}] $vdd)"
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
    lappend L ".save [join $saves] v(ready) v(vcm) v(xdut.vtune) i(vdd) v(bias_en) v(cm_hold)"
    # steps of at most 2 ns: the settling figures read as with 1 ns steps, in about half the time
    lappend L ".control" "tran 1n $tend 0 2n uic" {*}$lets "let idd = -i(vdd)"
    lappend L "wrdata wakeup.tran cm0 cm1 cm2 cm3 v(ready) v(xdut.vtune) v(vcm) idd v(bias_en) v(cm_hold)" "echo bench-done" ".endc"
    bench::run wakeup $L
    lassign [meas::read_table [file join [bench::dir] wakeup.tran]] t cm0 - cm1 - cm2 - cm - rdy - vt - vcm - idd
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
