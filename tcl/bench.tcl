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

# ---- Netlist devices ----------------------------------------------------------------------------

# The device lines of subcircuit CELL in the SPICE file FILE, continuation lines joined. Each
# device is a dict: name, model, nets (list), params (dict, keys in lower case). Only instances
# of subcircuits (X lines) are read, as the kit's devices are. A missing subcircuit is an error.
proc ::bench::subckt_devices {file cell} {
    if {[catch {open $file r} f]} {error "bench: cannot read $file"}
    set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    set devices {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [string equal -nocase $name $cell]
            if {$inside} {set found 1}
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            if {$inside} break
            continue
        }
        if {!$inside || ![regexp -nocase {^x} $line]} continue
        lappend devices [parse_instance $line]
    }
    if {!$found} {error "bench: no subcircuit $cell in $file"}
    return $devices
}

# One X line as a dict (name, model, nets, params); quoted values may hold spaces.
proc ::bench::parse_instance {line} {
    set tokens [regexp -all -inline {(?:[^\s']|'[^']*')+} $line]
    set words {}
    set params [dict create]
    foreach t [lrange $tokens 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $t -> key value]} {
            dict set params [string tolower $key] [string trim $value ']
        } elseif {[dict size $params]} {
            error "bench: a net after the parameters in \"$line\""
        } else {
            lappend words $t
        }
    }
    if {[llength $words] < 2} {error "bench: no model in \"$line\""}
    return [dict create name [lindex $tokens 0] model [string tolower [lindex $words end]] \
        nets [lrange $words 0 end-1] params $params]
}

# The MOS devices of DEVICES as dicts of: name, type (n or p), model, d g s b (nets, upper case),
# w (one finger's width), l, fingers (nf times m). A size that is not a number is an error.
proc ::bench::mos_devices {devices} {
    set out {}
    foreach dev $devices {
        if {![regexp {__([np])fet_} [dict get $dev model] -> type]} continue
        set nets [dict get $dev nets]
        if {[llength $nets] != 4} {error "bench: [dict get $dev name] has [llength $nets] nets, not 4"}
        set p [dict get $dev params]
        foreach key {w l} {
            if {![dict exists $p $key]} {error "bench: [dict get $dev name] has no $key"}
        }
        set w [meas::num [dict get $p w] "[dict get $dev name] W"]
        set l [meas::num [dict get $p l] "[dict get $dev name] L"]
        set nf [expr {[dict exists $p nf] ? [meas::num [dict get $p nf] nf] : 1}]
        set m [expr {[dict exists $p m] ? [meas::num [dict get $p m] m] : 1}]
        if {$nf < 1 || $m < 1 || $w <= 0 || $l <= 0} {error "bench: [dict get $dev name]: bad size"}
        lassign [string toupper $nets] d g s b
        lappend out [dict create name [dict get $dev name] type $type model [dict get $dev model] \
            d $d g $g s $s b $b w [expr {$w / $nf}] l $l fingers [expr {round($nf * $m)}]]
    }
    return $out
}

# Roles of the MOS devices MOS of one schematic cell. A diode has its gate on its drain, or on the
# drain of a series device of its own type whose source is its drain (a reference held at its
# mirror's Vds by a replica). A device whose gate is a diode's gate of its own type, and which is
# no diode itself, is a current source: a cascode when its source is the drain of another such
# device, else a mirror of those diodes. Names in EXCLUDE (boost detectors, whose output node rests
# near a rail by design) are left out, and each must exist. Returns a list of dicts: name, role,
# refs (the diodes on its gate).
proc ::bench::current_sources {mos {exclude {}}} {
    set diodes [dict create]
    set references {}
    foreach dev $mos {
        set key [dict get $dev type],[dict get $dev g]
        if {[dict get $dev g] eq [dict get $dev d]} {
            dict lappend diodes $key [dict get $dev name]
            lappend references [dict get $dev name]
            continue
        }
        foreach series $mos {
            if {[dict get $series type] eq [dict get $dev type] && [dict get $series d] eq [dict get $dev g]
                    && [dict get $series s] eq [dict get $dev d]} {
                dict lappend diodes $key [dict get $dev name]
                lappend references [dict get $dev name]
                break
            }
        }
    }
    set names {}
    foreach dev $mos {lappend names [dict get $dev name]}
    foreach name $exclude {
        if {[lsearch -exact -nocase $names $name] < 0} {error "bench: excluded device $name is not in the cell"}
    }
    set sources {}
    foreach dev $mos {
        set key [dict get $dev type],[dict get $dev g]
        if {[dict get $dev name] in $references || ![dict exists $diodes $key]} continue
        if {[lsearch -exact -nocase $exclude [dict get $dev name]] >= 0} continue
        lappend sources $dev
    }
    set drains {}
    foreach dev $sources {lappend drains [dict get $dev d]}
    set out {}
    foreach dev $sources {
        set role [expr {[dict get $dev s] in $drains ? "cascode" : "mirror"}]
        lappend out [dict create name [dict get $dev name] role $role \
            refs [dict get $diodes [dict get $dev type],[dict get $dev g]]]
    }
    return $out
}

# Instances in the netlist NETLIST (MOS dicts) of each device named in NAMES among the schematic's
# MOS dicts SCHEMATIC. Nets are compared without case. A schematic net that the netlist does not
# hold (a source node that extraction renamed) stands for one netlist net that the schematic does
# not name, the same for every device. Every finger must be found, the drawn width and length
# within 0.1 %; either end of the channel may be the drain. Devices with the same size and nets
# share their instances. Returns a dict of name to the list of netlist instance names.
proc ::bench::match_devices {schematic netlist names} {
    set schematic_nets {}
    foreach dev $schematic {foreach t {d g s b} {dict set schematic_nets [dict get $dev $t] 1}}
    set netlist_nets {}
    foreach dev $netlist {foreach t {d g s b} {dict set netlist_nets [string toupper [dict get $dev $t]] 1}}
    set bound [dict create]
    set taken [dict create]
    set result [dict create]
    foreach name $names {
        set dev {}
        foreach candidate $schematic {
            if {[string equal -nocase [dict get $candidate name] $name]} {set dev $candidate}
        }
        if {$dev eq {}} {error "bench: device $name is not in the schematic"}
        set key [signature $dev]
        set fingers 0
        foreach other $schematic {
            if {[signature $other] eq $key} {incr fingers [dict get $other fingers]}
        }
        if {[dict exists $result $key]} {
            dict set result $name [dict get $result $key]
            continue
        }
        set groups [dict create]
        foreach inst $netlist {
            if {[dict exists $taken [dict get $inst name]]} continue
            if {[dict get $inst model] ne [dict get $dev model]} continue
            if {![near_size [dict get $inst w] [dict get $dev w]] || ![near_size [dict get $inst l] [dict get $dev l]]} continue
            foreach iterms {{d g s b} {s g d b}} {
                set binding [bind_nets $dev $inst {d g s b} $iterms \
                    $bound $schematic_nets $netlist_nets]
                if {$binding ne "none"} {
                    dict lappend groups $binding [dict get $inst name] [dict get $inst fingers]
                    break
                }
            }
        }
        set found 0
        foreach binding [lsort [dict keys $groups]] {
            set count 0
            foreach {inst n} [dict get $groups $binding] {incr count $n}
            if {$count == $fingers} {set chosen $binding; set found 1; break}
        }
        if {!$found} {
            set seen {}
            dict for {binding list} $groups {
                set count 0
                foreach {inst n} $list {incr count $n}
                lappend seen $count
            }
            error "bench: device $name ([dict get $dev d] [dict get $dev g] [dict get $dev s], W/nf\
                [dict get $dev w] L [dict get $dev l], $fingers fingers) is not in the netlist\
                (finger counts found: [expr {[llength $seen] ? [join $seen {, }] : {none}}])"
        }
        set instances {}
        foreach {inst n} [dict get $groups $chosen] {
            lappend instances $inst
            dict set taken $inst 1
        }
        dict for {net to} $chosen {dict set bound $net $to}
        dict set result $key $instances
        dict set result $name $instances
    }
    set out [dict create]
    foreach name $names {dict set out $name [dict get $result $name]}
    return $out
}

# The size and nets of a schematic MOS dict, as a key.
proc ::bench::signature {dev} {
    return [list [dict get $dev model] [dict get $dev w] [dict get $dev l] \
        [lsort [list [dict get $dev d] [dict get $dev s]]] [dict get $dev g] [dict get $dev b]]
}

proc ::bench::near_size {a b} { return [expr {abs($a - $b) <= 1e-3 * abs($b)}] }

# The nets that the schematic device DEV's terminals TERMS must take for the netlist instance
# INST's terminals ITERMS to match, as a dict of schematic net to netlist net (only for nets the
# netlist does not hold), with BOUND holding earlier choices; "none" when they can't match.
proc ::bench::bind_nets {dev inst terms iterms bound schematic_nets netlist_nets} {
    set binding [dict create]
    foreach t $terms it $iterms {
        set net [dict get $dev $t]
        set to [string toupper [dict get $inst $it]]
        if {[dict exists $netlist_nets $net]} {
            if {$to ne $net} {return none}
        } elseif {[dict exists $bound $net]} {
            if {[dict get $bound $net] ne $to} {return none}
        } elseif {[dict exists $binding $net]} {
            if {[dict get $binding $net] ne $to} {return none}
        } else {
            # a renamed net: one that the schematic does not name and no other net has taken
            if {[dict exists $schematic_nets $to]} {return none}
            foreach {from other} $bound {if {$other eq $to} {return none}}
            foreach {from other} $binding {if {$other eq $to} {return none}}
            dict set binding $net $to
        }
    }
    return [lsort -stride 2 $binding]
}

# Paths of the instances of CELLS under subcircuit TOP of the SPICE files FILES, each prefixed by
# PREFIX and lower case, as a list of path and cell pairs; subcircuits of FILES are walked.
proc ::bench::cell_instances {files top cells prefix} {
    set defined [dict create]
    foreach file $files {
        if {[catch {open $file r} f]} {error "bench: cannot read $file"}
        set text [read $f]; close $f
        foreach {- name} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} $text] {
            dict set defined [string tolower $name] $file
        }
    }
    if {![dict exists $defined [string tolower $top]]} {error "bench: no subcircuit $top in $files"}
    set out {}
    foreach dev [subckt_devices [dict get $defined [string tolower $top]] $top] {
        set model [dict get $dev model]
        set path $prefix.[string tolower [dict get $dev name]]
        if {[lsearch -exact -nocase $cells $model] >= 0} {
            lappend out $path $model
        } elseif {[dict exists $defined $model]} {
            lappend out {*}[cell_instances $files $model $cells $path]
        }
    }
    return $out
}

# The smallest ratio of RATIOS (a dict of key to value) as {key value}; an empty dict is an error.
proc ::bench::smallest {ratios} {
    if {[dict size $ratios] == 0} {error "bench: no values to take the smallest of"}
    set best {}
    dict for {key value} $ratios {
        set value [meas::num $value $key]
        if {$best eq {} || $value < [lindex $best 1]} {set best [list $key $value]}
    }
    return $best
}

# The value of largest magnitude of VALUES (a dict of key to signed value) as {key value}.
proc ::bench::largest_magnitude {values} {
    if {[dict size $values] == 0} {error "bench: no values to take the largest of"}
    set best {}
    dict for {key value} $values {
        set value [meas::num $value $key]
        if {$best eq {} || abs($value) > abs([lindex $best 1])} {set best [list $key $value]}
    }
    return $best
}

# Vds over Vdsat of one MOS from its signed op values; a finger drawn with its channel ends
# swapped, or a pfet, reads both negative. A Vdsat of zero is an error.
proc ::bench::vds_over_vdsat {vds vdsat} {
    set vds [meas::num $vds Vds]
    set vdsat [meas::num $vdsat Vdsat]
    if {$vdsat == 0} {error "bench: Vdsat is zero"}
    return [expr {abs($vds) / abs($vdsat)}]
}

# Common mode of the node pair at VP and VN against VCM, in mV (positive above VCM).
proc ::bench::cm_error_mv {vp vn vcm} {
    set vp [meas::num $vp VP]; set vn [meas::num $vn VN]; set vcm [meas::num $vcm VCM]
    return [expr {(($vp + $vn) / 2.0 - $vcm) * 1e3}]
}
