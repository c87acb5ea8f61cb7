# ==================================================================================================
# cmloop.tcl: loop gain of each node pair's CM loop
# ==================================================================================================

source [file join [pwd] tcl trim.tcl]

namespace eval ::cmloop {
    # node pairs: biquad instance, the pair's nets in the biquad, the same nets in the deck
    variable pairs {
        a1  xbq1 AP   AN   xdut.xbq1.ap xdut.xbq1.an
        b1  xbq1 OUTP OUTN xdut.b1p     xdut.b1n
        a2  xbq2 AP   AN   xdut.xbq2.ap xdut.xbq2.an
        out xbq2 OUTP OUTN outp         outn
    }
    variable cells {gm_cell gm_cell_in}
    variable sweep {dec 40 1k 1g}
}

# Port lists of CELLS from the .subckt lines of the SPICE file FILE, as a dict of cell to ports.
proc ::cmloop::ports {file cells} {
    if {[catch {open $file r} f]} {error "cmloop: cannot read $file"}
    set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    set ports [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            set name [string tolower $name]
            if {$name ni $cells} continue
            set list {}
            foreach word [regexp -all -inline {\S+} $rest] {
                if {[string first = $word] >= 0} break
                lappend list [string toupper $word]
            }
            dict set ports $name $list
        }
    }
    foreach cell $cells {
        if {![dict exists $ports $cell]} {error "cmloop: no subcircuit $cell in $file"}
    }
    return $ports
}

# The biquad netlist SOURCE written as TARGET, with the SENP and SENN of every instance of a cell
# in PORTS (cell to port list) taken from its net NET through a series source VSEN<NET>
# (0 V, AC 0) from net SEN_<NET>. Returns the nets sensed.
proc ::cmloop::break_sense {source target ports} {
    if {[catch {open $source r} f]} {error "cmloop: cannot read $source"}
    set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    set sensed {}
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*x} $line]} {
            set dev [bench::parse_instance $line]
            set model [dict get $dev model]
            if {[dict exists $ports $model]} {
                set cell_ports [dict get $ports $model]
                set nets [dict get $dev nets]
                if {[llength $nets] != [llength $cell_ports]} {
                    error "cmloop: [dict get $dev name] has [llength $nets] nets for the [llength $cell_ports] ports of $model"
                }
                set tokens [regexp -all -inline {(?:[^\s']|'[^']*')+} $line]
                foreach port {SENP SENN} {
                    set i [lsearch -exact $cell_ports $port]
                    if {$i < 0} {error "cmloop: $model has no port $port"}
                    set net [string toupper [lindex $nets $i]]
                    lset tokens [expr {$i + 1}] SEN_$net
                    if {$net ni $sensed} {lappend sensed $net}
                }
                set line [join $tokens]
            }
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            foreach net $sensed {lappend out "VSEN$net SEN_$net $net dc 0 ac 0"}
        }
        lappend out $line
    }
    set f [open $target w]
    puts $f "* [file tail $source] with its CMFB senses broken by series sources (written by cmloop.tcl)"
    puts $f [join $out \n]
    close $f
    return $sensed
}

bench::main {
    # a filter that no code trims (a node pair latched) is still measured, at the typical code
    if {[catch {trim::search} res]} {
        puts "note: trim found no code: $res"
        set code $::trim::start
    } else {
        lassign $res code fc
    }
    bench::session_close_all

    # the deck on its own biquad copy
    set root $::bench::root
    set copy [file join [bench::dir] biquad_cmloop.spice]
    set ports [cmloop::ports [bench::env NETLIST] $::cmloop::cells]
    set sensed [cmloop::break_sense [file join $root netlist biquad.spice] $copy $ports]
    foreach {name bq p n - -} $::cmloop::pairs {
        foreach net [list $p $n] {
            if {$net ni $sensed} {error "cmloop: no cell of the biquad senses $net"}
        }
    }
    set L [bench::deck "cmloop at code $code" -code $code]
    set i [lsearch -exact $L ".include $root/netlist/biquad.spice"]
    if {$i < 0} {error "cmloop: the deck does not include netlist/biquad.spice"}
    set L [lreplace $L $i $i ".include $copy"]
    lappend L ".option klu" ".option keepopinfo"
    bench::session_open cmloop $L

    # one AC run per node pair, its CM injected on both sides, the other loops closed
    set sources {}
    foreach {name bq p n - -} $::cmloop::pairs {
        foreach net [list $p $n] {lappend sources "@v.xdut.$bq.vsen[string tolower $net]\[acmag\]"}
    }
    set first 1
    set pms {}
    set gains {}
    set open {}
    foreach {name bq p n node_p node_n} $::cmloop::pairs {
        set C {}
        foreach source $sources {lappend C "alter $source = 0"}
        set sense_p xdut.$bq.sen_[string tolower $p]
        set sense_n xdut.$bq.sen_[string tolower $n]
        lappend C "alter @v.xdut.$bq.vsen[string tolower $p]\[acmag\] = 1"
        lappend C "alter @v.xdut.$bq.vsen[string tolower $n]\[acmag\] = 1"
        lappend C "ac $::cmloop::sweep"
        lappend C "let t = -(v($node_p)+v($node_n))/(v($sense_p)+v($sense_n))"
        lappend C "wrdata cmloop_$name.ac real(t) imag(t)"
        if {$first} {
            lappend C "setplot previous" "print v(vcm) v(xdut.vtune)"
            foreach {- - - - np nn} $::cmloop::pairs {lappend C "print v($np) v($nn)"}
        }
        set out [bench::session_do cmloop $C]
        if {$first} {
            set vcm [bench::value $out v(vcm)]
            set vt [bench::value $out v(xdut.vtune)]
            if {$vt < 0.3 || $vcm < 0.3} {
                error "cmloop: the bias chain did not start (VTUNE $vt V, VCM $vcm V)"
            }
            foreach {pair - - - np nn} $::cmloop::pairs {
                set error_mv [bench::cm_error_mv [bench::value $out v($np)] [bench::value $out v($nn)] $vcm]
                bench::note cm_err_${pair}_mv $error_mv
            }
            set first 0
        }

        lassign [meas::read_table [file join [bench::dir] cmloop_$name.ac]] f re - im
        if {[catch {meas::loop_margin $f $re $im} m]} {
            puts "note: pair $name has no phase margin: $m"
            lappend open $name
            set dc [expr {hypot([lindex $re 0], [lindex $im 0])}]
            if {$dc > 0} {
                bench::note dc_gain_${name}_db [expr {20.0 * log10($dc)}]
                lappend gains [expr {20.0 * log10($dc)}]
            }
            continue
        }
        bench::note dc_gain_${name}_db [dict get $m dc_db]
        bench::note ugf_${name}_mhz [expr {[dict get $m ugf] / 1e6}]
        bench::note pm_${name}_deg [dict get $m pm]
        if {[dict get $m crossings] > 1} {
            puts "note: pair $name crosses 0 dB [dict get $m crossings] times; the smallest margin is taken"
        }
        lappend gains [dict get $m dc_db]
        lappend pms [dict get $m pm]
    }

    if {[llength $gains]} {bench::note dc_gain_db [meas::worst_min $gains]}
    if {[llength $open]} {
        puts "note: no pm_deg figure: no phase margin for [join $open {, }]"
    } else {
        bench::figure pm_deg [meas::worst_min $pms]
    }
    bench::note code $code
}
