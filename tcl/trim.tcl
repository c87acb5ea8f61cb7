# ==================================================================================================
# trim.tcl: the trim search and the Butterworth deviation
# ==================================================================================================

source [file join [file dirname [info script]] bench.tcl]

namespace eval ::trim {
    variable target 10e6
    variable step   0.026
    variable cache

    # the typical corner's code, as the macro netlist holds it for the mismatch deck
    proc typical_code {} {
        set f [open [file join $::bench::root netlist mentune.spice]]
        set text [read $f]
        close $f
        if {![regexp -line {^\.param mentune_tt_code = (\d+)$} $text -> code]} {
            error "trim: netlist/mentune.spice sets no mentune_tt_code"
        }
        return $code
    }
    variable start [typical_code]
}

# AC response of the macro at CODE for each input CM offset in DCMS, over SWEEP (the arguments
# of ngspice's ac); returns a list of {freqs magdb} pairs, one per offset. Also checks that the
# bias chain started (VTUNE up) at the first offset. Every code runs in one ngspice session
# (trim.sp), which alters the code pins and the input CM.
proc ::trim::ac {code {dcms {0}} {sweep "dec 40 1k 100meg"}} {
    # one file set per code and set of offsets: ac_code8.0.ac, ac_code8_cm-0.02_0.02.0.ac, ...
    set name ac_code$code[expr {$dcms eq {0} ? "" : "_cm[join $dcms _]"}]
    set C [select $code]
    set k 0
    foreach dcm $dcms {
        lappend C "alter @vip\[dc\] = $dcm" "alter @vin\[dc\] = $dcm"
        lappend C "ac $sweep" "let h = db(v(outp)-v(outn))" "wrdata $name.$k.ac h"
        # the bias levels from the AC's own operating point (keepopinfo), so no second one is solved
        if {$k == 0} {lappend C "setplot previous" "print v(vcm) v(xdut.vtune)"}
        incr k
    }
    set out [bench::session_do trim $C]
    set vt [bench::value $out v(xdut.vtune)]
    set vcm [bench::value $out v(vcm)]
    if {$vt < 0.3 || $vcm < 0.3} {
        error "trim: the bias chain did not start at code $code (VTUNE $vt V, VCM $vcm V)"
    }
    set res {}
    for {set i 0} {$i < $k} {incr i} {
        lassign [meas::read_table [file join [bench::dir] $name.$i.ac]] f h
        lappend res [list $f $h]
    }
    return $res
}

# The session's commands that set CODE on the code pins and the nominal input CM. The session
# (the macro with its AC input, as every AC and .noise bench drives it) starts at the first call,
# and again after a batch run of the bench has ended it.
proc ::trim::select {code} {
    if {![bench::session_exists trim]} {
        set L [bench::deck "trim AC" -code $code -inp {{ac 0.5}} -inn {{ac -0.5}}]
        # KLU: each AC run's operating point in two thirds of Sparse's time (not for transients)
        lappend L ".option klu" ".option keepopinfo"
        bench::session_open trim $L
    }
    set vdd [bench::vdd]
    set C {}
    for {set b 0} {$b < 5} {incr b} {
        lappend C "alter @vt$b\[dc\] = [expr {(($code >> $b) & 1) * $vdd}]"
    }
    lappend C "alter @vip\[dc\] = 0" "alter @vin\[dc\] = 0"
    return $C
}

# Response {F H} at CODE, at the nominal input CM; each code is simulated once per search.
proc ::trim::response {code} {
    variable cache
    if {![info exists cache($code)]} {
        set cache($code) [lindex [ac $code] 0]
    }
    return $cache($code)
}

# Cutoff (Hz) at CODE, at the nominal input CM.
proc ::trim::fc {code} {
    lassign [response $code] f h
    return [meas::cross_3db $f $h]
}

# The search: returns {code fc}. It starts at the typical code, jumps by the code count that the
# measured cutoff asks for (steps of about 2.6 % in g), then walks one code at a time until two
# neighbouring codes bracket the target; the nearer in log frequency wins. A corner usually
# needs three or four AC runs, where a bisection over 0..31 needed seven or eight.
proc ::trim::search {} {
    variable target
    variable cache
    variable start
    variable step
    array unset cache
    set code $start
    set jump [expr {round(log($target / [fc $code]) / log(1.0 + $step))}]
    set code [expr {max(0, min(31, $code + $jump))}]
    if {[fc $code] < $target} {
        while {$code < 31 && [fc [expr {$code + 1}]] < $target} {incr code}
        if {$code == 31} {return [list 31 [fc 31]]}
        set lo $code; set hi [expr {$code + 1}]
    } else {
        while {$code > 0 && [fc [expr {$code - 1}]] >= $target} {incr code -1}
        if {$code == 0} {return [list 0 [fc 0]]}
        set lo [expr {$code - 1}]; set hi $code
    }
    set elo [expr {abs(log([fc $lo] / $target))}]
    set ehi [expr {abs(log([fc $hi] / $target))}]
    set code [expr {$elo <= $ehi ? $lo : $hi}]
    return [list $code [fc $code]]
}

# Worst deviation (dB, signed) of the response {F H} from the ideal fourth-order Butterworth of
# the same cutoff, over FMIN..FMAX, the response taken relative to its first (lowest) point.
proc ::trim::butterworth_dev {f h fc {fmin 100e3} {fmax 10e6}} {
    set h0 [lindex $h 0]
    set worst 0.0
    foreach fi $f hi $h {
        if {$fi < $fmin || $fi > $fmax} continue
        set ideal [expr {-10.0 * log10(1.0 + pow($fi / $fc, 8))}]
        set d [expr {$hi - $h0 - $ideal}]
        if {abs($d) > abs($worst)} {set worst $d}
    }
    return $worst
}
