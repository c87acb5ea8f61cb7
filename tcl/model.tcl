# ==================================================================================================
# model.tcl: cell characterisation and model filter runs
# ==================================================================================================
source [file join [file dirname [info script]] trim.tcl]

namespace eval ::model {
    variable frequency  10e6
    # five sweep points: at ss_cold each is a slow operating point, and a fit over thirteen moves
    # the cubic term by less than 0.1 %
    variable sweep      0.3
    variable sweep_step 0.15
    variable noise_band {100e3 10e6}
    variable load       1e-12
    variable kinds      {in gm_cell_in cell gm_cell}
}

# ---- Netlist ------------------------------------------------------------------------------------

# A SPICE number with its scale suffix (35f, 1.5p, 2meg, 10.80).
proc ::model::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "model: not a SPICE number: \"$text\""
    }
    set value [meas::num $mantissa $text]
    set suffix [string tolower $suffix]
    foreach {name scale} $scales {
        if {[string match $name* $suffix] && ($name ne "m" || ![string match meg* $suffix])} {
            return [expr {$value * $scale}]
        }
    }
    if {$suffix ne ""} {error "model: unknown scale in \"$text\""}
    return $value
}

# The lines of a SPICE file with continuation lines joined and comments dropped.
proc ::model::spice_lines {file} {
    set f [open $file]; set text [read $f]; close $f
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} continue
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Per biquad (1 from INP, 2 to OUTP) its MIM sides wa, wb, ga and gb (um) and wire loads cwa and cwb (F),
# from the biquad instances of netlist/mentune.spice over the defaults of netlist/biquad.spice.
proc ::model::biquad_params {} {
    set root $::bench::root
    set defaults {}
    foreach line [spice_lines [file join $root netlist biquad.spice]] {
        if {[regexp -nocase {^\.subckt\s+biquad\s} $line]} {
            foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $line] {
                dict set defaults [string tolower $key] $value
            }
        }
    }
    set found {}
    foreach line [spice_lines [file join $root netlist mentune.spice]] {
        set words [regexp -all -inline {[^\s=]+(?:\s*=\s*\S+)?} $line]
        if {![string match -nocase x* [lindex $words 0]]} continue
        set nodes {}
        set params $defaults
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)\s*=\s*(\S+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend nodes [string toupper $word]
            }
        }
        if {[string tolower [lindex $nodes end]] ne "biquad"} continue
        set input [lrange $nodes 2 3]
        set output [lrange $nodes 4 5]
        if {$input eq {INP INN}} {
            set stage 1
        } elseif {$output eq {OUTP OUTN}} {
            set stage 2
        } else {
            error "model: biquad [lindex $words 0] is neither on INP/INN nor on OUTP/OUTN"
        }
        foreach key {wa wb ga gb cwa cwb} {
            if {![dict exists $params $key]} {error "model: biquad [lindex $words 0] has no $key"}
            dict set found $stage $key [spice_number [dict get $params $key]]
        }
    }
    if {![dict exists $found 1] || ![dict exists $found 2]} {
        error "model: netlist/mentune.spice does not hold both biquads"
    }
    return $found
}

# ---- MIM pairs ----------------------------------------------------------------------------------

# Per-side differential capacitance (F) of each node's MIMs, as biquad.spice places them: for each
# side in SIDES (um) two anti-parallel square halves between the two sides of the node, and for
# each side in GROUNDED (um, 0 for none) a square from either side to VSS.
proc ::model::mim {sides {grounded {}}} {
    variable frequency
    set L [list "* MIM pairs at the corner (written by [file tail [info script]])"]
    lappend L ".include [bench::env HEADER]"
    set k 0
    foreach side $sides {
        lappend L "XC${k}a p$k n$k sky130_fd_pr__cap_mim_m3_1 W=$side L=$side MF=1"
        lappend L "XC${k}b n$k p$k sky130_fd_pr__cap_mim_m3_1 W=$side L=$side MF=1"
        set g [lindex $grounded $k]
        if {$g ne "" && $g > 0} {
            lappend L "XG${k}a p$k 0 sky130_fd_pr__cap_mim_m3_1 W=$g L=$g MF=1"
            lappend L "XG${k}b n$k 0 sky130_fd_pr__cap_mim_m3_1 W=$g L=$g MF=1"
        }
        lappend L "VP$k p$k 0 dc 0 ac 0.5" "VN$k n$k 0 dc 0 ac -0.5"
        incr k
    }
    lappend L ".control" "ac lin 1 $frequency $frequency"
    for {set i 0} {$i < $k} {incr i} {
        lappend L "let c$i = imag(i(vn$i) - i(vp$i)) / (2 * pi * real(frequency))" "print c$i"
    }
    lappend L "echo bench-done" ".endc"
    set out [bench::run mim $L]
    set result {}
    for {set i 0} {$i < $k} {incr i} {
        set c [bench::value $out c$i]
        if {$c <= 0} {error "model: MIM pair of side [lindex $sides $i] um reads $c F"}
        lappend result $c
    }
    return $result
}

# ---- Cell fixture -------------------------------------------------------------------------------

# The fixture at CODE: the macro's bias chain with the eight cells in their places, every cell
# input and output held at VCM by a source. Cells 1 and 2 (g11, g12) take the differential input
# V(sw), cells 5 and 6 (g21, g22) the differential output V(so).
proc ::model::fixture_deck {code} {
    set vdd [bench::vdd]
    set L [list "* cell fixture at code $code (written by [file tail [info script]])"]
    lappend L ".include [bench::env HEADER]" ".include [bench::env NETLIST]"
    lappend L "VDD vdd 0 $vdd" "VSS vss 0 0" ".option klu"

    # bias chain, as in the macro
    lappend L "Xref vdd vss bias_en iref bias_ref"
    lappend L "Xdist vdd vss bias_en iref ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 itune vcm bias_dist"
    lappend L "Xdac vdd vss itune vcm tune0 tune1 tune2 tune3 tune4 bias_en vtune tune_dac"
    for {set b 0} {$b < 5} {incr b} {
        set bit [expr {($code >> $b) & 1}]
        lappend L "VT$b tune${b}_s 0 [expr {$bit * $vdd}]" "RT$b tune${b}_s tune$b 1k"
    }
    lappend L "VEN en_s 0 $vdd" "REN en_s bias_en 1k" "VCH ch_s 0 0" "RCH ch_s cm_hold 1k"

    # holding sources
    lappend L "EVCM vcmb 0 vcm 0 1"
    lappend L "VSW sw 0 dc 0 ac 1" "VSO so 0 dc 0 ac 1"
    foreach k {1 2} {
        lappend L "EIP$k ip$k vcmb sw 0 0.5" "EIN$k in$k vcmb sw 0 -0.5"
        lappend L "VOP$k op$k vcmb 0" "VON$k on$k vcmb 0"
        lappend L "HS$k ns$k 0 poly(2) VOP$k VON$k 0 1 -1"
    }
    foreach k {5 6} {
        lappend L "EOP$k op$k vcmb so 0 0.5" "EON$k on$k vcmb so 0 -0.5"
    }

    # the eight cells, gm_cell_in on IB1 and IB5
    foreach k {1 2 3 4 5 6 7 8} {
        set cell [expr {$k == 1 || $k == 5 ? "gm_cell_in" : "gm_cell"}]
        set in [expr {$k <= 2 ? "ip$k in$k" : "vcmb vcmb"}]
        set out [expr {$k <= 2 || $k == 5 || $k == 6 ? "op$k on$k" : "vcmb vcmb"}]
        lappend L "Xc$k vdd vss $in $out vtune vcm ib$k bias_en cm_hold $out $cell"
    }

    return $L
}

# Lines that take the Y parameters per side at the fixture frequency from the differential
# currents of an AC run, under names ending in SUFFIX, and print them.
proc ::model::y_lines {suffix} {
    set L [list "let w = 2 * pi * real(frequency)"]
    foreach {kind in out} {in 1 5 cell 2 6} {
        set s ${kind}$suffix
        lappend L "let gm_$s = real(i(vop$in) - i(von$in))"
        lappend L "let cin_$s = imag(i(ein$in) - i(eip$in)) / w"
        lappend L "let gout_$s = real(i(eon$out) - i(eop$out))"
        lappend L "let cout_$s = imag(i(eon$out) - i(eop$out)) / w"
        lappend L "print gm_$s cin_$s gout_$s cout_$s"
    }
    return $L
}

# The model's cell parameters at CODE and the VCM and VTUNE levels, as a dict: Y parameters from
# an AC run, the cubic term from a DC sweep of V(sw), the input noise from .noise of the
# short-circuit output currents (ns1, ns2).
proc ::model::fixture {code} {
    variable frequency
    variable sweep
    variable sweep_step
    variable noise_band
    set L [fixture_deck $code]
    lappend L ".control" "set wr_singlescale"

    # Y parameters per side at the fixture frequency, from differential currents
    lappend L "ac lin 1 $frequency $frequency" {*}[y_lines ""]

    # large-signal transfer, and the bias levels at its middle point
    set middle [expr {round($sweep / $sweep_step)}]
    lappend L "dc vsw -$sweep $sweep $sweep_step"
    lappend L "let vcm_level = v(vcm)\[$middle\]" "let vtune_level = v(vtune)\[$middle\]"
    lappend L "print vcm_level vtune_level"
    lappend L "let id_in = i(vop1) - i(von1)" "let id_cell = i(vop2) - i(von2)"
    lappend L "wrdata fixture.dc id_in id_cell"

    # input noise, one cell of each kind
    lassign $noise_band f0 f1
    lappend L {*}[bench::noise v(ns1) vsw dec 4 $f0 $f1] "setplot noise1" "wrdata fixture_in.noise inoise_spectrum"
    lappend L {*}[bench::noise v(ns2) vsw dec 4 $f0 $f1] "setplot noise3" "wrdata fixture_cell.noise inoise_spectrum"
    lappend L "echo bench-done" ".endc"
    set out [bench::run fixture $L]

    set vcm [bench::value $out vcm_level]
    set vtune [bench::value $out vtune_level]
    if {$vcm < 0.3 || $vtune < 0.3} {
        error "model: the bias chain did not start at code $code (VTUNE $vtune V, VCM $vcm V)"
    }
    set result [dict create vcm $vcm vtune $vtune]
    foreach kind {in cell} {
        foreach name {gm cin gout cout} {
            dict set result ${name}_$kind [bench::value $out ${name}_$kind]
        }
    }

    lassign [meas::read_table [file join [bench::dir] fixture.dc]] v id_in id_cell
    foreach kind {in cell} current [list $id_in $id_cell] {
        lassign [cubic $v $current] slope cubic
        dict set result gm_dc_$kind $slope
        dict set result gm3_$kind $cubic
        lassign [meas::read_table [file join [bench::dir] fixture_$kind.noise]] f density
        lassign [noise_fit $f $density] vn corner
        dict set result vn_$kind $vn
        dict set result fc_$kind $corner
    }
    return $result
}

# The Y parameters of both cell kinds at each code of CODES, in one run of the fixture with the
# code pins altered between AC runs; returns a dict code -> {gm_in cin_in ... cout_cell}.
proc ::model::fixture_codes {codes} {
    variable frequency
    set vdd [bench::vdd]
    set L [fixture_deck [lindex $codes 0]]
    lappend L ".control"
    foreach code $codes {
        for {set b 0} {$b < 5} {incr b} {
            lappend L "alter @vt$b\[dc\] = [expr {(($code >> $b) & 1) * $vdd}]"
        }
        lappend L "ac lin 1 $frequency $frequency" {*}[y_lines _c$code]
    }
    lappend L "echo bench-done" ".endc"
    set out [bench::run fixture_codes $L]
    set result {}
    foreach code $codes {
        foreach kind {in cell} {
            foreach name {gm cin gout cout} {
                dict set result $code ${name}_$kind [bench::value $out ${name}_${kind}_c$code]
            }
        }
    }
    return $result
}

# Slope and cubic term of a transfer I(V) = i0 + g V + g2 V^2 + g3 V^3 by least squares; returns
# {g g3}. A transfer without a positive slope is an error (the cell is not working).
proc ::model::cubic {v current} {
    set squares {}
    set cubes {}
    foreach x [meas::nums $v "sweep voltage"] {
        lappend squares [expr {$x * $x}]
        lappend cubes [expr {$x * $x * $x}]
    }
    lassign [meas::regress $current [list $v $squares $cubes]] - slope - cubic
    if {$slope <= 0} {error "model: no positive transconductance in the sweep ($slope S)"}
    return [list $slope $cubic]
}

# White level and flicker corner of an input noise density (V/sqrt(Hz)) over F, fitted as
# PSD = vn^2 (1 + fc / f); returns {vn fc}. A fit without a positive white part or with a
# falling 1/f part is an error.
proc ::model::noise_fit {f density} {
    set psd {}
    set inverse {}
    foreach fi [meas::nums $f frequency] di [meas::nums $density "noise density"] {
        lappend psd [expr {$di * $di}]
        lappend inverse [expr {1.0 / $fi}]
    }
    lassign [meas::regress $psd [list $inverse]] white slope
    if {$white <= 0 || $slope < 0} {
        error "model: the noise does not fit a white and a 1/f part ($white, $slope)"
    }
    return [list [expr {sqrt($white)}] [expr {$slope / $white}]]
}

# Per-side MIM capacitances of nodes A1 B1 A2 B2 from the biquads' sides BIQUADS (biquad_params).
proc ::model::node_mims {biquads} {
    set sides {}
    set grounded {}
    foreach stage {1 2} {
        lappend sides [dict get $biquads $stage wa] [dict get $biquads $stage wb]
        lappend grounded [dict get $biquads $stage ga] [dict get $biquads $stage gb]
    }
    return [mim $sides $grounded]
}

# ---- Model parameters ---------------------------------------------------------------------------

# The .model card of mentune_model from the cell parameters CELLS (model::fixture), the per-side
# MIM capacitances MIMS of nodes A1 B1 A2 B2 (model::mim) and the biquads' wire loads BIQUADS
# (model::biquad_params); the last node adds the output load of the benches. NAME names the card.
proc ::model::card {cells mims biquads {name mentune_fit}} {
    variable load
    set params {}
    foreach {suffix kind} {_in in "" cell} {
        foreach key {gm gm3 gout cin cout vn fc} {
            lappend params $key$suffix [dict get $cells ${key}_$kind]
        }
    }
    lassign $mims a1 b1 a2 b2
    lappend params c_a1 [expr {$a1 + [dict get $biquads 1 cwa]}]
    lappend params c_b1 [expr {$b1 + [dict get $biquads 1 cwb]}]
    lappend params c_a2 [expr {$a2 + [dict get $biquads 2 cwa]}]
    lappend params c_b2 [expr {$b2 + [dict get $biquads 2 cwb] + $load}]
    set card ".model $name mentune_model"
    foreach {key value} $params {append card [format "\n+ %-8s = %.6g" $key $value]}
    return $card
}

# ---- Filter runs --------------------------------------------------------------------------------

# AC and .noise of the model filter (CARD, VCM level) as the transistor benches drive the macro:
# 50 ohm per side from a source that follows VCM. Returns {freqs magdb noise_vrms}.
proc ::model::filter {card vcm} {
    variable noise_band
    lassign $noise_band f0 f1
    set L [list "* model filter (written by [file tail [info script]])" ".temp [bench::env TEMP]"]
    lappend L $card
    lappend L "VCM vcm 0 $vcm"
    lappend L "VIP inp_s vcm dc 0 ac 0.5" "RIP inp_s inp 50"
    lappend L "VIN inn_s vcm dc 0 ac -0.5" "RIN inn_s inn 50"
    lappend L "N1 inp inn outp outn vcm mentune_fit"
    lappend L ".control" "ac dec 40 1k 100meg" "let h = db(v(outp) - v(outn))" "wrdata model_filter.ac h"
    lappend L "noise v(outp,outn) vip dec 40 $f0 $f1" "print onoise_total"
    lappend L "echo bench-done" ".endc"
    set out [bench::run model_filter $L]
    lassign [meas::read_table [file join [bench::dir] model_filter.ac]] f h
    return [list $f $h [bench::value $out onoise_total]]
}

# Output noise (Vrms) over the noise band of the transistor filter at CODE, as benches/noise.tcl
# runs it (in the trim search's session), without its device summary.
proc ::model::transistor_noise {code} {
    variable noise_band
    lassign $noise_band f0 f1
    set C [trim::select $code]
    lappend C {*}[bench::noise v(outp,outn) vip dec 40 $f0 $f1] "print onoise_total"
    return [bench::value [bench::session_do trim $C] onoise_total]
}

# The model filter driven as the transistor benches drive the macro, one instance a card: lines
# for instance K with the card named NAME, each input side a chain of sources from VCM (one a
# spec of INP or INN) and 50 ohm.
proc ::model::instance {k name inp inn} {
    set L {}
    foreach side {p n} specs [list $inp $inn] {
        set S [string toupper $side]
        set prev vcm
        set j 0
        foreach spec $specs {
            lappend L "VI$S${k}_$j in${side}_s${k}_$j $prev $spec"
            set prev in${side}_s${k}_$j
            incr j
        }
        lappend L "RI$S$k $prev in$side$k 50"
    }
    lappend L "N$k inp$k inn$k outp$k outn$k vcm $name"
    return $L
}

# AC responses of the model filter for each card of CARDS (a list of name and card pairs) in one
# run at the VCM level; returns a list of {freqs magdb} pairs in the order of CARDS.
proc ::model::filter_ac {cards vcm} {
    set L [list "* model filter, [llength $cards] cards (written by [file tail [info script]])"]
    lappend L ".temp [bench::env TEMP]" "VCM vcm 0 $vcm"
    set k 0
    foreach {name card} $cards {
        lappend L $card {*}[instance $k $name {{dc 0 ac 0.5}} {{dc 0 ac -0.5}}]
        incr k
    }
    lappend L ".control" "ac dec 40 1k 100meg"
    for {set i 0} {$i < $k} {incr i} {
        lappend L "let h$i = db(v(outp$i) - v(outn$i))" "wrdata model_ac$i.ac h$i"
    }
    lappend L "echo bench-done" ".endc"
    bench::run model_ac $L
    set result {}
    for {set i 0} {$i < $k} {incr i} {
        lappend result [meas::read_table [file join [bench::dir] model_ac$i.ac]]
    }
    return $result
}

# Two tones at F1 and F2, each of differential peak amplitude A (V) for each A of AMPLITUDES,
# through the model filter (CARD named mentune_fit, VCM level), one instance an amplitude, in one
# transient from the operating point; returns a list of {tone_v im3_v}, the weaker tone and the
# stronger third-order product at 2 F1 - F2 and 2 F2 - F1, over a window of whole periods of both.
proc ::model::im3 {card vcm amplitudes {f1 4e6} {f2 4.5e6}} {
    set t0 1e-6
    set t1 3e-6
    set L [list "* model two-tone (written by [file tail [info script]])" ".temp [bench::env TEMP]"]
    lappend L $card "VCM vcm 0 $vcm"
    set k 0
    foreach a $amplitudes {
        set h [expr {$a / 2.0}]
        lappend L {*}[instance $k mentune_fit [list "dc 0 sin(0 $h $f1)" "dc 0 sin(0 $h $f2)"] \
            [list "dc 0 sin(0 -$h $f1)" "dc 0 sin(0 -$h $f2)"]]
        incr k
    }
    set fixed $L
    lappend fixed ".control" "tran 0.5n $t1 0 0.5n"
    for {set i 0} {$i < $k} {incr i} {
        lappend fixed "let vd$i = v(outp$i) - v(outn$i)" "wrdata model_im3_$i.tran vd$i"
    }
    lappend fixed "echo bench-done" ".endc"
    bench::run model_im3 $fixed
    set result {}
    for {set i 0} {$i < $k} {incr i} {
        lassign [meas::read_table [file join [bench::dir] model_im3_$i.tran]] t v
        set lo [expr {2 * $f1 - $f2}]
        set hi [expr {2 * $f2 - $f1}]
        set tone [meas::worst_min [list [meas::dft_amp $t $v $f1 $t0 $t1] [meas::dft_amp $t $v $f2 $t0 $t1]]]
        set prod [meas::worst_max [list [meas::dft_amp $t $v $lo $t0 $t1] [meas::dft_amp $t $v $hi $t0 $t1]]]
        lappend result [list $tone $prod]
    }
    return $result
}

# Output noise density (V/sqrt(Hz)) of the model filter (CARD named mentune_fit) from F0 to F1;
# returns {freqs density}.
proc ::model::noise_density {card vcm f0 f1} {
    set L [list "* model noise density (written by [file tail [info script]])" ".temp [bench::env TEMP]"]
    lappend L $card "VCM vcm 0 $vcm" {*}[instance 0 mentune_fit {{dc 0 ac 0.5}} {{dc 0 ac -0.5}}]
    lappend L ".control" "noise v(outp0,outn0) vip0_0 dec 10 $f0 $f1" "setplot noise1"
    lappend L "wrdata model_noise.density onoise_spectrum" "echo bench-done" ".endc"
    bench::run model_noise $L
    return [meas::read_table [file join [bench::dir] model_noise.density]]
}
