# ==================================================================================================
# optable.tcl: current-source headroom and node-pair common mode
# ==================================================================================================

source [file join [pwd] tcl trim.tcl]

namespace eval ::optable {
    variable cells {gm_cell gm_cell_in bias_dist tune_dac}

    # Detectors of the start-up, kick and slew boosts are left out: their output node rests near a
    # rail by design, so a mirror device that loads it is out of saturation whenever the boost is
    # idle.
    variable detectors {
        gm_cell    {XMPS XMNS}
        gm_cell_in {XMPS XMNS}
        bias_dist  {XMSB XMKB XMST XMKT}
        tune_dac   {XMPKL XMKS}
    }

    variable pairs {
        a1  xdut.xbq1.ap xdut.xbq1.an
        b1  xdut.b1p     xdut.b1n
        a2  xdut.xbq2.ap xdut.xbq2.an
        out outp         outn
    }
    variable code_high  29
    variable peak       0.25
    variable peak_tol   0.5e-3
    variable peak_steps 6
}

# Schematic devices, roles and netlist instances of every cell: a dict of cell to a dict of
# mos (schematic MOS dicts), sources (current_sources dicts) and instances (name to netlist names).
proc ::optable::devices {} {
    variable cells
    variable detectors
    set out [dict create]
    foreach cell $cells {
        set schematic [bench::mos_devices [bench::subckt_devices \
            [file join $::bench::root build xschem $cell.spice] $cell]]
        set sources [bench::current_sources $schematic [dict get $detectors $cell]]
        set names {}
        foreach source $sources {lappend names [dict get $source name] {*}[dict get $source refs]}
        set netlist [bench::mos_devices [bench::subckt_devices [bench::env NETLIST] $cell]]
        set instances [bench::match_devices $schematic $netlist [lsort -unique $names]]

        # on a schematic netlist the nets must lead to each device's own name
        set netlist_names {}
        foreach dev $netlist {lappend netlist_names [string toupper [dict get $dev name]]}
        dict for {name list} $instances {
            if {[string toupper $name] in $netlist_names && [string toupper $list] ne [string toupper $name]} {
                error "optable: $cell $name matched to $list, not to its own name"
            }
        }
        dict set out $cell [dict create mos $schematic sources $sources instances $instances]
    }
    return $out
}

# The ngspice vectors of the netlist instance INST of cell instance PATH, for quantity Q.
proc ::optable::probe {path inst model q} {
    return "@m.$path.[string tolower $inst].m$model\[$q\]"
}

# Operating point of the session at the input differential DIFF (V): returns a dict of the node
# voltages and the output differential (diff).
proc ::optable::op {diff} {
    set half [expr {$diff / 2.0}]
    set C [list "alter @vip\[dc\] = $half" "alter @vin\[dc\] = [expr {-$half}]" "op"]
    set nodes {v(vcm) v(xdut.vtune) v(outp) v(outn)}
    foreach {name p n} $::optable::pairs {lappend nodes v($p) v($n)}
    set nodes [lsort -unique $nodes]
    lappend C "print [join $nodes]"
    set out [bench::session_do trim $C]
    set values [dict create]
    foreach name $nodes {dict set values $name [bench::value $out $name]}
    set vt [dict get $values v(xdut.vtune)]
    set vcm [dict get $values v(vcm)]
    if {$vt < 0.3 || $vcm < 0.3} {
        error "optable: the bias chain is not up at input $diff V (VTUNE $vt V, VCM $vcm V)"
    }
    dict set values diff [expr {[dict get $values v(outp)] - [dict get $values v(outn)]}]
    return $values
}

# VALUES with the device quantities PROBES of the last operating point added.
proc ::optable::readout {values probes} {
    # The prints go in batches, each read before the next is sent: a whole extracted filter's
    # values overfill the pipe while the commands are still being written, and both sides stall.
    foreach chunk [chunks $probes 40] {
        set out [bench::session_do trim [list "print [join $chunk]"]]
        foreach name $chunk {dict set values $name [bench::value $out $name]}
    }
    return $values
}

proc ::optable::chunks {list n} {
    set out {}
    for {set i 0} {$i < [llength $list]} {incr i $n} {lappend out [lrange $list $i [expr {$i + $n - 1}]]}
    return $out
}

# The operating point whose output differential is TARGET (V), found by secant steps from the
# point at rest (output differential REST) and a unity-gain guess; returns {input values}. Not
# reaching it within the step count is an error.
proc ::optable::peak {target probes rest} {
    variable peak_tol
    variable peak_steps
    set x0 0.0
    set y0 $rest
    set x1 $target
    for {set k 0} {$k < $peak_steps} {incr k} {
        set values [op $x1]
        set y1 [dict get $values diff]
        if {abs($y1 - $target) <= $peak_tol} {return [list $x1 [readout $values $probes]]}
        if {$y1 == $y0} {error "optable: the output does not follow the input near $x1 V"}
        set x2 [expr {$x1 + ($target - $y1) * ($x1 - $x0) / ($y1 - $y0)}]
        set x0 $x1; set y0 $y1; set x1 $x2
    }
    error "optable: no input gives $target V at the output within $peak_steps steps (last $y1 V at $x1 V)"
}

bench::main {
    lassign [trim::search] code fc
    set devices [optable::devices]
    set instances [bench::cell_instances \
        [list [file join $::bench::root netlist mentune.spice] [file join $::bench::root netlist biquad.spice]] \
        mentune $::optable::cells xdut]

    # probes of every current source and its diodes, in every cell instance
    set probes {}
    foreach {path cell} $instances {
        set cellinfo [dict get $devices $cell]
        foreach dev [dict get $cellinfo mos] {set models([dict get $dev name]) [dict get $dev model]}
        dict for {name list} [dict get $cellinfo instances] {
            foreach inst $list {
                foreach q {vds vdsat id} {lappend probes [optable::probe $path $inst $models($name) $q]}
            }
        }
    }

    # both codes, at rest and at either output peak
    set points {}
    foreach c [lsort -unique -integer [list $code $::optable::code_high]] {
        bench::session_do trim [trim::select $c]
        set rest [optable::readout [optable::op 0.0] $probes]
        lappend points "code $c, rest" $rest
        foreach sign {1 -1} {
            lassign [optable::peak [expr {$sign * $::optable::peak}] $probes [dict get $rest diff]] input values
            bench::note input_code${c}_[expr {$sign > 0 ? "pos" : "neg"}]_mv [expr {$input * 1e3}]
            lappend points "code $c, [expr {$sign > 0 ? "+" : "-"}]peak" $values
        }
    }

    # headroom of every current source over instances and points
    set ratios [dict create]
    set rows {}
    foreach cell $::optable::cells {
        set cellinfo [dict get $devices $cell]
        foreach dev [dict get $cellinfo mos] {set mos([dict get $dev name]) $dev}
        foreach source [dict get $cellinfo sources] {
            set name [dict get $source name]
            set worst {}
            set measured {}
            foreach {path c} $instances {
                if {$c ne $cell} continue
                foreach {label values} $points {
                    set id 0.0
                    foreach inst [dict get $cellinfo instances $name] {
                        set model [dict get $mos($name) model]
                        set vds [dict get $values [optable::probe $path $inst $model vds]]
                        set vdsat [dict get $values [optable::probe $path $inst $model vdsat]]
                        set id [expr {$id + abs([dict get $values [optable::probe $path $inst $model id]])}]
                        set r [bench::vds_over_vdsat $vds $vdsat]
                        set vds [expr {abs($vds)}]; set vdsat [expr {abs($vdsat)}]
                        set key "$path.[string tolower $name] ($label)"
                        if {![dict exists $ratios $key] || $r < [dict get $ratios $key]} {dict set ratios $key $r}
                        if {$worst eq {} || $r < [lindex $worst 0]} {set worst [list $r $vds $vdsat $path $label]}
                    }

                    # mirror ratio at the trimmed code, at rest
                    if {$label eq [lindex $points 0]} {
                        set ref 0.0
                        foreach diode [dict get $source refs] {
                            set model [dict get $mos($diode) model]
                            foreach inst [dict get $cellinfo instances $diode] {
                                set ref [expr {$ref + abs([dict get $values [optable::probe $path $inst $model id]])}]
                            }
                        }
                        lappend measured [expr {$id / $ref}]
                    }
                }
            }
            set drawn_ref 0.0
            foreach diode [dict get $source refs] {
                set d $mos($diode)
                set drawn_ref [expr {$drawn_ref + [dict get $d w] * [dict get $d fingers] / [dict get $d l]}]
            }
            set d $mos($name)
            set drawn [expr {[dict get $d w] * [dict get $d fingers] / [dict get $d l] / $drawn_ref}]
            lappend rows [list $cell $name [dict get $source role] [join [dict get $source refs] +] \
                [format "%.4g/%.4g" [expr {[dict get $d w] * [dict get $d fingers]}] [dict get $d l]] \
                [llength [dict get $cellinfo instances $name]] $drawn [meas::worst_min $measured] [meas::worst_max $measured] {*}$worst]
        }
    }

    puts "# code $code, fc [format %.3f [expr {$fc / 1e6}]] MHz"
    set left {}
    foreach cell $::optable::cells {
        set names [dict get $::optable::detectors $cell]
        if {[llength $names]} {lappend left "$cell [string map {XM M} [join $names]]"}
    }
    puts "# detectors left out: [join $left {, }]"
    puts "# mirror ratios: drawn, and measured at the trimmed code at rest over the cell's instances"
    puts [format "# %-10s %-7s %-7s %-11s %-10s %5s %8s %15s %7s %7s %7s  %s" \
        cell device role reference W/L_um inst drawn measured Vds_V Vdsat_V ratio "worst at"]
    foreach row $rows {
        lassign $row cell name role refs size found drawn mmin mmax r vds vdsat path label
        set ratio [expr {$role eq "cascode" ? "-" : [format %.3f $drawn]}]
        set meas [expr {$role eq "cascode" ? "-" : [format "%.3f..%.3f" $mmin $mmax]}]
        puts [format "# %-10s %-7s %-7s %-11s %-10s %5d %8s %15s %7.3f %7.3f %7.2f  %s" \
            $cell [string range $name 1 end] $role [string map {XM M} $refs] $size $found $ratio $meas $vds $vdsat $r "$path, $label"]
    }

    lassign [bench::smallest $ratios] where ratio
    puts "note: smallest Vds/Vdsat at $where"
    bench::figure min_vds_vdsat $ratio

    set errors [dict create]
    foreach {label values} $points {
        foreach {name p n} $::optable::pairs {
            dict set errors "$name ($label)" \
                [bench::cm_error_mv [dict get $values v($p)] [dict get $values v($n)] [dict get $values v(vcm)]]
        }
    }
    lassign [bench::largest_magnitude $errors] where err
    puts [format "note: worst CM error %+.3f mV at %s" $err $where]
    bench::figure cm_err_mv [expr {abs($err)}]
    bench::note code $code
}
