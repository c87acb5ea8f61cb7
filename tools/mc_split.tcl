#!/usr/bin/env tclsh
# ==================================================================================================
# mc_split.tcl: per-block split of cutoff and offset spread
# ==================================================================================================

source [file join [file dirname [file normalize [info script]]] .. tcl meas.tcl]

set run [lindex $argv 0]
set samples [lsort -dictionary [glob -nocomplain -directory [file join $run spec mc] tt_sample_*]]
if {[llength $samples] < 10} {error "mc_split: [llength $samples] samples in $run"}

# one row per sample
foreach name {fc vos vos1 iref itune vtune} {set $name {}}
foreach dir $samples {
    set f [open [file join $dir post.log]]; set post [read $f]; close $f
    set f [open [file join $dir run.log]]; set log [read $f]; close $f
    foreach {var key text} [list fc fc_mhz $post vos1 vos_b1_mv $post iref iref_ua $post \
                                itune itune_ua $post vtune vtune_v $post vos vos_mv $log] {
        if {![regexp -line "^(?:note: )?$key\\s*=?\\s*(\\S+)\\s*$" $text -> value]} {
            error "mc_split: no $key in $dir"
        }
        lappend $var [meas::num $value $key]
    }
}
set n [llength $fc]

# cutoff: ln fc against the reference, the ITUNE mirror and the tuning block's own error
set lnfc {}; set lniref {}; set lnmirror {}
foreach f $fc i $iref t $itune {
    lappend lnfc [expr {log($f)}]
    lappend lniref [expr {log($i)}]
    lappend lnmirror [expr {log($t / $i)}]
}
set lnitune {}
foreach t $itune {lappend lnitune [expr {log($t)}]}
lassign [meas::regress $vtune [list $lnitune]] c0 c1
set vres {}
foreach v $vtune l $lnitune {lappend vres [expr {$v - $c0 - $c1 * $l}]}
lassign [meas::regress $lnfc [list $lniref $lnmirror $vres]] - b_ref b_mirror b_tune

set total [expr {100.0 * [meas::sigma $fc] / ([tcl::mathop::+ {*}$fc] / $n)}]
set parts [list \
    "reference (IREF)"             [expr {100.0 * abs($b_ref) * [meas::sigma $lniref]}] \
    "ITUNE mirror"                 [expr {100.0 * abs($b_mirror) * [meas::sigma $lnmirror]}] \
    "tune_dac (replica, driver)"   [expr {100.0 * abs($b_tune) * [meas::sigma $vres]}]]
set explained 0.0
foreach {label s} $parts {set explained [expr {$explained + $s * $s}]}
set rest [expr {$total * $total > $explained ? sqrt($total * $total - $explained) : 0.0}]

puts "Cutoff spread over $n samples at tt (sigma/mean, %), split by least squares on each sample's"
puts "IREF, ITUNE/IREF and VTUNE residual (VTUNE less its fit on ln ITUNE):"
puts [format "  %-32s %6.3f" "total" $total]
foreach {label s} $parts {puts [format "  %-32s %6.3f" $label $s]}
puts [format "  %-32s %6.3f" "cells and capacitors (the rest)" $rest]

# offset: biquad 1's output, and what biquad 2 adds (its DC gain is about 1)
set own2 {}
foreach v $vos v1 $vos1 {lappend own2 [expr {$v - $v1}]}
puts "Output offset over $n samples (sigma, mV):"
puts [format "  %-32s %6.3f" "total" [meas::sigma $vos]]
puts [format "  %-32s %6.3f" "biquad 1 (its output)" [meas::sigma $vos1]]
puts [format "  %-32s %6.3f" "biquad 2 (added)" [meas::sigma $own2]]
