# ==================================================================================================
# function.tcl: the woken filter passes 1 MHz, rejects 40 MHz
# ==================================================================================================
# The Icarus shim of d_cosim reports "time reversal" when ngspice rejects a step across one of its
# output events (seen at ready's edge at ss_cold and ff_hot), and the run goes on. The sequencer's
# outputs are therefore checked over the whole window.

source [file join [pwd] tcl trim.tcl]
bench::main {
    lassign [trim::search] code fc
    # the window starts after ready and holds one whole cycle of 1 MHz
    set ten 0.2e-6; set t0 2.0e-6; set t1 3.0e-6
    set L [bench::deck "function at code $code" -code $code -enable seq \
        -inp {{sin(0 25m 1meg)} {sin(0 25m 40meg)}} -inn {{sin(0 -25m 1meg)} {sin(0 -25m 40meg)}}]
    lappend L "VENA en_a 0 pwl(0 0 $ten 0 [expr {$ten + 200e-12}] [bench::vdd])"
    lappend L ".save v(outp) v(outn) v(ready) v(bias_en) v(cm_hold)" ".control" "tran 0.5n $t1 0 0.5n uic"
    lappend L "let vd = v(outp)-v(outn)" "wrdata function.tran vd v(ready) v(bias_en) v(cm_hold)" "echo bench-done" ".endc"
    bench::run function $L {{time reversal .* in Icarus Shim VPI}}
    lassign [meas::read_table [file join [bench::dir] function.tran]] t v - rdy - ben - chd
    set vdd [bench::vdd]
    foreach ti $t r $rdy b $ben c $chd {
        if {$ti < $t0} continue
        if {$r < 0.9 * $vdd || $b < 0.9 * $vdd || $c > 0.1 * $vdd} {
            error "function: the sequencer's outputs left their awake levels at [expr {$ti * 1e6}] us (ready $r, bias_en $b, cm_hold $c V)"
        }
    }
    set tr [meas::first_above $t $rdy [expr {[bench::vdd] / 2}]]
    if {$tr > $t0} {error "function: ready rose at [expr {$tr * 1e6}] us, after the window starts"}
    set a1 [meas::dft_amp $t $v 1e6 $t0 $t1]
    set a40 [meas::dft_amp $t $v 40e6 $t0 $t1]
    bench::figure gain_1mhz_db [expr {20.0 * log10($a1 / 0.05)}]
    bench::figure rej_40mhz_db [expr {20.0 * log10($a1 / $a40)}]
    bench::note t_ready_us [expr {($tr - $ten) * 1e6}]
    bench::note code $code
}
