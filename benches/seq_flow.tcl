# ==================================================================================================
# seq_flow.tcl: sequencer through ORFS, OpenSTA and routing counts
# ==================================================================================================
source [file join [pwd] tcl bench.tcl]
package require json

namespace eval ::seq_flow {
    variable config [file join $::bench::root flow config.mk]
    variable sdc    [file join $::bench::root flow constraint.sdc]
    variable design mentune_seq
    # OpenSTA gives a slack of 1e30 where no path is constrained
    variable no_path 1e29
}

# ---- Flow --------------------------------------------------------------------------------------

proc ::seq_flow::make_args {} {
    if {![info exists ::env(FLOW_HOME)] || ![file exists [file join $::env(FLOW_HOME) Makefile]]} {
        error "seq_flow: FLOW_HOME does not hold the ORFS Makefile"
    }
    return [list -f [file join $::env(FLOW_HOME) Makefile] DESIGN_CONFIG=$::seq_flow::config]
}

proc ::seq_flow::var {name} {
    set out [exec make -s {*}[make_args] print-$name 2>@1]
    if {![regexp -line "^$name: (\\S.*)\$" $out -> value]} {
        error "seq_flow: ORFS gives no value for $name"
    }
    return [string trim $value]
}

proc ::seq_flow::run_flow {log} {
    # Yosys's abc hangs when TERM is unset or dumb and TMPDIR is a long path, so both are set.
    set ::env(TMPDIR) /tmp
    if {![info exists ::env(TERM)] || $::env(TERM) in {"" dumb}} { set ::env(TERM) xterm }

    if {[catch {exec make {*}[make_args] >& $log}]} {
        set f [open $log]; set lines [split [read $f] \n]; close $f
        puts stderr [join [lrange $lines end-30 end] \n]
        error "seq_flow: the flow failed; see $log"
    }
}

proc ::seq_flow::need {path} {
    if {![file isfile $path] || [file size $path] == 0} { error "seq_flow: $path is missing or empty" }
    return $path
}

proc ::seq_flow::metric {file key} {
    set f [open [need $file]]; set data [::json::json2dict [read $f]]; close $f
    if {![dict exists $data $key]} { error "seq_flow: no $key in $file" }
    set value [dict get $data $key]
    if {![string is integer -strict $value] && ![string is double -strict $value]} {
        error "seq_flow: $key in $file is not a number: \"$value\""
    }
    return $value
}

# ---- Tool runs ---------------------------------------------------------------------------------

# Writes SCRIPT as NAME.tcl in the run folder, runs the tool on it, and returns its output. Every
# error or warning fails the run, except lines matching TOLERATE, and so does a script that never
# reaches its last line.
proc ::seq_flow::tool {name command script {tolerate {}}} {
    set dir [bench::dir]
    set file [file join $dir $name.tcl]
    set f [open $file w]; puts $f $script; puts $f {puts "script-done"}; close $f

    set log [file join $dir $name.log]
    set rc [catch {exec {*}$command $file >& $log}]
    set f [open $log]; set out [read $f]; close $f

    set checked $out
    if {$tolerate ne ""} { regsub -all -line -- "^.*$tolerate.*\$" $checked {} checked }
    if {[regexp -line -- {^(\[?ERROR|Error|\[?WARNING|Warning).*$} $checked line]} {
        error "seq_flow: $name: $line (see $log)"
    }
    if {$rc || ![regexp -line {^script-done$} $out]} {
        error "seq_flow: $name did not finish; see $log"
    }
    return $out
}

proc ::seq_flow::value {out name what} {
    if {![regexp -line -- "^$name = (\\S+)\$" $out -> text]} {
        error "seq_flow: $what printed no $name"
    }
    set value [meas::num $text "$what $name"]
    if {abs($value) >= $::seq_flow::no_path} { error "seq_flow: $what found no path for $name" }
    return $value
}

proc ::seq_flow::sta {corner lib results} {
    set map [list @LIB@ $lib @RESULTS@ $results @SDC@ $::seq_flow::sdc @DESIGN@ $::seq_flow::design]
    set script [string map $map {
read_liberty @LIB@
read_verilog @RESULTS@/6_final.v
link_design @DESIGN@
read_sdc @SDC@
set_propagated_clock [all_clocks]
read_spef @RESULTS@/6_final.spef

# drivers with a load but no parasitics
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set text [sta::redirect_string_end]
puts $text
regexp {Found (\d+) partially unannotated} $text -> partial
set unannotated $partial
foreach {- name} [regexp -all -inline -line {^ (\S+)$} $text] {
    if {[llength [get_ports -quiet $name]]} { incr unannotated; continue }
    set net [get_nets -quiet -of_objects [get_pins $name]]
    if {$net eq "" || $net eq "NULL"} continue
    set loads [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
    incr loads [llength [get_ports -quiet -of_objects $net]]
    if {$loads > 0} { incr unannotated }
}
puts "unannotated = $unannotated"

# constraint gaps
sta::redirect_string_begin
check_setup -verbose
set text [string trim [sta::redirect_string_end]]
puts $text
puts "setup_issues = [expr {$text eq "" ? 0 : [llength [split $text \n]]}]"

# paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
puts "setup_slack = [worst_slack -max]"
puts "hold_slack = [worst_slack -min]"
}]
    set out [tool sta_$corner {sta -no_init -no_splash -exit} $script]

    foreach item {unannotated setup_issues} {
        if {[value $out $item "sta $corner"] != 0} {
            error "seq_flow: sta $corner: $item is not zero; see [file join [bench::dir] sta_$corner.log]"
        }
    }
    return [list [value $out setup_slack "sta $corner"] [value $out hold_slack "sta $corner"]]
}

proc ::seq_flow::unrouted {results} {
    set script [string map [list @RESULTS@ $results] {
read_db @RESULTS@/6_final.odb
puts "routed = [design_is_routed -verbose]"
}]
    # each unrouted net is named in an ODB-0232 warning, which is counted rather than failed on
    set out [tool route {openroad -no_init -no_splash -threads 1 -exit} $script {ODB-0232\]}]
    set count [regexp -all -line {ODB-0232\] Net .* is not routed} $out]
    set routed [value $out routed openroad]
    if {($routed == 1) != ($count == 0)} {
        error "seq_flow: design_is_routed gives $routed with $count unrouted nets named"
    }
    return $count
}

# ---- Bench -------------------------------------------------------------------------------------

bench::main {
    set work [seq_flow::var WORK_HOME]
    if {[file normalize $work] ne [file normalize [file join $::bench::root build flow]]} {
        error "seq_flow: WORK_HOME is $work, not build/flow"
    }
    set results [seq_flow::var RESULTS_DIR]
    set logs    [seq_flow::var LOG_DIR]
    set libs    [list slow [seq_flow::var SLOW_LIB_FILES] fast [seq_flow::var FAST_LIB_FILES]]

    # every run starts from an empty build/flow, because ORFS reuses what it finds there
    file delete -force $work
    seq_flow::run_flow [file join [bench::dir] flow.log]
    foreach name {6_final.v 6_final.spef 6_final.odb 6_final.gds} {
        seq_flow::need [file join $results $name]
    }

    # timing, both corners on the flow's one SPEF (the platform's nominal RC rules)
    set setup {}
    set hold {}
    foreach {corner lib} $libs {
        if {[llength $lib] != 1} { error "seq_flow: the $corner corner has [llength $lib] Liberty files" }
        lassign [seq_flow::sta $corner [seq_flow::need $lib] $results] s h
        bench::note setup_slack_${corner}_ns $s
        bench::note hold_slack_${corner}_ns $h
        lappend setup $s
        lappend hold $h
    }

    # routing
    set route [file join $logs 5_2_route.json]
    set drc     [seq_flow::metric $route detailedroute__route__drc_errors]
    set antenna [seq_flow::metric $route detailedroute__antenna__violating__nets]
    set open    [seq_flow::unrouted $results]
    bench::note drc_violations $drc
    bench::note antenna_nets $antenna
    bench::note unrouted_nets $open

    set report [file join $logs 6_report.json]
    bench::note cells [seq_flow::metric $report finish__design__instance__count__stdcell]
    bench::note core_area_um2 [seq_flow::metric $report finish__design__core__area]

    bench::figure setup_slack_ns [meas::worst_min $setup]
    bench::figure hold_slack_ns [meas::worst_min $hold]
    bench::figure violations [expr {$drc + $antenna + $open}]
}
