# ==================================================================================================
# seq_tb.tcl: the sequencer's Icarus testbench, failures and unknowns
# ==================================================================================================

source [file join [pwd] tcl bench.tcl]

namespace eval ::seq_tb {}

# Output of a tool, with its stderr
proc ::seq_tb::tool {args} {
    if {[catch {exec {*}$args 2>@1} out]} {
        error "seq_tb: [lindex $args 0] failed:\n$out"
    }
    return $out
}

# Count from a summary line
proc ::seq_tb::count {out name} {
    set lines [regexp -all -inline -line -- "^\\s*$name\\M.*\$" $out]
    if {[llength $lines] != 1} {
        error "seq_tb: [llength $lines] summary lines start with $name, one expected"
    }
    if {![regexp -- "^$name = (\\d+)\$" [lindex $lines 0] -> n]} {
        error "seq_tb: garbled summary line \"[lindex $lines 0]\""
    }
    return $n
}

bench::main {
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set dir $env(SIGNOFF_DIR)
    } else {
        set dir [file join [pwd] build seq_tb]
    }
    file mkdir $dir
    set vvp [file join $dir mentune_seq_tb.vvp]
    file delete $vvp

    # build and run
    set log [seq_tb::tool iverilog -g2012 -Wall -o $vvp rtl/mentune_seq.sv tb/mentune_seq_tb.sv]
    foreach line [split $log \n] { if {$line ne ""} { puts "iverilog: $line" } }
    set out [seq_tb::tool vvp -n $vvp]

    # The testbench's lines are echoed behind a prefix, so that only the figures below read as
    # "name = number" to signoff.
    foreach line [split $out \n] { puts "tb: $line" }
    if {![regexp -line {^\S+: \$finish called at } $out]} {
        error "seq_tb: vvp ended without \$finish"
    }

    bench::figure failures [seq_tb::count $out failures]
    bench::figure unknowns [seq_tb::count $out unknowns]
}
