# ==================================================================================================
# devices.tcl: kit devices of the netlists and layout scripts
# ==================================================================================================

namespace eval ::devices {
    variable allowed {
        sky130_fd_pr__nfet_01v8
        sky130_fd_pr__pfet_01v8
        sky130_fd_pr__cap_mim_m3_1
        sky130_fd_pr__res_high_po_0p35
        sky130_fd_pr__res_high_po_0p69
        sky130_fd_pr__res_high_po_1p41
        sky130_fd_pr__res_high_po_2p85
        sky130_fd_pr__res_high_po_5p73
    }
}

proc ::devices::allowed {model} {
    variable allowed
    return [expr {[string tolower $model] in $allowed}]
}

proc ::devices::slurp {file} {
    if {[catch {open $file r} f]} {error "$file: cannot read"}
    set text [string map {\r {}} [read $f]]
    close $f
    return $text
}

# ==================================================================================================
# Netlists
# ==================================================================================================

# Lines of a SPICE file, continuation lines joined, comments and blank lines dropped
proc ::devices::spice_lines {file} {
    set text [slurp $file]
    if {[string trim $text] eq ""} {error "$file: empty"}
    regsub -all {\n[ \t]*\+} $text { } text
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "*"} {lappend lines $line}
    }
    return $lines
}

# Names defined by .subckt in FILES, lower case; unreadable files are left to check_netlists
proc ::devices::cells {files} {
    set cells {}
    foreach file $files {
        if {[catch {spice_lines $file} lines]} continue
        foreach line $lines {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {lappend cells [string tolower $name]}
        }
    }
    return $cells
}

# Instance lines of FILE, each as its words without parameters (name, nets, model or value)
proc ::devices::instances {file} {
    set out {}
    foreach line [spice_lines $file] {
        if {[string index $line 0] eq "."} continue
        set words {}
        foreach token [regexp -all -inline {(?:[^\s'\{]|'[^']*'|\{[^\}]*\})+} $line] {
            if {![string match *=* $token]} {lappend words $token}
        }
        lappend out $words
    }
    if {![llength $out]} {error "$file: no instance"}
    return $out
}

# The estimated wire loads of netlist/biquad.spice and netlist/mentune.spice stand for routing
# that is not drawn yet. They are allowed as plain capacitors named Cw*: two nets and a value.
proc ::devices::wire_load {words} {
    return [expr {[llength $words] == 4 && [string match -nocase cw* [lindex $words 0]]
                  && [regexp {^[0-9.\{']} [lindex $words 3]]}]
}

# Failures of one netlist. The kit's devices are subcircuits in ngspice, so an M, R or C line is
# an element of its own and fails.
proc ::devices::netlist_failures {file cells} {
    if {[catch {instances $file} found]} {return [list $found]}
    set failures {}
    foreach words $found {
        set name  [lindex $words 0]
        set model [lindex $words end]
        if {[string match -nocase x* $name]} {
            if {[string match -nocase sky130_* $model]} {
                if {[allowed $model]} continue
            } elseif {[string tolower $model] in $cells} {
                continue
            }
            lappend failures "$file: $name uses $model"
        } elseif {![wire_load $words]} {
            lappend failures "$file: $name is an element, not a kit device"
        }
    }
    return $failures
}

# Failures of FILES; a call to a cell defined in any of them is no device
proc ::devices::check_netlists {files} {
    set cells [cells $files]
    set failures {}
    foreach file $files {lappend failures {*}[netlist_failures $file $cells]}
    return $failures
}

# ==================================================================================================
# Layout scripts
# ==================================================================================================

# Script text with backslash-newlines joined and comment lines blanked
proc ::devices::script_text {file} {
    set text [slurp $file]
    regsub -all {\\\n[ \t]*} $text { } text
    regsub -all -line {^[ \t]*#.*$} $text {} text
    return $text
}

# Words of the command at index START of TEXT, braces, brackets and quotes kept whole
proc ::devices::command_words {text start} {
    set words {}
    set word  ""
    set depth 0
    set quote 0
    for {set i $start} {$i < [string length $text]} {incr i} {
        set c [string index $text $i]
        if {$c eq "\\"} {
            append word $c[string index $text [incr i]]
            continue
        }
        if {$depth == 0 && !$quote} {
            if {$c in {" " "\t"}} {
                if {$word ne ""} {lappend words $word}
                set word ""
                continue
            }
            if {$c in {"\n" ";" "\}" "\]"}} break
        }
        switch -- $c {
            "\{" - "\[" {incr depth}
            "\}" - "\]" {incr depth -1}
            "\"" {if {$depth == 0} {set quote [expr {!$quote}]}}
        }
        append word $c
    }
    if {$word ne ""} {lappend words $word}
    return $words
}

# Every command NAME (a regexp) in TEXT as its list of words
proc ::devices::commands {text name} {
    set out {}
    foreach {- at} [regexp -all -inline -indices -line "(?:^|\[;\{\[\])\[ \t\]*(${name})\[ \t\]" $text] {
        lappend out [command_words $text [lindex $at 0]]
    }
    return $out
}

# The value of WORD, or an error when Tcl would build it at run time
proc ::devices::literal {word} {
    if {[string match "{\\*}*" $word]} {error "expanded at run time"}
    if {[regexp {^\{(.*)\}$} $word -> inner]} {return $inner}
    regexp {^"(.*)"$} $word -> word
    if {[regexp {[$\[\\]} $word]} {error "built at run time"}
    return $word
}

# VT is read by position, as the seventh argument of mos, so that optional arguments can follow
# it; a mos without VT takes the body net there. A word there that looks like a Vt flavour (lvt,
# hvt, ulvt, ...) names another device; any other word is taken as a net and leaves the plain
# device.
proc ::devices::flavour {word} {
    return [regexp -nocase {^[a-z]{0,2}vt$} $word]
}

# Names of the devices that mos and resistor build from their arguments
proc ::devices::mos_model {words} {
    if {[llength $words] < 7} {error "too few arguments"}
    if {[catch {literal [lindex $words 2]} kind]} {error "kind $kind"}
    if {$kind ni {n p}} {error "kind $kind is neither n nor p"}
    set model sky130_fd_pr__${kind}fet_01v8
    if {[catch {literal [lindex $words 7]} vt]} {error "VT $vt"}
    if {[flavour $vt]} {append model _$vt}
    return $model
}

proc ::devices::resistor_model {words} {
    if {[catch {literal [lindex $words 2]} width]} {error "width $width"}
    if {![string is double -strict $width]} {error "width $width is no number"}
    return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
}

# Kit name of a literal gencell device (sky130::sky130_fd_pr__...)
proc ::devices::gencell_model {word} {
    regsub {^(::)?(sky130::)?} [literal $word] {} model
    return $model
}

# The helpers' argument positions that mos_model and resistor_model rely on
proc ::devices::signature_failures {file text} {
    set failures {}
    foreach words [commands $text proc] {
        lassign $words - name arguments
        set names {}
        foreach argument [literal $arguments] {lappend names [lindex $argument 0]}
        if {$name eq "mos" && ([lindex $names 1] ne "kind" || [lindex $names 6] ni {vt body}
                               || [lsearch -exact [lrange $names 7 end] vt] >= 0)} {
            lappend failures "$file: mos takes {$names}, not kind second and vt or body seventh"
        }
        if {$name eq "resistor" && [lindex $names 1] ne "w"} {
            lappend failures "$file: resistor takes {$names}, not w second"
        }
    }
    return $failures
}

# Devices placed by the layout script FILE ({name model} pairs) and its failures, as a dict.
# magic::gencell on a variable is read only when each value set to that variable is a kit name or
# one of the names that mos and resistor build; their calls then give the devices.
proc ::devices::placed {file} {
    set text [script_text $file]
    set devices {}
    set failures [signature_failures $file $text]

    # gencell calls, each variable read once
    set read {}
    foreach words [commands $text {(?:::)?magic::gencell}] {
        set word [lindex $words 1]
        if {![regexp {^\$\{?(\w+)\}?$} $word -> variable]} {
            if {[catch {gencell_model $word} model]} {
                lappend failures "$file: cannot read gencell of $word (device name $model)"
            } else {
                lappend devices [list [lindex $words 2] $model]
            }
            continue
        }
        if {$variable in $read} continue
        lappend read $variable
        set values {}
        foreach assignment [commands $text set] {
            if {[lindex $assignment 1] eq $variable} {lappend values [lindex $assignment 2]}
        }
        if {![llength $values]} {lappend failures "$file: gencell of \$$variable, which is never set"}
        foreach value $values {
            if {[regexp {^sky130::sky130_fd_pr__\$\{?kind\}?fet_01v8(\[.*\])?$} $value]
                || [regexp {^sky130::sky130_fd_pr__res_high_po_\$\{?code\}?$} $value]} continue
            if {[catch {gencell_model $value} model]} {
                lappend failures "$file: cannot read gencell of \$$variable = $value (device name $model)"
            } else {
                lappend devices [list \$$variable $model]
            }
        }
    }

    # helper calls
    foreach helper {mos resistor} {
        foreach words [commands $text $helper] {
            if {[catch {${helper}_model $words} model]} {
                lappend failures "$file: cannot read $helper [lindex $words 1] ($model)"
            } else {
                lappend devices [list [lindex $words 1] $model]
            }
        }
    }

    foreach device $devices {
        lassign $device name model
        if {![allowed $model]} {lappend failures "$file: $name places $model"}
    }
    return [dict create devices $devices failures $failures]
}

# Failures of the layout scripts FILES, which together must place a device
proc ::devices::check_layouts {files} {
    set failures {}
    set count 0
    foreach file $files {
        if {[catch {placed $file} result]} {
            lappend failures $result
            continue
        }
        incr count [llength [dict get $result devices]]
        lappend failures {*}[dict get $result failures]
    }
    if {!$count} {lappend failures "no device placed by {$files}"}
    return $failures
}
