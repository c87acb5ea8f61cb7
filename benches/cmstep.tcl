# ==================================================================================================
# cmstep.tcl: common-mode loop steps at the trimmed code
# ==================================================================================================

source [file join [pwd] tcl trim.tcl]

namespace eval ::cmstep {
    # node pairs and the VTUNE line, each with its step time (s)
    variable pairs {
        a1  xdut.xbq1.ap xdut.xbq1.an 0.6e-6
        b1  xdut.b1p     xdut.b1n     1.4e-6
        a2  xdut.xbq2.ap xdut.xbq2.an 2.2e-6
        out outp         outn         3.0e-6
    }
    variable t_vtune  3.8e-6
    variable t_end    4.65e-6
    variable window   0.8e-6
    variable tail     0.15e-6
    variable i_cm     2e-6
    variable i_tune   0.2e-6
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
    lappend L ".save [join $saves] v(xdut.vtune)"

    # from the operating point: the macro is settled before the first step
    lappend L ".control" "tran 1n $::cmstep::t_end 0 1n"
    set vecs {}
    foreach {name p n ts} $::cmstep::pairs {
        lappend L "let cm_$name = (v($p)+v($n))/2"
        lappend vecs cm_$name
    }
    lappend L "wrdata cmstep.tran [join $vecs] v(xdut.vtune)" "echo bench-done" ".endc"
    bench::run cmstep $L

    set cols [meas::read_table [file join [bench::dir] cmstep.tran]]
    set t [lindex $cols 0]
    set overshoots {}
    set shifts {}
    set k 1
    foreach {name p n ts} $::cmstep::pairs {
        set v [lindex $cols $k]
        incr k 2
        lassign [meas::step_response $t $v $ts [expr {$ts + $::cmstep::window}] $::cmstep::tail] os step
        set shift [expr {abs($step) * 1e3 / ($::cmstep::i_cm * 1e6)}]
        bench::note overshoot_${name}_pct $os
        bench::note cm_shift_${name}_mv_per_ua $shift
        lappend overshoots $os
        lappend shifts $shift
    }
    set v [lindex $cols $k]
    set ts $::cmstep::t_vtune
    lassign [meas::step_response $t $v $ts [expr {$ts + $::cmstep::window}] $::cmstep::tail] os step
    bench::note overshoot_vtune_pct $os
    bench::note vtune_step_mv [expr {$step * 1e3}]
    lappend overshoots $os

    bench::figure overshoot_pct [meas::worst_max $overshoots]
    bench::figure cm_shift_mv_per_ua [meas::worst_max $shifts]
    bench::note code $code
}
