# ==================================================================================================
# im3.tcl: two-tone intermodulation at the trimmed code
# ==================================================================================================

source [file join [pwd] tcl trim.tcl]
bench::main {
    lassign [trim::search] code fc
    # the window starts 1 us after CM_HOLD falls, once the products have settled at ss_cold
    set t0 1.8e-6; set t1 3.8e-6
    set L [bench::deck "im3 at code $code" -code $code -enable {pwl 100e-9 800e-9} \
        -inp {{sin(0 25m 4meg)} {sin(0 25m 4.5meg)}} -inn {{sin(0 -25m 4meg)} {sin(0 -25m 4.5meg)}}]
    # steps of at most 2 ns (about 110 a period of the upper tone) read the products as 0.5 ns
    # steps did, in a quarter of the time
    lappend L ".save v(outp) v(outn)" ".control" "tran 0.5n $t1 0 2n uic"
    lappend L "let vd = v(outp)-v(outn)" "wrdata im3.tran vd" "echo bench-done" ".endc"
    bench::run im3 $L
    lassign [meas::read_table [file join [bench::dir] im3.tran]] t v
    foreach f {3.5e6 4e6 4.5e6 5e6} { set a($f) [meas::dft_amp $t $v $f $t0 $t1] }
    set tone [meas::worst_min [list $a(4e6) $a(4.5e6)]]
    set prod [meas::worst_max [list $a(3.5e6) $a(5e6)]]
    bench::figure im3_dbc [expr {20.0 * log10($prod / $tone)}]
    bench::note tone_mv [expr {$tone * 1e3}]
    bench::note code $code
}
