# ==================================================================================================
# bench.tcl: deck, ngspice run and figures of command benches
# ==================================================================================================

namespace eval ::bench {
    variable root [pwd]
    variable dir
    variable runs 0
    variable sessions {}
}
source [file join $::bench::root tcl meas.tcl]

# The value of a SIGNOFF_ variable; a missing one is an error (the bench can't run without it).
proc ::bench::env {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "bench: SIGNOFF_$name is not set (run this bench through signoff)"
    }
    return $::env(SIGNOFF_$name)
}

proc ::bench::vdd {} { return [env VDD] }
proc ::bench::dir {} { return [env DIR] }

# The deck's common part: models, leaf cells, the SPICE above them, supplies, the macro with its
# VCM load, the input driver and the output loads. Options:
#   -code K        tuning code driven on TUNE4..TUNE0 (static, through 1 kohm each)
#   -dcm V         input CM offset from VCM (V)
#   -inp SPECS     list of source specs in series on INP (e.g. {"ac 0.5"} or two SIN tones);
#   -inn SPECS     the same on INN (the other half of the differential input)
#   -enable SPEC   BIAS_EN and CM_HOLD: "static" (BIAS_EN high, CM_HOLD low),
#                  "pwl TON THOLD" (BIAS_EN rises at TON, CM_HOLD falls at THOLD, in seconds;
#                  200 ps edges; an operating point sees them awake),
#                  "seq" (the sequencer fixture drives them; the bench drives node en_a)
#   -supply SPEC   the VDD source's value or waveform (default: the corner's supply, constant)
# The input driver servos its output CM to the exported VCM (an ideal follower in the bench, as
# the receiver's mixer stage would), each side through 50 ohm; outputs load 1 pF per side.
proc ::bench::deck {title args} {
    set vdd [vdd]
    array set o [list -code 16 -dcm 0 -inp {} -inn {} -enable static -supply $vdd]
    array set o $args
    set L {}
    lappend L "* $title (written by [file tail [info script]])"
    lappend L ".include [env HEADER]" ".include [env NETLIST]"
    lappend L ".include $::bench::root/netlist/biquad.spice" ".include $::bench::root/netlist/mentune.spice"
    lappend L "VDD vdd 0 $o(-supply)" "VSS vss 0 0"
    lappend L "Xdut vdd vss inp inn outp outn vcm tune0 tune1 tune2 tune3 tune4 bias_en cm_hold mentune"
    # static tuning code through 1 kohm per pin
    for {set b 0} {$b < 5} {incr b} {
        set bit [expr {($o(-code) >> $b) & 1}]
        lappend L "VT$b tune${b}_s 0 [expr {$bit * $vdd}]" "RT$b tune${b}_s tune$b 1k"
    }
    # input driver: follows VCM, 50 ohm per side
    lappend L "EVCM vcmb 0 vcm 0 1"
    # each side: a chain of sources (the first carries the DC offset), then 50 ohm
    foreach side {p n} specs [list $o(-inp) $o(-inn)] {
        set S [string toupper $side]
        set prev vcmb
        set k 0
        if {[llength $specs] == 0} {set specs [list {}]}
        foreach spec $specs {
            set node in${side}_s$k
            set dc [expr {$k == 0 ? $o(-dcm) : 0}]
            set nm [expr {$k == 0 ? "VI$S" : "VI$S$k"}]
            lappend L "$nm $node $prev dc $dc $spec"
            set prev $node
            incr k
        }
        lappend L "RI$S $prev in$side 50"
    }
    lappend L "CLP outp 0 1p" "CLN outn 0 1p"
    switch -- [lindex $o(-enable) 0] {
        static {
            lappend L "VEN en_s 0 $vdd" "REN en_s bias_en 1k" "VCH ch_s 0 0" "RCH ch_s cm_hold 1k"
        }
        pwl {
            lassign $o(-enable) - ton thold
            lappend L "VEN en_s 0 dc $vdd pwl(0 0 $ton 0 [expr {$ton + 200e-12}] $vdd)" "REN en_s bias_en 1k"
            lappend L "VCH ch_s 0 dc 0 pwl(0 $vdd $thold $vdd [expr {$thold + 200e-12}] 0)" "RCH ch_s cm_hold 1k"
        }
        seq {
            # the sequencer fixture, with the vvp file linked into the run folder (lower case)
            set vvp [file join $::bench::root build seq mentune_seq.vvp]
            if {![file exists $vvp]} {error "bench: $vvp is missing (run make)"}
            set link [file join [dir] seq.vvp]
            file delete $link
            file link -symbolic $link $vvp
            set f [open [file join $::bench::root benches seq_cosim.inc]]
            set inc [read $f]; close $f
            set inc [string map [list {$ROOT/build/seq/mentune_seq.vvp} ./seq.vvp] $inc]
            if {[string first ./seq.vvp $inc] < 0} {error "bench: seq_cosim.inc has no vvp path to set"}
            lappend L $inc
            lappend L "Xseq vdd 0 en_a bias_en cm_hold ready mentune_seq_cosim"
        }
        default { error "bench: unknown -enable $o(-enable)" }
    }
    return $L
}

# Write DECK (a list of lines, ending with its .control block) as NAME.sp in the run folder, run
# ngspice on it there, and return its output. Any ngspice error, an aborted analysis or a missing
# closing line makes this an error, so the bench exits non-zero.
# TOLERATE is a list of regular expressions for ngspice messages that the calling bench has
# answered for itself (it checks their consequence); each such line is echoed as a note.
proc ::bench::run {name lines {tolerate {}}} {
    # an idle session holds a whole macro in memory: end it first
    session_close_all
    set d [dir]
    set sp [file join $d $name.sp]
    set f [open $sp w]; puts $f [join $lines \n]; puts $f ".end"; close $f
    incr ::bench::runs
    set cwd [pwd]
    cd $d
    # stdout by lines, so that stderr's notes fall between lines and never inside a printed value
    set rc [catch {exec stdbuf -oL ngspice -b $name.sp 2>@1} out]
    cd $cwd
    set f [open [file join $d $name.log] w]; puts $f $out; close $f
    check $name $out $tolerate
    if {$rc && ![regexp {bench-done} $out]} {
        error "bench: ngspice run $name exited with an error; see [file join $d $name.log]"
    }
    if {![regexp {bench-done} $out]} {
        error "bench: ngspice run $name did not finish its control block; see [file join $d $name.log]"
    }
    return $out
}

# Any ngspice error or aborted analysis in the output OUT of run NAME is an error; lines that match
# a regular expression of TOLERATE are echoed as notes instead.
proc ::bench::check {name out tolerate} {
    set checked $out
    foreach tol $tolerate {
        foreach line [regexp -all -inline -line -- "^.*$tol.*\$" $out] { puts "note: ngspice ($name): $line" }
        regsub -all -line -- "^.*$tol.*\$" $checked {} checked
    }
    foreach pat {{^Error} {aborted} {doAnalyses} {singular matrix} {Timestep too small}
                 {could not find a valid modelname} {ERROR} {no such command}} {
        if {[regexp -line -nocase -- $pat $checked]} {
            error "bench: ngspice run $name failed ($pat); see [file join [dir] $name.log]"
        }
    }
}

# ---- ngspice sessions ---------------------------------------------------------------------------

# Start ngspice in pipe mode on the deck LINES (no .control block), written as NAME.sp in the run
# folder: the circuit is read and expanded once, then takes commands through bench::session_do.
proc ::bench::session_open {name lines} {
    variable sessions
    set d [dir]
    set f [open [file join $d $name.sp] w]; puts $f [join $lines \n]; puts $f ".end"; close $f
    incr ::bench::runs
    set cwd [pwd]
    cd $d
    set channel [open "|stdbuf -oL ngspice -p $name.sp 2>@1" r+]
    cd $cwd
    fconfigure $channel -buffering line
    set log [open [file join $d $name.log] w]
    dict set sessions $name [dict create channel $channel log $log marks 0]
    session_do $name [list "set noaskquit"]
}

# Send COMMANDS (a list of ngspice commands) to session NAME and return its output up to their
# end; checked as bench::run checks a run's output. A session that ends first is an error.
proc ::bench::session_do {name commands {tolerate {}}} {
    variable sessions
    set channel [dict get $sessions $name channel]
    set log [dict get $sessions $name log]
    set marks [expr {[dict get $sessions $name marks] + 1}]
    dict set sessions $name marks $marks
    set mark "bench-mark-$marks"
    foreach command $commands {puts $channel $command}
    puts $channel "echo $mark"
    set out {}
    while {[gets $channel line] >= 0} {
        puts $log $line
        if {$line eq $mark} {
            flush $log
            check $name $out $tolerate
            return $out
        }
        append out $line \n
    }
    flush $log
    error "bench: ngspice session $name ended before its commands did; see [file join [dir] $name.log]"
}

# Whether session NAME is open.
proc ::bench::session_exists {name} {
    variable sessions
    return [dict exists $sessions $name]
}

# End every session that is open.
proc ::bench::session_close_all {} {
    variable sessions
    foreach name [dict keys $sessions] {
        set channel [dict get $sessions $name channel]
        catch {puts $channel quit; flush $channel}
        catch {close $channel}
        catch {close [dict get $sessions $name log]}
    }
    set sessions {}
}

# A noise analysis with ARGS, as control lines for the decks on KLU (the trim session and the cell
# fixture): ngspice 45 has no noise analysis under KLU, so it runs on Sparse and KLU is set again.
proc ::bench::noise {args} {
    return [list "option sparse" "noise [join $args]" "option klu"]
}

# The value printed by ngspice as "NAME = VALUE" (print or meas); missing is an error.
proc ::bench::value {out name} {
    regsub -all {[][()\\.*+?^$|{}]} $name {\\&} quoted
    if {![regexp -line -- "^\\s*$quoted\\s*=\\s*(\\S+)" $out -> v]} {
        error "bench: no value of $name in the ngspice output"
    }
    return [meas::num $v $name]
}

# A figure line for signoff: only the figures of the plan's bench table are printed so.
proc ::bench::figure {name value} { puts [meas::fmt $name $value] }

# A diagnostic line that is no figure (no "="): the code a bench used, a partial result.
proc ::bench::note {name value} { puts [format "note: %s %.6g" $name $value] }

# Run BODY as a bench: any error is printed and ends the bench with exit 1.
proc ::bench::main {body} {
    set failed [catch {uplevel #0 $body} msg opts]
    session_close_all
    if {$failed} {
        puts stderr "bench error: $msg"
        puts stderr [dict get $opts -errorinfo]
        exit 1
    }
}
