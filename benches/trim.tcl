# ==================================================================================================
# trim.tcl: the corner's tuning code and its response
# ==================================================================================================

source [file join [pwd] tcl trim.tcl]
bench::main {
    lassign [trim::search] code fc
    # the nominal input CM's response is the search's own; only the +-20 mV offsets are new runs,
    # and of those only the 1 kHz point, the first of the full sweep, is read
    set res [linsert [trim::ac $code {-0.02 0.02} "lin 1 1k 1k"] 0 [trim::response $code]]
    set worst 0.0
    foreach r $res {
        lassign $r f h
        set g [lindex $h 0]
        if {abs($g) > abs($worst)} {set worst $g}
    }
    lassign [lindex $res 0] f h
    bench::figure code $code
    bench::figure fc_mhz [expr {$fc / 1e6}]
    bench::figure gain_dc_db $worst
    bench::figure bw_dev_db [expr {abs([trim::butterworth_dev $f $h $fc])}]
    bench::note ac_runs $::bench::runs
}
