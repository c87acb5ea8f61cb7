# ==================================================================================================
# meas.tcl: measurement procedures for the benches
# ==================================================================================================
# A measurement that cannot be made raises an error ("meas: ..."), never a value.

namespace eval ::meas {
    namespace export read_table interp cross_3db resample dft_amp settle_time \
        overshoot_pct worst_max worst_min fmt
    variable DBL_MAX 1.7976931348623157e308
}

# ---- Input checks -----------------------------------------------------------------------------

# Returns X as a finite double; errors (naming WHAT) on a non-numeric, NaN or infinite value.
proc ::meas::num {x what} {
    variable DBL_MAX
    if {![string is double -strict $x] || [catch {expr {double($x)}} d]
        || $d > $DBL_MAX || $d < -$DBL_MAX} {
        error "meas: $what: not a finite number: \"$x\""
    }
    return $d
}

# Returns list L as a list of finite doubles; errors on an empty list or a bad element.
proc ::meas::nums {l what} {
    if {[catch {llength $l} n]} {error "meas: $what: not a list"}
    if {$n == 0} {error "meas: $what: empty list"}
    set out {}
    foreach x $l {lappend out [num $x $what]}
    return $out
}

# Checks a sampled curve (X strictly increasing, Y of the same length, at least 2 points)
# and returns {X Y} as lists of doubles.
proc ::meas::curve {x y} {
    set x [nums $x abscissa]
    set y [nums $y ordinate]
    if {[llength $x] != [llength $y]} {
        error "meas: lists of unequal length ([llength $x] and [llength $y])"
    }
    if {[llength $x] < 2} {error "meas: fewer than 2 points"}
    set prev [lindex $x 0]
    foreach xi [lrange $x 1 end] {
        if {$xi <= $prev} {error "meas: abscissa not strictly increasing at $xi"}
        set prev $xi
    }
    return [list $x $y]
}

# Index i of the segment [X(i), X(i+1)] that holds X0 (X checked, X0 inside), by bisection.
proc ::meas::segment {x x0} {
    set lo 0
    set hi [expr {[llength $x] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $x $mid] <= $x0} {set lo $mid} else {set hi $mid}
    }
    return $lo
}

# Straight line through (X1,Y1) and (X2,Y2), evaluated at X0.
proc ::meas::lerp {x1 y1 x2 y2 x0} {
    return [expr {$y1 + ($y2 - $y1) * ($x0 - $x1) / ($x2 - $x1)}]
}

# ---- Reading ngspice output -------------------------------------------------------------------

# Columns of an ngspice `wrdata` file: a list of columns, each a list of doubles.
# Blank lines are skipped; a first line with no numeric field is a line of names and is skipped.
# A non-numeric field elsewhere, a ragged row, or a file with no data row is an error.
proc ::meas::read_table {file} {
    if {![file isfile $file] || [catch {open $file r} fd]} {
        error "meas: cannot read file \"$file\""
    }
    set text [read $fd]
    close $fd
    set rows {}
    set first 1
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {$first} {
            set first 0
            set named 1
            foreach f $fields {if {[string is double -strict $f]} {set named 0}}
            if {$named} continue
        }
        set row {}
        foreach f $fields {lappend row [num $f "$file line $lineno"]}
        if {[llength $rows] && [llength $row] != [llength [lindex $rows 0]]} {
            error "meas: $file line $lineno: [llength $row] fields, expected [llength [lindex $rows 0]]"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {error "meas: $file: no data"}
    set cols {}
    for {set c 0} {$c < [llength [lindex $rows 0]]} {incr c} {
        set col {}
        foreach row $rows {lappend col [lindex $row $c]}
        lappend cols $col
    }
    return $cols
}

# ---- Interpolation ----------------------------------------------------------------------------

# Y linearly interpolated at X0; X0 outside [X(0), X(end)] is an error.
proc ::meas::interp {x y x0} {
    lassign [curve $x $y] x y
    set x0 [num $x0 "interp point"]
    if {$x0 < [lindex $x 0] || $x0 > [lindex $x end]} {
        error "meas: interp point $x0 outside \[[lindex $x 0], [lindex $x end]\]"
    }
    set i [segment $x $x0]
    if {$i == [llength $x] - 1} {return [lindex $y end]}
    set j [expr {$i + 1}]
    return [lerp [lindex $x $i] [lindex $y $i] [lindex $x $j] [lindex $y $j] $x0]
}

# N values of V, linearly interpolated at T0 + k (T1-T0)/N, k = 0..N-1; [T0, T1] must lie in T.
proc ::meas::resample {t v t0 t1 n} {
    lassign [curve $t $v] t v
    set t0 [num $t0 T0]
    set t1 [num $t1 T1]
    if {![string is integer -strict $n] || $n < 2} {error "meas: N must be an integer >= 2: \"$n\""}
    if {$t1 <= $t0} {error "meas: window \[$t0, $t1\] is empty"}
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end]} {
        error "meas: window \[$t0, $t1\] outside \[[lindex $t 0], [lindex $t end]\]"
    }
    set dt [expr {($t1 - $t0) / $n}]
    set last [expr {[llength $t] - 2}]
    set i [segment $t $t0]
    if {$i > $last} {set i $last}
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set tk [expr {$t0 + $k * $dt}]
        # The sample times only grow: walk the segment index forward.
        while {$i < $last && [lindex $t [expr {$i + 1}]] <= $tk} {incr i}
        set j [expr {$i + 1}]
        lappend out [lerp [lindex $t $i] [lindex $v $i] [lindex $t $j] [lindex $v $j] $tk]
    }
    return $out
}

# ---- Frequency domain -------------------------------------------------------------------------

# Frequency of the first downward crossing of the half-power level, REFDB - 10 log10(2) dB
# (REFDB defaults to the first point). Between the two samples that bracket it, the response is
# taken as the cubic through the four nearest samples in log10(f) (a straight line where fewer
# exist), and the crossing is found by bisection: on a 20-points-a-decade AC grid a straight line
# through the bend of a fourth-order response reads about 0.6 % low. Errors if the response
# starts below the level or never falls through it.
proc ::meas::cross_3db {f magdb {refdb {}}} {
    lassign [curve $f $magdb] f magdb
    if {[lindex $f 0] <= 0} {error "meas: frequencies must be positive"}
    set ref [expr {$refdb eq {} ? [lindex $magdb 0] : [num $refdb REFDB]}]
    set level [expr {$ref - 10.0 * log10(2.0)}]
    if {[lindex $magdb 0] < $level} {
        error "meas: response starts below the -3 dB level ([lindex $magdb 0] < $level dB)"
    }
    set n [llength $f]
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $magdb $i] < $level} {
            set lo [expr {max(0, $i - 2)}]
            set hi [expr {min($n - 1, $i + 1)}]
            set xs {}; set ys {}
            for {set k $lo} {$k <= $hi} {incr k} {
                lappend xs [expr {log10([lindex $f $k])}]
                lappend ys [lindex $magdb $k]
            }
            set a [expr {log10([lindex $f [expr {$i - 1}]])}]
            set b [expr {log10([lindex $f $i])}]
            # the bracket holds the sign change of the cubic as it holds that of the samples
            for {set it 0} {$it < 60} {incr it} {
                set m [expr {0.5 * ($a + $b)}]
                if {[lagrange $xs $ys $m] >= $level} {set a $m} else {set b $m}
            }
            return [expr {pow(10.0, 0.5 * ($a + $b))}]
        }
    }
    error "meas: response never falls through the -3 dB level ($level dB)"
}

# The polynomial through the points (XS, YS), evaluated at X (Lagrange form).
proc ::meas::lagrange {xs ys x} {
    set sum 0.0
    set n [llength $xs]
    for {set j 0} {$j < $n} {incr j} {
        set term [lindex $ys $j]
        set xj [lindex $xs $j]
        for {set k 0} {$k < $n} {incr k} {
            if {$k != $j} {
                set xk [lindex $xs $k]
                set term [expr {$term * ($x - $xk) / ($xj - $xk)}]
            }
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

# Peak amplitude of the component at F in V over [T0, T1]: single-bin DFT, rectangular window,
# on N evenly resampled points. The window must hold a whole number of cycles of F (within 1e-3).
proc ::meas::dft_amp {t v f t0 t1 {n 4096}} {
    set f [num $f F]
    set t0 [num $t0 T0]
    set t1 [num $t1 T1]
    if {$f <= 0} {error "meas: frequency must be positive: $f"}
    set cycles [expr {($t1 - $t0) * $f}]
    if {$cycles < 0.5 || abs($cycles - round($cycles)) > 1e-3} {
        error "meas: window holds $cycles cycles of $f Hz, not a whole number"
    }
    set x [resample $t $v $t0 $t1 $n]
    if {2 * $cycles >= $n} {error "meas: $f Hz is above half the resampling rate"}
    set pi2 [expr {2.0 * acos(-1.0)}]
    set dt [expr {($t1 - $t0) / $n}]
    set re 0.0
    set im 0.0
    set k 0
    foreach xk $x {
        set ph [expr {$pi2 * $f * $k * $dt}]
        set re [expr {$re + $xk * cos($ph)}]
        set im [expr {$im - $xk * sin($ph)}]
        incr k
    }
    return [expr {2.0 * hypot($re, $im) / $n}]
}

# ---- Time domain ------------------------------------------------------------------------------

# Time after T0 (default T(0)) from which |V - FINAL| <= TOL holds to the last sample; the
# entry into the band is interpolated linearly. Errors if the last sample is out of band, or if
# V is never out of band at all (a flat, stuck signal shows no transition).
proc ::meas::settle_time {t v final tol {t0 {}}} {
    lassign [curve $t $v] t v
    set final [num $final FINAL]
    set tol [num $tol TOL]
    if {$tol <= 0} {error "meas: TOL must be positive: $tol"}
    set t0 [expr {$t0 eq {} ? [lindex $t 0] : [num $t0 T0]}]
    if {$t0 < [lindex $t 0] || $t0 > [lindex $t end]} {
        error "meas: T0 = $t0 outside \[[lindex $t 0], [lindex $t end]\]"
    }
    if {abs([lindex $v end] - $final) > $tol} {
        error "meas: never settles: last sample [lindex $v end] is out of $final +- $tol"
    }
    # Last sample out of band, searched from the end.
    for {set j [expr {[llength $v] - 1}]} {$j >= 0} {incr j -1} {
        if {abs([lindex $v $j] - $final) > $tol} break
    }
    if {$j < 0} {error "meas: no transition: V never leaves $final +- $tol"}
    set i [expr {$j + 1}]
    set vj [lindex $v $j]
    set edge [expr {$vj > $final ? $final + $tol : $final - $tol}]
    set tin [lerp $vj [lindex $t $j] [lindex $v $i] [lindex $t $i] $edge]
    return [expr {($tin > $t0 ? $tin : $t0) - $t0}]
}

# Overshoot in percent of a step starting at T0: initial = V at T0, final = last sample;
# 100 * (largest excursion beyond final, in the step's direction, at t >= T0) / |final - initial|,
# 0 if none. A step smaller than 1e-9 of max|V| (a flat signal) is an error.
proc ::meas::overshoot_pct {t v t0} {
    lassign [curve $t $v] t v
    set init [interp $t $v $t0]
    set final [lindex $v end]
    set step [expr {$final - $init}]
    set vmax 0.0
    foreach x $v {if {abs($x) > $vmax} {set vmax [expr {abs($x)}]}}
    if {abs($step) <= 1e-9 * $vmax || $vmax == 0} {
        error "meas: no step: final - initial = $step"
    }
    set dir [expr {$step > 0 ? 1.0 : -1.0}]
    set worst 0.0
    foreach ti $t x $v {
        if {$ti >= $t0 && $dir * ($x - $final) > $worst} {set worst [expr {$dir * ($x - $final)}]}
    }
    return [expr {100.0 * $worst / abs($step)}]
}

# Response of V to a step at T0, read over [T0, T1]. The initial value is the mean of V over the
# TAIL before T0 and the final value the mean over the last TAIL before T1; both must be steady
# (the means of the two halves of each TAIL within SETTLE of the step), so a circuit still
# drifting before the step, or a slow tail not yet settled at T1, is an error and not a small
# overshoot. Returns {overshoot step}: overshoot in percent of |step| beyond the final value in
# the step's direction (0 if none), step = final - initial (signed). A flat signal is an error.
proc ::meas::step_response {t v t0 t1 tail {settle 0.02}} {
    lassign [curve $t $v] t v
    set t0 [num $t0 T0]; set t1 [num $t1 T1]; set tail [num $tail TAIL]
    if {$tail <= 0 || $t1 - $t0 <= $tail} {error "meas: TAIL $tail does not fit in $t0 .. $t1"}
    set half [expr {$tail / 2.0}]
    set a1 [mean $t $v [expr {$t0 - $tail}] [expr {$t0 - $half}]]
    set a2 [mean $t $v [expr {$t0 - $half}] $t0]
    set b1 [mean $t $v [expr {$t1 - $tail}] [expr {$t1 - $half}]]
    set b2 [mean $t $v [expr {$t1 - $half}] $t1]
    set init [expr {($a1 + $a2) / 2.0}]
    set final [expr {($b1 + $b2) / 2.0}]
    set step [expr {$final - $init}]
    set vmax 0.0
    foreach x $v {if {abs($x) > $vmax} {set vmax [expr {abs($x)}]}}
    if {$vmax == 0 || abs($step) <= 1e-9 * $vmax} {error "meas: no step: final - initial = $step"}
    if {abs($a2 - $a1) > $settle * abs($step)} {
        error "meas: not steady before the step: drift [expr {$a2 - $a1}] against a step of $step"
    }
    if {abs($b2 - $b1) > $settle * abs($step)} {
        error "meas: not settled by $t1: drift [expr {$b2 - $b1}] against a step of $step"
    }
    set dir [expr {$step > 0 ? 1.0 : -1.0}]
    set worst 0.0
    foreach ti $t x $v {
        if {$ti >= $t0 && $ti <= $t1 && $dir * ($x - $final) > $worst} {
            set worst [expr {$dir * ($x - $final)}]
        }
    }
    return [list [expr {100.0 * $worst / abs($step)}] $step]
}

# Shares in percent of a total noise power among groups. CONTRIBUTIONS is a dict of name to rms
# value (each squared and summed into the total); PATTERNS a list of group and glob pattern pairs,
# the first match taking a name. Names that match no pattern fall in the group "other". Returns a
# dict of group to share, every group of PATTERNS present (0 where none matched), "other" last.
proc ::meas::noise_shares {contributions patterns} {
    if {[dict size $contributions] == 0} {error "meas: no noise contributions"}
    if {[llength $patterns] % 2} {error "meas: patterns must be group and pattern pairs"}
    set power [dict create]
    foreach {group pattern} $patterns {dict set power $group 0.0}
    dict set power other 0.0
    set total 0.0
    dict for {name rms} $contributions {
        set rms [num $rms $name]
        set p [expr {$rms * $rms}]
        set total [expr {$total + $p}]
        set into other
        foreach {group pattern} $patterns {
            if {[string match -nocase $pattern $name]} {set into $group; break}
        }
        dict set power $into [expr {[dict get $power $into] + $p}]
    }
    if {$total <= 0} {error "meas: the noise contributions add up to zero"}
    set shares [dict create]
    dict for {group p} $power {dict set shares $group [expr {100.0 * $p / $total}]}
    return $shares
}

# Least-squares fit of Y on the columns of XS (a list of lists, each as long as Y) with an
# intercept. Returns {intercept b1 b2 ...}. Fewer samples than coefficients plus one, or columns
# that are constant or dependent (a singular system), are errors.
proc ::meas::regress {y xs} {
    set y [nums $y Y]
    set n [llength $y]
    set cols [list [lrepeat $n 1.0]]
    foreach x $xs {
        set x [nums $x X]
        if {[llength $x] != $n} {error "meas: a column of [llength $x] values against $n"}
        lappend cols $x
    }
    set k [llength $cols]
    if {$n <= $k} {error "meas: $n samples for $k coefficients"}

    # normal equations, solved by Gauss-Jordan with partial pivoting
    set a {}
    for {set i 0} {$i < $k} {incr i} {
        set row {}
        for {set j 0} {$j < $k} {incr j} {
            set sum 0.0
            foreach u [lindex $cols $i] v [lindex $cols $j] {set sum [expr {$sum + $u * $v}]}
            lappend row $sum
        }
        set sum 0.0
        foreach u [lindex $cols $i] v $y {set sum [expr {$sum + $u * $v}]}
        lappend row $sum
        lappend a $row
    }
    for {set c 0} {$c < $k} {incr c} {
        set p $c
        for {set r [expr {$c + 1}]} {$r < $k} {incr r} {
            if {abs([lindex $a $r $c]) > abs([lindex $a $p $c])} {set p $r}
        }
        set scale [expr {abs([lindex $a $c $c]) + abs([lindex $a $p $c])}]
        if {abs([lindex $a $p $c]) <= 1e-12 * max($scale, 1e-300) || [lindex $a $p $c] == 0} {
            error "meas: singular fit (a constant or dependent column)"
        }
        set tmp [lindex $a $c]; lset a $c [lindex $a $p]; lset a $p $tmp
        set pivot [lindex $a $c $c]
        for {set r 0} {$r < $k} {incr r} {
            if {$r == $c} continue
            set f [expr {[lindex $a $r $c] / $pivot}]
            for {set j $c} {$j <= $k} {incr j} {
                lset a $r $j [expr {[lindex $a $r $j] - $f * [lindex $a $c $j]}]
            }
        }
    }
    set b {}
    for {set i 0} {$i < $k} {incr i} {lappend b [expr {[lindex $a $i $k] / [lindex $a $i $i]}]}
    return $b
}

# Standard deviation of LIST (n - 1 in the denominator); fewer than 2 values is an error.
proc ::meas::sigma {l} {
    set l [nums $l sigma]
    set n [llength $l]
    if {$n < 2} {error "meas: sigma of $n values"}
    set m [expr {[tcl::mathop::+ {*}$l] / double($n)}]
    set ss 0.0
    foreach x $l {set ss [expr {$ss + ($x - $m) * ($x - $m)}]}
    return [expr {sqrt($ss / ($n - 1))}]
}

# ---- Loop gain --------------------------------------------------------------------------------

# PHASES (degrees) with whole turns added so that each point lies within 180 deg of the one
# before it; the first point is kept.
proc ::meas::unwrap_deg {phases} {
    set phases [nums $phases phase]
    set prev [lindex $phases 0]
    set out [list $prev]
    foreach p [lrange $phases 1 end] {
        set p [expr {$p - 360.0 * round(($p - $prev) / 360.0)}]
        lappend out $p
        set prev $p
    }
    return $out
}

# Crossings of LEVEL by Y over frequencies F, each as {f direction}, direction -1 falling and
# +1 rising, interpolated linearly in log10(f). A sample exactly at LEVEL counts as above it.
proc ::meas::crossings {f y level} {
    lassign [curve $f $y] f y
    if {[lindex $f 0] <= 0} {error "meas: frequencies must be positive"}
    set level [num $level LEVEL]
    set out {}
    set n [llength $f]
    for {set i 1} {$i < $n} {incr i} {
        set h [expr {$i - 1}]
        set a [expr {[lindex $y $h] - $level}]
        set b [expr {[lindex $y $i] - $level}]
        if {($a >= 0 && $b < 0) || ($a < 0 && $b >= 0)} {
            set x [lerp $a [expr {log10([lindex $f $h])}] $b [expr {log10([lindex $f $i])}] 0.0]
            lappend out [list [expr {pow(10.0, $x)}] [expr {$b < 0 ? -1 : 1}]]
        }
    }
    return $out
}

# Margins of a negative-feedback loop from its loop gain T, given by its real and imaginary parts
# RE and IM over frequencies F (T is positive at DC). Returns a dict: dc_db (|T| at the first
# point), ugf and pm, the crossing of 0 dB with the smallest phase margin (180 deg plus the
# phase of T, unwrapped from the first point and interpolated in log10(f)), and crossings (their
# count). Errors when |T| never crosses 0 dB, when it is still above 0 dB at the last point
# (a crossing may lie beyond), or when T starts more than 90 deg from positive (positive feedback).
proc ::meas::loop_margin {f re im} {
    lassign [curve $f $re] f re
    lassign [curve $f $im] f im
    set db {}
    set phase {}
    foreach x $re y $im {
        set mag [expr {hypot($x, $y)}]
        if {$mag == 0} {error "meas: loop gain is zero"}
        lappend db [expr {20.0 * log10($mag)}]
        lappend phase [expr {atan2($y, $x) * 180.0 / acos(-1.0)}]
    }
    set phase [unwrap_deg $phase]
    if {abs([lindex $phase 0]) > 90.0} {
        error "meas: loop gain starts at [format %.1f [lindex $phase 0]] deg: positive feedback"
    }
    if {[lindex $db end] >= 0} {
        error "meas: loop gain still above 0 dB at [lindex $f end] Hz"
    }
    set cross [crossings $f $db 0.0]
    if {[llength $cross] == 0} {
        error "meas: loop gain never crosses 0 dB ([format %.2f [lindex $db 0]] dB at [lindex $f 0] Hz)"
    }
    set logf {}
    foreach x $f {lappend logf [expr {log10($x)}]}
    set best {}
    foreach c $cross {
        set fc [lindex $c 0]
        set pm [expr {180.0 + [interp $logf $phase [expr {log10($fc)}]]}]
        if {$best eq {} || $pm < [lindex $best 1]} {set best [list $fc $pm]}
    }
    return [dict create dc_db [lindex $db 0] ugf [lindex $best 0] pm [lindex $best 1] \
        crossings [llength $cross]]
}

# ---- Figures ----------------------------------------------------------------------------------


# ---- Time-domain helpers for the wake-up benches --------------------------------------------------

# Time of the first upward crossing of LEVEL by V (linear between samples). Errors if V starts
# above LEVEL (no rising edge to find) or never reaches it.
proc ::meas::first_above {t v level} {
    lassign [curve $t $v] t v
    set level [num $level LEVEL]
    if {[lindex $v 0] >= $level} {error "meas: signal starts at or above $level: no rising edge"}
    for {set i 1} {$i < [llength $t]} {incr i} {
        if {[lindex $v $i] >= $level} {
            set h [expr {$i - 1}]
            return [lerp [lindex $v $h] [lindex $t $h] [lindex $v $i] [lindex $t $i] $level]
        }
    }
    error "meas: signal never rises to $level"
}

# Time-weighted mean of V over [T0, T1] (trapezoids on the samples, ends interpolated).
# Errors if the window is empty or reaches outside the samples.
proc ::meas::mean {t v t0 t1} {
    lassign [curve $t $v] t v
    set t0 [num $t0 T0]; set t1 [num $t1 T1]
    if {$t1 <= $t0} {error "meas: empty window $t0 .. $t1"}
    set xs [list $t0]; set ys [list [interp $t $v $t0]]
    foreach ti $t vi $v {
        if {$ti > $t0 && $ti < $t1} {lappend xs $ti; lappend ys $vi}
    }
    lappend xs $t1; lappend ys [interp $t $v $t1]
    set area 0.0
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set h [expr {$i - 1}]
        set area [expr {$area + 0.5 * ([lindex $ys $h] + [lindex $ys $i]) * ([lindex $xs $i] - [lindex $xs $h])}]
    }
    return [expr {$area / ($t1 - $t0)}]
}

# Largest element of LIST (e.g. a figure over corners).
proc ::meas::worst_max {l} {
    set l [nums $l worst_max]
    return [tcl::mathfunc::max {*}$l]
}

# Smallest element of LIST.
proc ::meas::worst_min {l} {
    set l [nums $l worst_min]
    return [tcl::mathfunc::min {*}$l]
}

# Largest magnitude among the elements of LIST, as an absolute value.
proc ::meas::worst_abs {l} {
    set worst 0.0
    foreach x [nums $l worst_abs] {
        if {abs($x) > $worst} {set worst [expr {abs($x)}]}
    }
    return $worst
}

# The line "NAME = VALUE" that signoff reads as a figure (VALUE with %.6g).
proc ::meas::fmt {name value} {
    return [format "%s = %.6g" $name [num $value $name]]
}
