# ==================================================================================================
# symbol.test: xschem symbol of the macro against its netlist
# ==================================================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

proc slurp {file} {
    set f [open $file]
    set text [read $f]
    close $f
    return $text
}

# pins of a symbol: name and the centre of its pin box
proc symbol_pins {file} {
    set pins {}
    foreach line [split [slurp $file] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{.*name=(\w+)} $line -> x1 y1 x2 y2 name]} {
            lappend pins $name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
        }
    }
    return $pins
}

# ports of .subckt NAME in a SPICE file, continuation lines joined
proc subckt_ports {file name} {
    regsub -all {\n\+} [slurp $file] { } text
    if {![regexp -line -nocase "^\\.subckt\\s+$name\\s+(\[^\\n\]*)\$" $text -> ports]} {
        error "no .subckt $name in $file"
    }
    set result {}
    foreach word $ports {if {![string match *=* $word]} {lappend result $word}}
    return $result
}

test symbol-1 {the symbol netlists its pins in the order of .subckt mentune} -body {
    set work [file join $root build symbol_test]
    file delete -force $work
    file mkdir $work
    # xschem stops without its folder in HOME
    if {[info exists ::env(HOME)] && $::env(HOME) ne ""} {file mkdir [file join $::env(HOME) .xschem]}
    set lines [list "v {xschem version=3.4.6 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines "C {[file join $root xschem mentune.sym]} 0 0 0 0 {name=x1}"
    set k 0
    foreach {name x y} [symbol_pins [file join $root xschem mentune.sym]] {
        lappend lines "C {lab_pin.sym} $x $y 0 0 {name=l[incr k] lab=n_[string tolower $name]}"
    }
    set f [open [file join $work check.sch] w]
    puts $f [join $lines \n]
    close $f
    # xschem exits with 10 on a schematic of bare label pins, so its netlist is what is checked
    catch {exec xschem -n -s -q -x --rcfile [file join $pdk sky130A libs.tech xschem xschemrc] \
        -o $work -N check.spice [file join $work check.sch] > [file join $work check.log] 2>@1}
    if {![regexp -line {^x1 (.*) mentune$} [slurp [file join $work check.spice]] -> nodes]} {
        error "no instance line x1 in [file join $work check.spice]"
    }
    set want {}
    foreach port [subckt_ports [file join $root netlist mentune.spice] mentune] {
        lappend want n_[string tolower $port]
    }
    if {$nodes eq [join $want]} {return ok}
    return "symbol gives {$nodes}, netlist wants {[join $want]}"
} -result ok

cleanupTests
