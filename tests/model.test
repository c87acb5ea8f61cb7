# ==================================================================================================
# model.test: tcltest cases of tcl/model.tcl
# ==================================================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
cd [file join $here ..]
source [file join tcl model.tcl]
set cases [file join $here cases]

proc near {got want rel} {
    if {abs($got - $want) <= $rel * abs($want)} {return ok}
    return "got $got, want $want within [expr {100.0 * $rel}] %"
}

# ---- spice_number -----------------------------------------------------------------------------

test number-1 {scale suffixes, known answers} -body {
    set got {}
    foreach text {35f 1.5p 2meg 10.80 3k 4m 4MEG 1e-3u 7pF} {
        lappend got [format %.4g [model::spice_number $text]]
    }
    set got
} -result {3.5e-14 1.5e-12 2e+06 10.8 3000 0.004 4e+06 1e-09 7e-12}

test number-2 {an unknown scale is an error} -body {
    model::spice_number 3x
} -returnCodes error -match glob -result {*unknown scale*}

test number-3 {a garbled number is an error} -body {
    list [catch {model::spice_number 1.2.3p} e1] [catch {model::spice_number p35} e2] $e2
} -match glob -result {1 1 *not a SPICE number*}

# ---- biquad_params ----------------------------------------------------------------------------

test biquads-1 {both biquads, in either order, continuation lines and defaults} -body {
    set ::bench::root [file join $cases two_biquads]
    set b [model::biquad_params]
    list [format %.4g [dict get $b 1 wa]] [format %.4g [dict get $b 1 wb]] \
        [format %.3g [dict get $b 1 cwb]] [format %.4g [dict get $b 2 wb]] \
        [format %.3g [dict get $b 2 cwa]] [format %.3g [dict get $b 1 ga]] \
        [format %.3g [dict get $b 2 ga]]
} -result {10.8 27.85 5e-14 15.97 4e-14 20 21}

test biquads-2 {a netlist with one biquad is an error} -body {
    set ::bench::root [file join $cases one_biquad]
    model::biquad_params
} -returnCodes error -match glob -result {*does not hold both biquads*}

# ---- cubic ------------------------------------------------------------------------------------

# I(V) = 1e-6 + 300e-6 V + 2e-6 V^2 - 4e-4 V^3 over -0.3..0.3 V, in both orders of the sweep.
set sweep {}
for {set k -6} {$k <= 6} {incr k} {lappend sweep [expr {0.05 * $k}]}
set current {}
foreach v $sweep {lappend current [expr {1e-6 + 300e-6 * $v + 2e-6 * $v * $v - 4e-4 * $v ** 3}]}

test cubic-1 {known slope and cubic term} -body {
    lassign [model::cubic $sweep $current] g g3
    list [near $g 300e-6 1e-9] [near $g3 -4e-4 1e-9]
} -result {ok ok}

test cubic-2 {the sweep in the other order gives the same answer} -body {
    lassign [model::cubic [lreverse $sweep] [lreverse $current]] g g3
    list [near $g 300e-6 1e-9] [near $g3 -4e-4 1e-9]
} -result {ok ok}

test cubic-3 {a falling transfer is an error} -body {
    set falling {}
    foreach i $current {lappend falling [expr {-$i}]}
    model::cubic $sweep $falling
} -returnCodes error -match glob -result {*no positive transconductance*}

test cubic-4 {a garbled current is an error} -body {
    model::cubic $sweep [lreplace $current 3 3 nan]
} -returnCodes error -match glob -result {*not a finite number*}

# ---- noise_fit --------------------------------------------------------------------------------

# vn = 20 nV/sqrt(Hz), corner 300 kHz, 100 kHz to 10 MHz at four points a decade.
set f {}
set density {}
for {set k 0} {$k <= 8} {incr k} {
    set fk [expr {100e3 * 10 ** ($k / 4.0)}]
    lappend f $fk
    lappend density [expr {20e-9 * sqrt(1 + 300e3 / $fk)}]
}

test noise-1 {known white level and corner} -body {
    lassign [model::noise_fit $f $density] vn fc
    list [near $vn 20e-9 1e-9] [near $fc 300e3 1e-9]
} -result {ok ok}

test noise-2 {the band in the other order gives the same answer} -body {
    lassign [model::noise_fit [lreverse $f] [lreverse $density]] vn fc
    list [near $vn 20e-9 1e-9] [near $fc 300e3 1e-9]
} -result {ok ok}

test noise-3 {a density that rises with frequency does not fit} -body {
    model::noise_fit $f [lreverse $density]
} -returnCodes error -match glob -result {*does not fit*}

test noise-4 {a garbled density is an error} -body {
    model::noise_fit $f [lreplace $density 0 0 abc]
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
