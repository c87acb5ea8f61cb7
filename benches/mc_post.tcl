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
} msg]} {
    puts stderr "mc_post: $msg"
    exit 1
}
