# ==================================================================================================
# gm_cell.tcl: Magic layout of the transconductor
# ==================================================================================================

drc off
snap internal
load gm_cell

# ==================================================================================================
# Drawing helpers
# ==================================================================================================
proc um {v} { return [expr {round($v / 0.005)}] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# ==================================================================================================
# Rows of devices
# ==================================================================================================
set rows   {}
set row    -1
set cursor 0.0
set gap    0.8

# degeneration unit, as gen_gm_cell.tcl draws it
set unit_w 1.85
set unit_l 3

proc row {} {
    global rows row cursor
    incr row
    lappend rows {}
    set cursor 0.0
}

proc space {d} {
    global cursor
    set cursor [expr {$cursor + $d}]
}

proc add {d} {
    global rows row
    lset rows $row [concat [lindex $rows $row] [list $d]]
}

# MOS of nf fingers, W per finger: STRIPES lists nf + 1 nets left to right, GATES nf nets or one,
# BODY the net of its guard ring (VSS or VDD by default). Offsets are those of the kit's generator
# with top gate contacts off (measured from its GDS). Neighbouring PMOS wells are 1.34 um apart,
# so a PMOS can take an n-well net of its own without a wider gap (n-well spacing 1.27 um).
proc mos {name kind w l stripes gates {body ""}} {
    global cursor gap
    set nf [expr {[llength $stripes] - 1}]
    if {[llength $gates] == 1} {set gates [lrepeat $nf $gates]}
    if {[llength $gates] != $nf} {error "$name: $nf fingers but [llength $gates] gates"}
    set pitch  [expr {$l + 0.29}]
    set width  [expr {$nf * $pitch + 1.31}]
    set diff0  [expr {$kind eq "n" ? 0.785 : 0.83}]
    set height [expr {$diff0 + $w + 0.645}]
    set well   [expr {$kind eq "p" ? 0.45 : 0.0}]
    set x      [expr {$cursor + $well + 0.085}]
    if {$body eq ""} {set body [expr {$kind eq "n" ? "VSS" : "VDD"}]}
    add [dict create name $name kind $kind w $w l $l nf $nf stripes $stripes gates $gates \
             x $x width $width height $height pitch $pitch diff0 $diff0 body $body]
    set cursor [expr {$x - 0.085 + $width + $well + $gap}]
}

# res_high_po of width W (um, a kit width) and length L; TOP and BOTTOM are its end nets
proc resistor {name w l top bottom} {
    global cursor gap
    set x [expr {$cursor + 0.085}]
    set width [expr {$w + 1.3}]
    add [dict create name $name kind r w $w l $l x $x width $width \
             height [expr {$l + 5.49}] top $top bottom $bottom]
    set cursor [expr {$x - 0.085 + $width + $gap}]
}

# Terminals of device D placed at Y: {net x y direction bar}. "up" ones reach the channel above,
# "down" ones (gate bars, guard ring) the channel below.
proc terminals {d y} {
    set x   [dict get $d x]
    set out {}
    if {[dict get $d kind] eq "r"} {
        set cx [expr {$x + 0.565 + [dict get $d w] / 2.0}]
        lappend out [list [dict get $d top] $cx [expr {$y + 3.6 + [dict get $d l]}] up {}]
        lappend out [list [dict get $d bottom] $cx [expr {$y + 1.6}] down {}]
        lappend out [list VSS $x [expr {$y + 0.3}] down {}]
        return $out
    }
    set pitch [dict get $d pitch]
    set l     [dict get $d l]
    set top   [expr {$y + [dict get $d diff0] + [dict get $d w] - 0.2}]
    set i 0
    foreach net [dict get $d stripes] {
        lappend out [list $net [expr {$x + 0.57 + $i * $pitch}] $top up {}]
        incr i
    }

    # one bar for each run of fingers with the same gate net
    set gates [dict get $d gates]
    set half  [expr {max($l / 2.0, 0.145)}]
    set i 0
    while {$i < [llength $gates]} {
        set j $i
        while {$j + 1 < [llength $gates] && [lindex $gates [expr {$j + 1}]] eq [lindex $gates $i]} {incr j}
        set c0 [expr {$x + 0.715 + $l / 2.0 + $i * $pitch}]
        set c1 [expr {$x + 0.715 + $l / 2.0 + $j * $pitch}]
        lappend out [list [lindex $gates $i] $c0 [expr {$y + 0.5}] down \
                         [list [expr {$c0 - $half}] [expr {$c1 + $half}]]]
        set i [expr {$j + 1}]
    }
    lappend out [list [dict get $d body] $x [expr {$y + 0.3}] down {}]
    return $out
}

# ==================================================================================================
# Channels, tracks and spines
# ==================================================================================================
# Channel c lies below row c: its lower tracks take the stripes of row c - 1, its upper tracks the
# gate bars and rings of row c, so stubs from the two rows never meet.
proc build {ports} {
    global rows
    set nrows [llength $rows]
    set pitch 0.6
    for {set c 0} {$c <= $nrows} {incr c} {set low($c) {}; set high($c) {}}
    for {set k 0} {$k < $nrows} {incr k} {
        foreach d [lindex $rows $k] {
            foreach t [terminals $d 0] {
                lassign $t net - - dir
                if {$dir eq "up"} {
                    set c [expr {$k + 1}]
                    if {$net ni $low($c)} {lappend low($c) $net}
                } elseif {$net ni $high($k)} {
                    lappend high($k) $net
                }
            }
        }
    }

    # heights
    set y 0.0
    for {set c 0} {$c <= $nrows} {incr c} {
        set i 0
        foreach net $low($c)  {set track($c,up,$net)   [expr {$y + 0.8 + $i * $pitch}]; incr i}
        foreach net $high($c) {set track($c,down,$net) [expr {$y + 0.8 + $i * $pitch}]; incr i}
        set y [expr {$y + 1.6 + $i * $pitch}]
        if {$c == $nrows} break
        set rowy($c) $y
        set h 0.0
        foreach d [lindex $rows $c] {
            set hd [expr {[dict get $d height] + ([dict get $d kind] eq "p" ? 0.36 : 0.0)}]
            if {$hd > $h} {set h $hd}
        }
        set y [expr {$y + $h}]
    }
    set ytop $y

    # devices and their stubs
    set spans [dict create]
    for {set k 0} {$k < $nrows} {incr k} {
        foreach d [lindex $rows $k] {
            set kind [dict get $d kind]
            set y0 [expr {$rowy($k) + ($kind eq "p" ? 0.265 : 0.085)}]
            box [um [dict get $d x]] [um $y0] [um [dict get $d x]] [um $y0]
            if {$kind eq "r"} {
                set code [string map {. p} [format %.2f [dict get $d w]]]
                set p [sky130::sky130_fd_pr__res_high_po_${code}_defaults]
                dict set p l [dict get $d l]
                set device sky130::sky130_fd_pr__res_high_po_$code
            } else {
                set device sky130::sky130_fd_pr__${kind}fet_01v8
                set p [${device}_defaults]
                set p [dict merge $p [dict create w [dict get $d w] l [dict get $d l] nf [dict get $d nf] topc 0]]
            }
            set p [dict merge $p {viagl 100 viagr 100}]
            magic::gencell $device [dict get $d name] {*}$p

            foreach t [terminals $d $y0] {
                lassign $t net x yt dir bar
                if {$dir eq "up"} {
                    set c [expr {$k + 1}]
                    set ty $track($c,up,$net)
                    rect metal1 [expr {$x - 0.115}] $yt [expr {$x + 0.115}] $ty
                } else {
                    set c $k
                    set ty $track($c,down,$net)
                    if {$bar ne {}} {
                        lassign $bar b0 b1
                        rect metal1 $b0 [expr {$y0 + 0.40}] $b1 [expr {$y0 + 0.625}]
                    }
                    rect metal1 [expr {$x - 0.115}] $ty [expr {$x + 0.115}] $yt
                }
                via1 $x $ty
                set key [list $ty $net]
                if {![dict exists $spans $key] || $x > [dict get $spans $key]} {dict set spans $key $x}
            }
        }
    }

    # one metal3 spine a net, left of the rows
    set nets {}
    dict for {key xmax} $spans {
        set net [lindex $key 1]
        if {$net ni $nets} {lappend nets $net}
    }
    set i 0
    foreach net [lsort $nets] {
        set xs [expr {-1.5 - $i * 1.0}]
        set ys {}
        dict for {key xmax} $spans {
            lassign $key ty other
            if {$other ne $net} continue
            rect metal2 [expr {$xs - 0.2}] [expr {$ty - 0.15}] [expr {$xmax + 0.16}] [expr {$ty + 0.15}]
            via2 $xs $ty
            lappend ys $ty
        }
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [tcl::mathfunc::max {*}$ys]
        if {$net in $ports} {set y1 [expr {$ytop + 1.0}]}
        set y1 [expr {max($y1, $y0 + 0.6)}]
        rect metal3 [expr {$xs - 0.2}] [expr {$y0 - 0.2}] [expr {$xs + 0.2}] [expr {$y1 + 0.2}]
        if {$net in $ports} {
            box [um [expr {$xs - 0.2}]] [um [expr {$y1 - 0.4}]] [um [expr {$xs + 0.2}]] [um [expr {$y1 + 0.2}]]
            label $net c metal3
            port make [expr {[lsearch $ports $net] + 1}]
        }
        incr i
    }
}
# ==================================================================================================
# Placement
# ==================================================================================================
# The NMOS core (input pair, degeneration, CMFF replicas, bias replica) is scaled by CORE_SCALE in
# gm_cell_in, as in its schematic; widths stay on the 5 nm grid.
proc core {w} { return [expr {round($w * $::core_scale / 0.005) * 0.005}] }

# stripe nets of an N-finger device, A and B alternating from A
proc alternate {a b n} {
    set stripes [list $a]
    for {set i 0} {$i < $n} {incr i} {lappend stripes [expr {$i % 2 ? $a : $b}]}
    return $stripes
}

proc placement {} {

    # degeneration: one row of units on VTUNE, two per drain stripe, dummies at both ends
    row
    set stripes {VSS VSS}
    set gates   {VSS}
    foreach drain {S3P SP SN SN SP SP SN SN SP S3N} {
        lappend stripes $drain VSS
        lappend gates VTUNE VTUNE
    }
    lappend stripes VSS
    lappend gates VSS
    mos MD    n [core $::unit_w] $::unit_l $stripes $gates
    mos MDR   n [core $::unit_w] $::unit_l {SR VSS} VTUNE

    # input pair ABBA in pairs of fingers, with dummies; CMFF replicas mirrored at both ends
    row
    mos M3P   n [core 8] 2 {S3P D S3P} INP
    mos DUML  n 8 2 {VSS VSS} VSS
    foreach {name side} {A P B N C N D P E P F N G N H P} {
        if {$side eq "P"} {
            mos M1P$name n [core 8] 2 {SP OUTN SP} INP
        } else {
            mos M1N$name n [core 8] 2 {SN OUTP SN} INN
        }
    }
    mos DUMR  n 8 2 {VSS VSS} VSS
    mos M3N   n [core 8] 2 {S3N D S3N} INN
    mos MRB   n [core 8] 2 {VA SR} VCM

    # CM sinks and CMFB pairs, mirrored about MND
    row
    mos MOP   n 3 1 {SOP OUTP SOP OUTP SOP} D
    set n $::cmfb_fingers
    mos MA1   n 8 2 [alternate VDD TA $n] SENP
    mos MA2   n 8 2 [alternate [expr {$n > 1 ? "TA" : "D"}] [expr {$n > 1 ? "D" : "TA"}] $n] VCM
    mos MTA   n 20 2 [alternate TA VSS [expr {2 * $n}]] T
    mos MND   n 6 1 {D SND} D
    mos MTB   n 20 2 [alternate TB VSS [expr {2 * $n}]] T
    mos MB2   n 8 2 [alternate [expr {$n > 1 ? "TB" : "D"}] [expr {$n > 1 ? "D" : "TB"}] $n] VCM
    mos MB1   n 8 2 [alternate VDD TB $n] SENN
    mos MON   n 3 1 {SON OUTN SON OUTN SON} D

    # bias NMOS, start boost, power-down switches
    row
    mos MNT   n 20 2 [alternate TR VSS [expr {2 * $n}]] T
    mos MXT   n 8 2 [alternate TR T [expr {2 * $n}]] VCM
    mos MNM   n 0.5 2 {VA VSS} IB
    mos MIB   n 1 2 {VSS IB VSS IB VSS IB} IB
    set stripes {VSS}
    for {set i 0} {$i < 4} {incr i} {lappend stripes X VSS}
    mos MNX   n 8 4 $stripes X
    set stripes {VSS}
    for {set i 0} {$i < 16} {incr i} {lappend stripes VBP VSS}
    mos MNY   n 8 4 $stripes X
    mos MNS   n 1.5 2 {Y VSS} IB
    mos MNI   n 0.5 0.15 {Z VSS} Y
    mos MBST  n 2 0.5 {VBP VSS} Z
    mos MIE2  n 0.5 0.5 {ENB VSS} EN
    mos MSA   n 0.5 0.15 {VA VSS} ENB
    mos MSIB  n 0.5 0.15 {IB VSS} ENB
    mos MSX   n 0.5 0.15 {X VSS} ENB
    mos MST   n 0.5 0.15 {T VSS} ENB
    mos MSD   n 0.5 0.15 {D VSS} ENB
    mos MSOP  n 0.5 0.15 {OUTP VSS} ENB
    mos MSON  n 0.5 0.15 {OUTN VSS} ENB
    mos MIH2  n 0.5 0.5 {HOLDB VSS} CM_HOLD
    # MSEQ's two fingers are drawn as two devices, because at L=0.15 one gate bar over both
    # fingers comes within 0.14 um of the middle stripe's metal1
    mos MSEQ1 n 7 0.15 {OUTN OUTP} CM_HOLD
    mos MSEQ2 n 7 0.15 {OUTP OUTN} CM_HOLD

    # output sources as matched halves, then the D, tail and bias sources
    row
    mos MPPA  p 20 4 {SPPA OUTP SPPA OUTP SPPA OUTP SPPA} VBP
    mos MPNA  p 20 4 {SPNA OUTN SPNA OUTN SPNA OUTN SPNA} VBP
    mos MPNB  p 20 4 {SPNB OUTN SPNB OUTN SPNB OUTN SPNB} VBP
    mos MPPB  p 20 4 {SPPB OUTP SPPB OUTP SPPB OUTP SPPB} VBP
    mos MPD   p 20 4 [alternate SPD D [expr {6 + $n}]] VBP
    mos MPT   p 20 4 [alternate SPT T $n] VBP
    mos MPB   p 16 4 {SPB VBP SPB VBP SPB VBP SPB} VBP

    # hold switch first, which keeps the OUTP and OUTN tracks above it short, then the replica
    # mirror, start boost and power-down PMOS
    row
    # MSEQP as 16 single fingers of 10/0.15 for the same reason as MSEQ, alternating so that OUTP
    # and OUTN carry equal junctions, each in its own n-well on VW
    for {set i 1} {$i <= 16} {incr i} {
        mos MSEQP$i p 10 0.15 [expr {$i % 2 ? {OUTP OUTN} : {OUTN OUTP}}] HOLDB VW
    }
    mos MWP   p 2 0.15 {VW VCM} ENB VW
    mos MWD   p 2 0.15 {VDD VW} EN
    mos MPA   p 10 2 {VDDA VA VDDA VA VDDA} VA
    mos MPA2  p 10 2 {VDDA X VDDA X VDDA} VA
    mos MSWA  p 8 0.5 {VDD VDDA VDD} ENB
    mos MPS   p 4 4 {VDD Y} VBP
    mos MPI   p 1 0.5 {VDD Z} Y
    mos MPY   p 0.5 0.15 {VDD Y} EN
    mos MIE1  p 1 0.15 {VDD ENB} EN
    mos MSBP  p 0.5 0.15 {VDD VBP} EN
    mos MIH1  p 1 0.5 {VDD HOLDB} CM_HOLD

    # source resistors
    row
    resistor RPPA 5.73 17.11 VDD SPPA
    resistor RPNA 5.73 17.11 VDD SPNA
    resistor RPNB 5.73 17.11 VDD SPNB
    resistor RPPB 5.73 17.11 VDD SPPB
    resistor RPD  5.73 $::feed_r_l VDD SPD
    resistor RPT  1.41 $::tail_ref_r_l VDD SPT
    resistor RPB  5.73 20.40 VDD SPB
    resistor RND  1.41 13.4  SND VSS
    resistor ROP  1.41 6.7   SOP VSS
    resistor RON  1.41 6.7   SON VSS
}

# ==================================================================================================
# Cells
# ==================================================================================================
# gm_cell_in carries the CMFB at half of gm_cell's (its schematic gives the reason)
foreach {cell core_scale cmfb_fingers feed_r_l tail_ref_r_l} {
    gm_cell    1.0   2 12.40 11.49
    gm_cell_in 1.015 1 14.20 22.98
} {
    set rows   {}
    set row    -1
    set cursor 0.0
    load $cell
    placement
    build {VDD VSS INP INN OUTP OUTN VTUNE VCM IB EN CM_HOLD SENP SENN}
    select top cell
    gds write $cell.gds
}
quit -noprompt
