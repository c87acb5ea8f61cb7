# ==================================================================================================
# cmstep.tcl: common-mode loop steps at the trimmed code
# ==================================================================================================

source [file join [pwd] tcl trim.tcl]

namespace eval ::cmstep {
    # Node pairs and the VTUNE line, each with its step time (s); a step is read until the next.
    # The steps are 0.5 us apart and VTUNE's window is 0.6 us, because at tt and ss_cold every
    # node pair was within 5 uV of its final value 0.16 us after a pair's step and VTUNE 0.36 us
    # after its own, so the 0.15 us tail that gives the final value starts on a settled circuit.
    variable pairs {
        a1  xdut.xbq1.ap xdut.xbq1.an 0.3e-6
        b1  xdut.b1p     xdut.b1n     0.8e-6
        a2  xdut.xbq2.ap xdut.xbq2.an 1.3e-6
        out outp         outn         1.8e-6
    }
    variable t_vtune  2.3e-6
    variable t_end    2.9e-6
    variable tail     0.15e-6
    variable i_cm     2e-6
    variable i_tune   0.2e-6
    variable vcm_band 10e-3
}

bench::main {
    # a filter that no code trims (a node pair latched) is still stepped, at the typical code
    if {[catch {trim::search} res]} {
        puts "note: trim found no code: $res"
        set code $::trim::start
    } else {
        lassign $res code fc
    }
    set L [bench::deck "cmstep at code $code" -code $code]

    # CM current steps, 1 ns edges, the same current into both sides of a pair
    set saves {}
    foreach {name p n ts} $::cmstep::pairs {
        set te [expr {$ts + 1e-9}]
        lappend L "IS${name}P 0 $p pwl(0 0 $ts 0 $te $::cmstep::i_cm)"
        lappend L "IS${name}N 0 $n pwl(0 0 $ts 0 $te $::cmstep::i_cm)"
        lappend saves "v($p)" "v($n)"
    }
    set ts $::cmstep::t_vtune
    # VTUNE step: 2 % more current into the string, so the driver follows a step of its tap
    lappend L "ISVT 0 xdut.itune pwl(0 0 $ts 0 [expr {$ts + 1e-9}] $::cmstep::i_tune)"
    lappend L ".save [join $saves] v(xdut.vtune) v(vcm)"

    # from the operating point: the macro is settled before the first step
    lappend L ".control" "tran 1n $::cmstep::t_end 0 2n"
    set vecs {}
    foreach {name p n ts} $::cmstep::pairs {
        lappend L "let cm_$name = (v($p)+v($n))/2"
        lappend vecs cm_$name
    }
    lappend L "wrdata cmstep.tran [join $vecs] v(xdut.vtune) v(vcm)" "echo bench-done" ".endc"
    bench::run cmstep $L

    set cols [meas::read_table [file join [bench::dir] cmstep.tran]]
    set t [lindex $cols 0]
    set vcm [lindex $cols end]
    set ends {}
    foreach {- - - ts} [lrange $::cmstep::pairs 4 end] {lappend ends $ts}
    lappend ends $::cmstep::t_vtune
    set tail $::cmstep::tail

    # node pairs: CM against VCM before the step, overshoot and settled shift
    set overshoots {}
    set shifts {}
    set off {}
    set k 1
    foreach {name p n ts} $::cmstep::pairs te $ends {
        set v [lindex $cols $k]
        incr k 2
        set t0 [expr {$ts - $tail}]
        set error_mv [expr {([meas::mean $t $v $t0 $ts] - [meas::mean $t $vcm $t0 $ts]) * 1e3}]
        bench::note cm_err_${name}_mv $error_mv
        if {abs($error_mv) > $::cmstep::vcm_band * 1e3} {lappend off $name}
        lassign [meas::step_response $t $v $ts $te $tail] os step
        set shift [expr {abs($step) * 1e3 / ($::cmstep::i_cm * 1e6)}]
        bench::note overshoot_${name}_pct $os
        bench::note cm_shift_${name}_mv_per_ua $shift
        lappend overshoots $os
        lappend shifts $shift
    }

    # VTUNE step
    set ts $::cmstep::t_vtune
    lassign [meas::step_response $t [lindex $cols $k] $ts $::cmstep::t_end $tail] os step
    bench::note vtune_step_mv [expr {$step * 1e3}]

    # An overshoot or a shift read on a pair away from VCM would judge another operating point,
    # where devices in triode hold the CM: no figure.
    if {[llength $off]} {
        puts "note: no overshoot_pct or cm_shift_mv_per_ua figure: CM of [join $off {, }] more than\
            [format %g [expr {$::cmstep::vcm_band * 1e3}]] mV from VCM before its step"
    } else {
        bench::figure overshoot_pct [meas::worst_max $overshoots]
        bench::figure cm_shift_mv_per_ua [meas::worst_max $shifts]
    }
    bench::figure vtune_overshoot_pct $os
    bench::note code $code
}
