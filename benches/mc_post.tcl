# ==================================================================================================
# mc_post.tcl: cutoff and bias chain of one mismatch sample
# ==================================================================================================

source [file join [pwd] tcl meas.tcl]

if {[catch {
    set dir $::env(SIGNOFF_DIR)
    lassign [meas::read_table [file join $dir mc.ac]] f h
    puts [meas::fmt fc_mhz [expr {[meas::cross_3db $f $h] / 1e6}]]

    # means over the same window as the offset
    set columns [meas::read_table [file join $dir mc.bias]]
    set t [lindex $columns 0]
    set names {vos_b1_mv iref_ua itune_ua vtune_v vcm_v ib1_ua ib2_ua ib3_ua ib4_ua ib5_ua ib6_ua ib7_ua ib8_ua}
    set scales {1e3 1e6 1e6 1 1 1e6 1e6 1e6 1e6 1e6 1e6 1e6 1e6}
    if {[llength $columns] != [llength $names] + 1} {
        error "mc.bias has [llength $columns] columns, not [expr {[llength $names] + 1}]"
    }
    foreach name $names scale $scales v [lrange $columns 1 end] {
        puts [format "note: %s %.6g" $name [expr {$scale * [meas::mean $t $v 2.0e-6 2.5e-6]}]]
    }

    # CM error of each node pair at the end of the transient, and the worst
    set columns [meas::read_table [file join $dir mc.cm]]
    if {[llength $columns] != 5} {
        error "mc.cm has [llength $columns] columns, not 5"
    }
    set t [lindex $columns 0]
    set errors {}
    foreach name {a1 b1 a2 out} v [lrange $columns 1 end] {
        set error_mv [expr {1e3 * [meas::interp $t $v 2.5e-6]}]
        puts [meas::fmt cm_err_${name}_mv $error_mv]
        lappend errors $error_mv
    }
    puts [meas::fmt cm_err_mv [meas::worst_abs $errors]]
} msg]} {
    puts stderr "mc_post: $msg"
    exit 1
}
