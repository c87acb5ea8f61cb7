# ==================================================================================================
# meas.test: tcltest cases of tcl/meas.tcl
# ==================================================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl meas.tcl]
set cases [file join $here cases]

# "ok" if GOT is within the relative tolerance REL of WANT, else a line saying by how much not.
proc near {got want rel} {
    if {abs($got - $want) <= $rel * abs($want)} {return ok}
    return "got $got, want $want within [expr {100.0 * $rel}] %"
}

# "ok" if GOT is within ABS of WANT.
proc near_abs {got want abs} {
    if {abs($got - $want) <= $abs} {return ok}
    return "got $got, want $want +- $abs"
}

set PI [expr {acos(-1.0)}]

# ---- Signals with a known answer --------------------------------------------------------------

# Fourth-order Butterworth magnitude in dB, |H|^2 = 1/(1+(f/fc)^8), plus GAINDB, on a log grid of
# PERDEC points a decade from F0 (not aligned to fc, so the crossing is interpolated).
proc butter4 {fc gaindb {f0 1.03e6} {perdec 20} {decades 2}} {
    set f {}
    set m {}
    for {set k 0} {$k <= $perdec * $decades} {incr k} {
        set fk [expr {$f0 * pow(10.0, double($k) / $perdec)}]
        lappend f $fk
        lappend m [expr {$gaindb - 10.0 * log10(1.0 + pow($fk / $fc, 8))}]
    }
    return [list $f $m]
}

# Two tones of 50 mV at 4 and 4.5 MHz, IM3 products of 0.5 mV at 3.5 MHz and 0.3 mV at 5 MHz, on a
# 0.9 V common mode, sampled from 0 to 3 us with random steps of 0.2 to 1 ns (seeded).
proc two_tone {} {
    expr {srand(20240611)}
    set tones {{4.0e6 50e-3 0.3} {4.5e6 50e-3 1.1} {3.5e6 0.5e-3 2.0} {5.0e6 0.3e-3 -0.7}}
    set t {}
    set v {}
    set tk 0.0
    for {set k 0} {$k < 100000 && $tk <= 3e-6} {incr k} {
        set x 0.9
        foreach tone $tones {
            lassign $tone f a ph
            set x [expr {$x + $a * sin(2.0 * $::PI * $f * $tk + $ph)}]
        }
        lappend t $tk
        lappend v $x
        set tk [expr {$tk + 0.2e-9 + 0.8e-9 * rand()}]
    }
    return [list $t $v]
}

# Exponential edge from V0 to V1 with time constant TAU starting at TS, 1 ns steps, 0 to 2 us.
proc exp_edge {v0 v1 tau ts} {
    set t {}
    set v {}
    for {set k 0} {$k <= 2000} {incr k} {
        set tk [expr {$k * 1e-9}]
        lappend t $tk
        lappend v [expr {$tk <= $ts ? $v0 : $v1 + ($v0 - $v1) * exp(-($tk - $ts) / $tau)}]
    }
    return [list $t $v]
}

# Step response of a second-order low-pass (natural frequency FN, damping ZETA) from V0 to V1
# starting at TS; 0.5 ns steps, 0 to 2 us.
proc step2 {v0 v1 fn zeta ts} {
    set wn [expr {2.0 * $::PI * $fn}]
    set wd [expr {$wn * sqrt(1.0 - $zeta * $zeta)}]
    set phi [expr {acos($zeta)}]
    set t {}
    set v {}
    for {set k 0} {$k <= 4000} {incr k} {
        set tk [expr {$k * 0.5e-9}]
        set u [expr {$tk - $ts}]
        set y [expr {$u <= 0 ? 0.0 :
                     1.0 - exp(-$zeta * $wn * $u) / sqrt(1.0 - $zeta * $zeta) * sin($wd * $u + $phi)}]
        lappend t $tk
        lappend v [expr {$v0 + ($v1 - $v0) * $y}]
    }
    return [list $t $v]
}

# ---- cross_3db --------------------------------------------------------------------------------

test cross_3db-1 {Butterworth 4th order, fc = 10 MHz: -3 dB at 10 MHz within 0.2 %} -body {
    lassign [butter4 10e6 0.0] f m
    near [meas::cross_3db $f $m] 10e6 0.002
} -result ok

test cross_3db-2 {Butterworth 4th order, fc = 7 MHz: -3 dB at 7 MHz within 0.2 %} -body {
    lassign [butter4 7e6 0.0] f m
    near [meas::cross_3db $f $m] 7e6 0.002
} -result ok

test cross_3db-3 {the reference defaults to the first point: a 6 dB gain moves nothing} -body {
    lassign [butter4 10e6 6.0] f m
    near [meas::cross_3db $f $m] 10e6 0.002
} -result ok

test cross_3db-4 {an explicit REFDB of 0 dB on a 0 dB filter: 10 MHz} -body {
    lassign [butter4 10e6 0.0] f m
    near [meas::cross_3db $f $m 0.0] 10e6 0.002
} -result ok

test cross_3db-5 {an explicit REFDB of -3 dB finds the -6 dB point instead} -body {
    lassign [butter4 10e6 0.0] f m
    # The level is REFDB - 3 = -6 dB: |H|^2 = 10^-0.6, so (f/fc)^8 = 10^0.6 - 1.
    set f6 [expr {10e6 * pow(pow(10.0, 0.6) - 1.0, 0.125)}]
    near [meas::cross_3db $f $m -3.0] $f6 0.002
} -result ok

# The same two filters on the grid of an AC bench with 100 points a decade. (At 20 points a
# decade, cases 1 to 4, the dB curve's bend near fc puts a straight line in log10(f) 0.6 % low.)
test cross_3db-1b {Butterworth 4th order, fc = 10 MHz, 100 points a decade: 10 MHz within 0.2 %} -body {
    lassign [butter4 10e6 0.0 1.03e6 100] f m
    near [meas::cross_3db $f $m] 10e6 0.002
} -result ok

test cross_3db-2b {Butterworth 4th order, fc = 7 MHz, 100 points a decade: 7 MHz within 0.2 %} -body {
    lassign [butter4 7e6 0.0 1.03e6 100] f m
    near [meas::cross_3db $f $m] 7e6 0.002
} -result ok

test cross_3db-6 {a response that starts below REFDB-3 is an error} -body {
    lassign [butter4 10e6 0.0] f m
    meas::cross_3db $f $m 10.0
} -returnCodes error -match glob -result {meas: *starts below*}

test cross_3db-7 {a response that never falls 3 dB is an error} -body {
    lassign [butter4 100e6 0.0 1e6 20 1] f m
    meas::cross_3db $f $m
} -returnCodes error -match glob -result {meas: *never falls*}

test cross_3db-8 {frequencies not strictly increasing are an error} -body {
    meas::cross_3db {1e6 2e6 2e6 3e6} {0 -1 -5 -9}
} -returnCodes error -match glob -result {meas: *strictly increasing*}

# ---- dft_amp ----------------------------------------------------------------------------------

set tt [two_tone]

test dft_amp-1 {two-tone: 50 mV at 4 MHz within 1 %} -body {
    lassign $tt t v
    near [meas::dft_amp $t $v 4.0e6 0.5e-6 2.5e-6] 50e-3 0.01
} -result ok

test dft_amp-2 {two-tone: 50 mV at 4.5 MHz within 1 %} -body {
    lassign $tt t v
    near [meas::dft_amp $t $v 4.5e6 0.5e-6 2.5e-6] 50e-3 0.01
} -result ok

test dft_amp-3 {IM3 at 3.5 MHz: 0.5 mV (-40 dBc) within 1 %} -body {
    lassign $tt t v
    near [meas::dft_amp $t $v 3.5e6 0.5e-6 2.5e-6] 0.5e-3 0.01
} -result ok

test dft_amp-4 {IM3 at 5 MHz: 0.3 mV (-44.4 dBc) within 1 %} -body {
    lassign $tt t v
    near [meas::dft_amp $t $v 5.0e6 0.5e-6 2.5e-6] 0.3e-3 0.01
} -result ok

test dft_amp-5 {a bin with no tone (6 MHz) reads below 10 uV} -body {
    lassign $tt t v
    expr {[meas::dft_amp $t $v 6.0e6 0.5e-6 2.5e-6] < 10e-6}
} -result 1

test dft_amp-6 {the DC of 0.9 V does not leak into a tone's bin with N = 1000} -body {
    lassign $tt t v
    near [meas::dft_amp $t $v 4.0e6 0.5e-6 2.5e-6 1000] 50e-3 0.01
} -result ok

test dft_amp-7 {a window of 8.4 cycles of 4 MHz is an error} -body {
    lassign $tt t v
    meas::dft_amp $t $v 4.0e6 0.5e-6 2.6e-6
} -returnCodes error -match glob -result {meas: *whole number*}

test dft_amp-8 {a window of 9.00225 cycles of 4.5 MHz (off by more than 1e-3) is an error} -body {
    lassign $tt t v
    meas::dft_amp $t $v 4.5e6 0.5e-6 [expr {0.5e-6 + 9.00225 / 4.5e6}]
} -returnCodes error -match glob -result {meas: *whole number*}

test dft_amp-9 {a window that runs past the last sample is an error} -body {
    lassign $tt t v
    meas::dft_amp $t $v 4.0e6 1.5e-6 3.5e-6
} -returnCodes error -match glob -result {meas: *outside*}

# ---- settle_time ------------------------------------------------------------------------------

set ln100 [expr {100e-9 * log(100.0)}]

test settle_time-1 {rising exponential, tau 100 ns from 200 ns, 1 % band: 460.5 ns after T0} -body {
    lassign [exp_edge 0.0 1.0 100e-9 200e-9] t v
    near [meas::settle_time $t $v 1.0 0.01 200e-9] $ln100 0.001
} -result ok

test settle_time-2 {falling exponential, 1 V to 0, same edge: 460.5 ns after T0} -body {
    lassign [exp_edge 1.0 0.0 100e-9 200e-9] t v
    near [meas::settle_time $t $v 0.0 0.01 200e-9] $ln100 0.001
} -result ok

test settle_time-3 {T0 defaults to the first sample: 660.5 ns} -body {
    lassign [exp_edge 0.0 1.0 100e-9 200e-9] t v
    near [meas::settle_time $t $v 1.0 0.01] [expr {200e-9 + $ln100}] 0.001
} -result ok

test settle_time-4 {a 0.1 % band: 100 ns * ln(1000) = 690.8 ns} -body {
    lassign [exp_edge 0.0 1.0 100e-9 200e-9] t v
    near [meas::settle_time $t $v 1.0 0.001 200e-9] [expr {100e-9 * log(1000.0)}] 0.001
} -result ok

test settle_time-5 {a signal stuck at the final value from t = 0 is an error} -body {
    lassign [exp_edge 1.0 1.0 100e-9 200e-9] t v
    meas::settle_time $t $v 1.0 0.01 200e-9
} -returnCodes error -match glob -result {meas: *no transition*}

test settle_time-6 {an edge to 0.9 V never reaches 1 V +- 1 %: an error} -body {
    lassign [exp_edge 0.0 0.9 100e-9 200e-9] t v
    meas::settle_time $t $v 1.0 0.01 200e-9
} -returnCodes error -match glob -result {meas: *never settles*}

test settle_time-7 {settled before T0 (out of band only before it): 0} -body {
    lassign [exp_edge 0.0 1.0 100e-9 200e-9] t v
    meas::settle_time $t $v 1.0 0.01 1e-6
} -result 0.0

# ---- overshoot_pct ----------------------------------------------------------------------------

# Overshoot of a second-order step: 100 exp(-pi zeta / sqrt(1 - zeta^2)) = 16.303 % at zeta 0.5.
set os05 [expr {100.0 * exp(-$PI * 0.5 / sqrt(0.75))}]

test overshoot_pct-1 {rising step 0.2 V to 1 V, zeta 0.5: 16.3 %} -body {
    lassign [step2 0.2 1.0 10e6 0.5 100e-9] t v
    near [meas::overshoot_pct $t $v 100e-9] $os05 0.002
} -result ok

test overshoot_pct-2 {falling step 1 V to 0.2 V, zeta 0.5: 16.3 %} -body {
    lassign [step2 1.0 0.2 10e6 0.5 100e-9] t v
    near [meas::overshoot_pct $t $v 100e-9] $os05 0.002
} -result ok

test overshoot_pct-3 {the check value: 16.3 % at zeta 0.5} -body {
    near $os05 16.303 0.001
} -result ok

test overshoot_pct-4 {a first-order edge does not overshoot: 0} -body {
    lassign [exp_edge 0.0 1.0 100e-9 200e-9] t v
    meas::overshoot_pct $t $v 200e-9
} -result 0.0

test overshoot_pct-5 {a flat signal is an error} -body {
    lassign [exp_edge 0.9 0.9 100e-9 200e-9] t v
    meas::overshoot_pct $t $v 200e-9
} -returnCodes error -match glob -result {meas: *no step*}

# ---- step_response ----------------------------------------------------------------------------

test step_response-1 {CM step of +5 mV, zeta 0.5: 16.3 % and +5 mV} -body {
    lassign [step2 0.9 0.905 10e6 0.5 300e-9] t v
    lassign [meas::step_response $t $v 300e-9 2e-6 0.2e-6] os step
    list [near $os $os05 0.002] [near $step 0.005 0.001]
} -result {ok ok}

test step_response-2 {the same step falling: 16.3 % and -5 mV} -body {
    lassign [step2 0.905 0.9 10e6 0.5 300e-9] t v
    lassign [meas::step_response $t $v 300e-9 2e-6 0.2e-6] os step
    list [near $os $os05 0.002] [near $step -0.005 0.001]
} -result {ok ok}

test step_response-3 {a first-order edge of 1 V: no overshoot, step 1 V} -body {
    lassign [exp_edge 0.0 1.0 50e-9 400e-9] t v
    lassign [meas::step_response $t $v 400e-9 2e-6 0.2e-6] os step
    list [expr {$os < 1e-6}] [near $step 1.0 1e-4]
} -result {1 ok}

test step_response-4 {a slow tail (tau 1 us) still moving at the window's end is an error} -body {
    lassign [exp_edge 0.0 1.0 1e-6 400e-9] t v
    meas::step_response $t $v 400e-9 2e-6 0.2e-6
} -returnCodes error -match glob -result {meas: not settled*}

test step_response-5 {a signal still drifting before the step is an error} -body {
    lassign [exp_edge 0.0 1.0 100e-9 0.0] t v
    meas::step_response $t $v 300e-9 2e-6 0.2e-6
} -returnCodes error -match glob -result {meas: not steady*}

test step_response-6 {a flat signal is an error} -body {
    lassign [exp_edge 0.9 0.9 100e-9 200e-9] t v
    meas::step_response $t $v 400e-9 2e-6 0.2e-6
} -returnCodes error -match glob -result {meas: no step*}

test step_response-7 {a tail longer than the window is an error} -body {
    lassign [exp_edge 0.0 1.0 50e-9 400e-9] t v
    meas::step_response $t $v 400e-9 0.5e-6 0.2e-6
} -returnCodes error -match glob -result {meas: TAIL*}

# ---- noise_shares -----------------------------------------------------------------------------

test noise_shares-1 {3 and 4 uV: 36 % and 64 %, nothing in other} -body {
    set s [meas::noise_shares {xa.m1 3e-6 xb.m2 4e-6} {input *.m1 output *.m2}]
    list [near [dict get $s input] 36.0 1e-9] [near [dict get $s output] 64.0 1e-9] [dict get $s other]
} -result {ok ok 0.0}

test noise_shares-2 {the same contributions in the other order} -body {
    set s [meas::noise_shares {xb.m2 4e-6 xa.m1 3e-6} {input *.m1 output *.m2}]
    list [near [dict get $s input] 36.0 1e-9] [near [dict get $s output] 64.0 1e-9]
} -result {ok ok}

test noise_shares-3 {the first matching pattern takes a name, case aside; the rest is other} -body {
    set s [meas::noise_shares {XG1.MD1 1.0 xg1.m1p 1.0 rsrc 1.0 xg1.mdx 1.0} {deg *.md* pair *.m1*}]
    list [near [dict get $s deg] 50.0 1e-9] [near [dict get $s pair] 25.0 1e-9] [near [dict get $s other] 25.0 1e-9]
} -result {ok ok ok}

test noise_shares-4 {no contributions is an error} -body {
    meas::noise_shares {} {input *}
} -returnCodes error -match glob -result {meas: no noise*}

test noise_shares-5 {a garbled value is an error} -body {
    meas::noise_shares {xa.m1 abc} {input *}
} -returnCodes error -match glob -result {meas: *}

test noise_shares-6 {an odd pattern list is an error} -body {
    meas::noise_shares {xa.m1 1e-6} {input}
} -returnCodes error -match glob -result {meas: patterns*}

# ---- regress and sigma ------------------------------------------------------------------------

# y = 2 + 3 x1 - 0.5 x2 exactly, on columns that are not aligned with each other
set x1 {0.1 0.4 -0.3 0.8 1.1 -0.7 0.25}
set x2 {1.0 -2.0 0.5 0.3 -1.2 2.2 0.9}
set yfit {}
foreach a $x1 b $x2 {lappend yfit [expr {2.0 + 3.0 * $a - 0.5 * $b}]}

test regress-1 {an exact plane: intercept 2, slopes 3 and -0.5} -body {
    lassign [meas::regress $yfit [list $x1 $x2]] c b1 b2
    list [near $c 2.0 1e-9] [near $b1 3.0 1e-9] [near $b2 -0.5 1e-9]
} -result {ok ok ok}

test regress-2 {the columns in the other order give the slopes in that order} -body {
    lassign [meas::regress $yfit [list $x2 $x1]] c b1 b2
    list [near $b1 -0.5 1e-9] [near $b2 3.0 1e-9]
} -result {ok ok}

test regress-3 {a constant column is an error} -body {
    meas::regress $yfit [list $x1 [lrepeat 7 1.0]]
} -returnCodes error -match glob -result {meas: singular*}

test regress-4 {fewer samples than coefficients is an error} -body {
    meas::regress {1 2 3} [list {1 2 3} {3 1 2}]
} -returnCodes error -match glob -result {meas: 3 samples*}

test regress-5 {a garbled value is an error} -body {
    meas::regress {1 2 x 4} [list {1 2 3 4}]
} -returnCodes error -match glob -result {meas: *}

test sigma-1 {sigma of 2 4 4 4 5 5 7 9 with n - 1: 2.138} -body {
    near [meas::sigma {2 4 4 4 5 5 7 9}] 2.13809 1e-5
} -result ok

test sigma-2 {the same values reversed} -body {
    near [meas::sigma {9 7 5 5 4 4 4 2}] 2.13809 1e-5
} -result ok

test sigma-3 {one value is an error} -body {
    meas::sigma {3}
} -returnCodes error -match glob -result {meas: sigma of 1*}

# ---- worst_max / worst_min --------------------------------------------------------------------

test worst-1 {worst_max of 9.95 10.07 9.81} -body {
    meas::worst_max {9.95 10.07 9.81}
} -result 10.07

test worst-2 {worst_max of the same values in the other order} -body {
    meas::worst_max {9.81 10.07 9.95}
} -result 10.07

test worst-3 {worst_min of -37.2 -41.5 -39.0} -body {
    meas::worst_min {-37.2 -41.5 -39.0}
} -result -41.5

test worst-4 {worst_min of the same values in the other order} -body {
    meas::worst_min {-39.0 -41.5 -37.2}
} -result -41.5

test worst-5 {worst_max of an empty list is an error} -body {
    meas::worst_max {}
} -returnCodes error -match glob -result {meas: *empty*}

test worst-6 {worst_min of an empty list is an error} -body {
    meas::worst_min {}
} -returnCodes error -match glob -result {meas: *empty*}

test worst-7 {worst_max of "abc" is an error} -body {
    meas::worst_max abc
} -returnCodes error -match glob -result {meas: *not a finite number*}

test worst-8 {worst_min of a list holding "abc" is an error} -body {
    meas::worst_min {1.0 abc 2.0}
} -returnCodes error -match glob -result {meas: *not a finite number*}

test worst-9 {NaN and Inf are errors} -body {
    list [catch {meas::worst_max {1 NaN}}] [catch {meas::worst_min {1 -Inf}}]
} -result {1 1}

test worst-10 {worst_abs of 0.8 -2.5 1.9: the negative one, as 2.5} -body {
    meas::worst_abs {0.8 -2.5 1.9}
} -result 2.5

test worst-11 {worst_abs of the same values in the other order} -body {
    meas::worst_abs {1.9 -2.5 0.8}
} -result 2.5

test worst-12 {worst_abs of -1.2 3.4 -3.3: the positive one} -body {
    list [meas::worst_abs {-1.2 3.4 -3.3}] [meas::worst_abs {-3.3 3.4 -1.2}]
} -result {3.4 3.4}

test worst-13 {worst_abs of an empty list is an error} -body {
    meas::worst_abs {}
} -returnCodes error -match glob -result {meas: *empty*}

test worst-14 {worst_abs of a list holding "abc" is an error} -body {
    meas::worst_abs {1.0 abc}
} -returnCodes error -match glob -result {meas: *not a finite number*}

# ---- read_table and interp --------------------------------------------------------------------

test read_table-1 {ngspice wrdata with wr_singlescale and wr_vecnames: 3 columns, 65 rows} -body {
    set c [meas::read_table [file join $cases wrdata_rc_singlescale.txt]]
    list [llength $c] [llength [lindex $c 0]] [expr {[lindex $c 0 end] == 6e-9}] [lindex $c 2 end]
} -result {3 65 1 0.988468646}

test read_table-2 {ngspice wrdata in x y pairs: 4 columns, the two x columns equal} -body {
    set c [meas::read_table [file join $cases wrdata_rc_pairs.txt]]
    list [llength $c] [llength [lindex $c 0]] [expr {[lindex $c 0] eq [lindex $c 2]}]
} -result {4 20 1}

test read_table-3 {a missing file is an error} -body {
    meas::read_table [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {meas: cannot read*}

test read_table-4 {a non-numeric field is an error} -body {
    meas::read_table [file join $cases garbled.txt]
} -returnCodes error -match glob -result {meas: *line 3*not a finite number*}

test read_table-5 {a ragged row is an error} -body {
    meas::read_table [file join $cases ragged.txt]
} -returnCodes error -match glob -result {meas: *line 3: 3 fields, expected 2}

test read_table-6 {a NaN field is an error} -body {
    meas::read_table [file join $cases nan_field.txt]
} -returnCodes error -match glob -result {meas: *not a finite number*}

test read_table-7 {a file of names and no data is an error} -body {
    meas::read_table [file join $cases header_only.txt]
} -returnCodes error -match glob -result {meas: *no data}

test interp-1 {v(in) of the wrdata file at 1.5 ns (middle of its 1 ns ramp): 0.5} -body {
    lassign [meas::read_table [file join $cases wrdata_rc_singlescale.txt]] t vin
    near [meas::interp $t $vin 1.5e-9] 0.5 1e-9
} -result ok

test interp-2 {interp at the end points returns the end samples} -body {
    list [meas::interp {0 1 2} {5 7 4} 0] [meas::interp {0 1 2} {5 7 4} 2]
} -result {5.0 4.0}

test interp-3 {interp on a falling segment: 5.5 at 1.5} -body {
    meas::interp {0 1 2} {5 7 4} 1.5
} -result 5.5

test interp-4 {interp above the range is an error} -body {
    meas::interp {0 1 2} {5 7 4} 2.5
} -returnCodes error -match glob -result {meas: *outside*}

test interp-5 {interp below the range is an error} -body {
    meas::interp {0 1 2} {5 7 4} -0.1
} -returnCodes error -match glob -result {meas: *outside*}

test interp-6 {lists of unequal length are an error} -body {
    meas::interp {0 1 2} {5 7} 1
} -returnCodes error -match glob -result {meas: *unequal length*}

test interp-7 {a single point is an error} -body {
    meas::interp {0} {5} 0
} -returnCodes error -match glob -result {meas: *fewer than 2*}

test interp-8 {time not strictly increasing is an error} -body {
    meas::interp {0 1 1 2} {5 7 8 4} 1.5
} -returnCodes error -match glob -result {meas: *strictly increasing*}

# ---- resample and fmt -------------------------------------------------------------------------

test resample-1 {4 points of a ramp over [0, 2): 0 0.5 1 1.5 (T1 itself is not taken)} -body {
    meas::resample {0 1 2 3} {0 1 2 3} 0 2 4
} -result {0.0 0.5 1.0 1.5}

test resample-2 {a window outside the samples is an error} -body {
    meas::resample {0 1 2 3} {0 1 2 3} 1 4 4
} -returnCodes error -match glob -result {meas: *outside*}

test fmt-1 {a figure line with %.6g} -body {
    list [meas::fmt fc_mhz 10.0] [meas::fmt t_us 1.23456789e-9]
} -result {{fc_mhz = 10} {t_us = 1.23457e-09}}

test fmt-2 {a non-numeric figure is an error} -body {
    meas::fmt fc_mhz abc
} -returnCodes error -match glob -result {meas: *}

# ---- first_above and mean (wake-up benches) ----------------------------------------------------
test first_above-1 {a ramp 0..1 V over 0..1 us crosses 0.9 V at 0.9 us} -body {
    near [meas::first_above {0 1e-6 2e-6} {0 1 1} 0.9] 0.9e-6 1e-9
} -result ok
test first_above-2 {a falling edge has no upward crossing: error} -body {
    meas::first_above {0 1e-6 2e-6} {1 0 0} 0.5
} -returnCodes error -match glob -result {*rising edge*}
test first_above-3 {a flat, stuck signal never crosses: error} -body {
    meas::first_above {0 1e-6 2e-6} {0.2 0.2 0.2} 0.9
} -returnCodes error -match glob -result {*never rises*}
test mean-1 {mean of a ramp 0..2 over 0..2 is 1; of its second half 1.5} -body {
    list [near [meas::mean {0 1 2} {0 1 2} 0 2] 1.0 1e-12] [near [meas::mean {0 1 2} {0 1 2} 1 2] 1.5 1e-12]
} -result {ok ok}
test mean-2 {a window outside the samples or empty is an error} -body {
    meas::mean {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {*outside*}
test mean-3 {an empty window is an error} -body {
    meas::mean {0 1 2} {0 1 2} 1 1
} -returnCodes error -match glob -result {*empty window*}


# ---- unwrap_deg, crossings and loop_margin (CM loop bench) -------------------------------------

# Loop gain A / ((1 + jf/p1)(1 + jf/p2)...) on a log grid of PERDEC points a decade from F0 to F1,
# as {f re im}.
proc pole_loop {a poles {f0 1e3} {f1 1e9} {perdec 40}} {
    set f {}; set re {}; set im {}
    set n [expr {round($perdec * log10($f1 / $f0))}]
    for {set k 0} {$k <= $n} {incr k} {
        set fk [expr {$f0 * pow(10.0, double($k) / $perdec)}]
        set x [expr {double($a)}]; set y 0.0
        foreach p $poles {
            set u [expr {$fk / $p}]
            set d [expr {1.0 + $u * $u}]
            lassign [list [expr {($x + $y * $u) / $d}] [expr {($y - $x * $u) / $d}]] x y
        }
        lappend f $fk; lappend re $x; lappend im $y
    }
    return [list $f $re $im]
}

# Unity-gain frequency and phase margin of the same loop, solved exactly, as {ugf pm}.
proc pole_margin {a poles} {
    set lo 1.0; set hi 1e12
    for {set it 0} {$it < 200} {incr it} {
        set m [expr {sqrt($lo * $hi)}]
        set mag [expr {abs(double($a))}]
        foreach p $poles {set mag [expr {$mag / hypot(1.0, $m / $p)}]}
        if {$mag > 1.0} {set lo $m} else {set hi $m}
    }
    set pm 180.0
    foreach p $poles {set pm [expr {$pm - atan($m / $p) * 180.0 / $::PI}]}
    return [list $m $pm]
}

test unwrap_deg-1 {a phase that passes -180 deg keeps falling} -body {
    meas::unwrap_deg {-170 170 150 -160}
} -result {-170.0 -190.0 -210.0 -160.0}

test unwrap_deg-2 {a phase that passes +180 deg keeps rising} -body {
    meas::unwrap_deg {170 -170 -150 160}
} -result {170.0 190.0 210.0 160.0}

test unwrap_deg-3 {several whole turns between two points are taken out} -body {
    meas::unwrap_deg {10 735 -5}
} -result {10.0 15.0 -5.0}

test unwrap_deg-4 {an empty list is an error} -body {
    meas::unwrap_deg {}
} -returnCodes error -match glob -result {meas: *empty*}

test crossings-1 {a falling and a rising crossing of 0, interpolated in log10(f)} -body {
    set c [meas::crossings {1e3 1e4 1e5 1e6} {10 -10 -10 10} 0]
    list [llength $c] [near [lindex $c 0 0] [expr {sqrt(1e7)}] 1e-9] [lindex $c 0 1] \
        [near [lindex $c 1 0] [expr {sqrt(1e11)}] 1e-9] [lindex $c 1 1]
} -result {2 ok -1 ok 1}

test crossings-2 {a curve that stays above the level has no crossing} -body {
    meas::crossings {1e3 1e4 1e5} {3 2 1} 0
} -result {}

test crossings-3 {a frequency of zero is an error} -body {
    meas::crossings {0 1e4 1e5} {3 2 1} 0
} -returnCodes error -match glob -result {meas: *positive*}

test loop_margin-1 {two poles, 40 dB: DC gain, UGF within 0.5 % and PM within 0.3 deg} -body {
    lassign [pole_loop 100 {1e5 20e6}] f re im
    lassign [pole_margin 100 {1e5 20e6}] ugf pm
    set m [meas::loop_margin $f $re $im]
    list [near [dict get $m dc_db] 40.0 1e-4] [near [dict get $m ugf] $ugf 0.005] \
        [near_abs [dict get $m pm] $pm 0.3] [dict get $m crossings]
} -result {ok ok ok 1}

test loop_margin-2 {three poles past -180 deg at the crossing: a negative PM, unwrapped} -body {
    lassign [pole_loop 1000 {1e5 5e6 40e6}] f re im
    lassign [pole_margin 1000 {1e5 5e6 40e6}] ugf pm
    set m [meas::loop_margin $f $re $im]
    list [expr {$pm < 0}] [near [dict get $m ugf] $ugf 0.005] [near_abs [dict get $m pm] $pm 0.3]
} -result {1 ok ok}

test loop_margin-3 {ngspice AC of a three-pole loop broken by a series source: 59.96 dB at 1 kHz, 63.0 deg at 9.09 MHz} -body {
    lassign [meas::read_table [file join $cases loop_three_pole.txt]] f re - im
    lassign [pole_margin 1000 {1e4 20e6 200e6}] ugf pm
    set m [meas::loop_margin $f $re $im]
    list [near [dict get $m dc_db] 59.957 1e-4] [near [dict get $m ugf] $ugf 0.005] \
        [near_abs [dict get $m pm] $pm 0.3] [near_abs $pm 63.009 0.001]
} -result {ok ok ok ok}

test loop_margin-4 {a loop below 0 dB everywhere has no margin: an error} -body {
    lassign [pole_loop 0.5 {1e5 20e6}] f re im
    meas::loop_margin $f $re $im
} -returnCodes error -match glob -result {meas: loop gain never crosses 0 dB*}

test loop_margin-5 {a loop still above 0 dB at the last point is an error} -body {
    lassign [pole_loop 100 {1e5 20e6} 1e3 1e6] f re im
    meas::loop_margin $f $re $im
} -returnCodes error -match glob -result {meas: *still above 0 dB*}

test loop_margin-6 {a loop gain negative at DC (positive feedback) is an error} -body {
    lassign [pole_loop -100 {1e5 20e6}] f re im
    meas::loop_margin $f $re $im
} -returnCodes error -match glob -result {meas: *positive feedback}

test loop_margin-7 {a resonance that lifts the gain above 0 dB again: the smallest margin of three crossings} -body {
    # 20 dB with a pole at 1 MHz, times a pair at 50 MHz with Q = 20 (peak about +12 dB there)
    set f {}; set re {}; set im {}
    for {set k 0} {$k <= 240} {incr k} {
        set fk [expr {1e3 * pow(10.0, $k / 40.0)}]
        set u [expr {$fk / 50e6}]
        set dr [expr {1.0 - $u * $u}]; set di [expr {$u / 20.0}]
        set x [expr {10.0 / (1.0 + ($fk / 1e6) ** 2)}]; set y [expr {-10.0 * ($fk / 1e6) / (1.0 + ($fk / 1e6) ** 2)}]
        set d [expr {$dr * $dr + $di * $di}]
        lappend f $fk
        lappend re [expr {($x * $dr + $y * $di) / $d}]
        lappend im [expr {($y * $dr - $x * $di) / $d}]
    }
    set m [meas::loop_margin $f $re $im]
    list [dict get $m crossings] [expr {[dict get $m ugf] > 40e6}] [expr {[dict get $m pm] < 0}]
} -result {3 1 1}

cleanupTests
