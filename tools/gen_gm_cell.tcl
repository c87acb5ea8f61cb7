#!/usr/bin/env tclsh
# ==================================================================================================
# gen_gm_cell.tcl: writes the transconductor schematic
# ==================================================================================================

set here        [file dirname [file normalize [info script]]]
set output_file [expr {$argc > 0 ? [lindex $argv 0] : [file join $here .. xschem gm_cell.sch]}]
set core_scale  [expr {$argc > 1 ? [lindex $argv 1] : 1.0}]

# ==================================================================================================
# Device table
# ==================================================================================================
# Widths and lengths in um, resistor lengths in um of res_high_po. Minimum-size logic and switches
# keep their sizes in the placement below.

# input pair and degeneration
# M1P and M1N carry 131 uA at the typical VTUNE (tt). L=2 and 128 um2 of gate hold the offset
# down. Eight triode units a side give g = 570 uS at 0.53 V of overdrive (tt, code 15), with L=3
# for flicker noise. W=1.85 rather than 1.7 lowers the VTUNE that ss devices need at 85 C, so they
# reach 10 MHz at 1.7 V while the ITUNE source in bias_dist still has 0.15 V.
set input_w          64
set input_l          2
set input_nf         8
set unit_w           1.85
set unit_l           3
set units            8

# CMFF replicas
# M3P and M3N are a quarter of M1P on a quarter of its units, so their CM slope matches exactly.
set cmff_w           16
set cmff_nf          2
set cmff_units       2

# CMFB pairs and tails
# Each pair device runs at 12 uA (tt) in two fingers of 8/2: twice the current at the density of
# the 8/2 pair, so twice its gm, which halves the closed-loop CM impedance of node B (held by g4
# alone) and halves the part of the CM error that the loop leaves; the pair's offset falls by
# the square root of its doubled area. The tails are 1:1 of MNT, in four fingers of 20 so that
# they stay saturated at the output peaks at ff_hot, 1.7 V. MNT's drain sits under MXT, a replica
# of one pair at balance (gate at VCM), so that it copies the tails at their own Vds: with MNT as a
# plain diode the tails ran 6 % under it at ss_cold, and the missing current moved every node
# pair's CM down by 3 to 10 mV.
set cmfb_w           16
set cmfb_nf          2
set cmfb_l           2
set tail_w           80
set tail_nf          4
set tail_l           2

# output sinks
# MND is half of MOP, so the sinks take the source excess. MOP and MON are 2:1 of MND and sink
# 32 uA (tt) and 20 uA at ss_cold. L=1 keeps the D pole fast, because at L=1.5 a CM step overshot
# 40 % at ss_cold. ROP and RON are about 1.8 kohm. A larger value limits the sink below the source
# current at the top codes, and the filter then latches with node A low and B high. RND is twice
# ROP.
set sink_diode_w     6
set sink_w           12
set sink_nf          4
set sink_l           1
set sink_r_l         6.7
set sink_diode_r_l   13.4

# output sources and their bias
# Each output source is two halves (MPPA and MPPB at OUTP) that together carry the main current
# plus a margin of 32 uA (tt), with L=4 for DC gain. Each half has its own 1.0 kohm resistor,
# which halves the resistor mismatch (offset). MPD feeds D with half an output source plus one
# CMFB tail (8/12 of MPP). MPT sets the tails to 2/12 of MPP from VBP, so D stays balanced at
# every code. The resistors are 0.6 of their first lengths, so that VBP stays 0.158 V above VSS at
# ss_cold, code 29, and MNY saturated (Vds 1.49 Vdsat); their ratios are kept.
set source_w         240
set source_nf        12
set source_l         4
set source_r_l       17.11
set feed_w           160
set feed_nf          8
set feed_r_l         12.40
set tail_ref_w       40
set tail_ref_nf      2
set tail_ref_r_l     11.49

# bias diode
# MPB is 2/5 of an output source and carries 64 uA (tt). VBP is within 1 % by 0.32 us at ss_cold,
# with 20 uA of margin at ss_cold. RPB is scaled as MPB.
set bias_w           96
set bias_nf          6
set bias_r_l         20.40

# main-current replica
# MRB is one side at 1/8 with its input at VCM, so VBP follows the main current over codes and
# corners. MNM adds 0.1 IB as margin. MPA runs in weak inversion, so VA leaves the replica its
# headroom at ss_cold. MNY is 4:1 of MNX into the bias diode, wide and at L=4 because VBP is near
# 0.14 V at ss_cold, code 29. Its fingers are 8/4, since at 4/4 it read 1.23 Vdsat there once the
# wider degeneration units raised the top codes' current.
set replica_w        8
set margin_w         0.5
set load_w           40
set load_l           2
set load_nf          4
set mirror_w         64
set mirror_nf        8
set mirror_out_w     256
set mirror_out_nf    32
set mirror_l         4
set ib_w             5
set ib_nf            5
set ib_l             2

# start boost
# MPS senses the source current, so Y rises once VBP has come down. MNS sets the threshold at
# 0.3 IB. MBST pulls VBP down from VDD after EN rises and is off once Y is high.
set sense_w          4
set sense_nf         1
set threshold_w      1.5
set boost_w          2
set boost_l          0.5

# replica supply switch
# With EN low, MSWA leaves the replica drawing nothing even with VCM and VTUNE up.
set supply_switch_w  16
set supply_switch_l  0.5
set supply_switch_nf 2

# hold switch
# A plain transmission gate stays off at VCM at ss, -40 C, 1.7 V, because the n-well at VDD lifts
# the PMOS threshold. MSEQP sits in n-wells of its own on VW, which MWP ties to VCM while EN is
# high, so it has no body effect at the pair's CM. Its 160 um at L=0.15 give 1.04, 0.75 and
# 0.36 kohm at ss_cold at VCM of 0.93, 0.95 and 1.00 V (VCM is 1.00 V there), against 1 kohm
# needed per cell. A wider MSEQP loads the node pairs more (240 um moved the trimmed code up by
# two). MSEQ adds little at ss_cold and helps at low VCM.
# In power-down VCM falls within 30 ns of EN, while the node pairs take about 80 ns. With the
# wells on VCM itself the diffusions on the pairs were forward-biased by 0.78 V (wakeup bench,
# ss_cold), so MWD lifts VW to VDD while EN is low. Note that VW then discharges into VCM at
# wake-up. With the CMFB pairs' and MXT's gates on VCM this leaves the junctions at most 63, 113
# and 72 mV forward at tt, ss_cold and ff_hot (wakeup bench); with half those gates on VCM the
# kick lifted the pairs 0.40 V above VW at tt. A longer MWP held the junctions under 125 mV but
# left VTUNE 2.5 to 5.8 mV off at ready at ss_cold.
set hold_n_w         14
set hold_n_nf        2
set hold_p_w         160
set hold_p_l         0.15
set hold_p_nf        16
set well_switch_w    2

# ==================================================================================================
# Schematic writer
# ==================================================================================================
namespace eval sch {
  variable lines [list "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
  variable labels 0
  variable x 0
  variable y 0
}

proc sch::text {text x y size} {
  variable lines
  lappend lines "T {$text} $x $y 0 0 $size $size {}"
}

# notes wrap at 46 characters
proc sch::wrap {text} {
  set rows {}
  set row ""
  foreach word [split $text " "] {
    if {$row eq ""} {
      set row $word
    } elseif {[string length "$row $word"] <= 46} {
      append row " " $word
    } else {
      lappend rows $row
      set row $word
    }
  }
  lappend rows $row
  join $rows \n
}

proc sch::note {text x y} {
  text [wrap $text] $x $y 0.2
}

proc sch::label {x y net flip} {
  variable lines
  variable labels
  incr labels
  lappend lines "C {lab_pin.sym} $x $y 0 $flip {name=l$labels lab=$net}"
}

proc sch::port {kind net} {
  variable lines
  set index [llength [lsearch -all -regexp $lines {^C \{(i|o|io)pin}]]
  lappend lines "C {$kind.sym} -200 [expr {-300 + 30 * $index}] 0 0 {name=p[expr {$index + 1}] lab=$net}"
}

proc sch::row {top {title ""}} {
  variable x 0
  variable y $top
  if {$title ne ""} {
    text $title -40 [expr {$top - 110}] 0.3
  }
}

# A part with a note takes a wider slot.
proc sch::advance {note} {
  variable x
  incr x [expr {$note ne "" ? 400 : 160}]
}

proc sch::skip {dx} {
  variable x
  incr x $dx
}

# kind is nfet or pfet, pins in drain, gate, source, bulk order
proc sch::mos {kind name drain gate source bulk w l {nf 1} {note ""}} {
  variable lines
  variable x
  variable y
  set w  [format %g $w]
  set l  [format %g $l]
  set nf [expr {int($nf)}]
  set model [regsub {^(nfet|pfet)} $kind {\1_01v8}]
  lappend lines "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name W=$w L=$l nf=$nf mult=1 model=$model spiceprefix=X}"
  if {[string match nfet* $kind]} {
    lassign [list $drain $source] top bottom
  } else {
    lassign [list $source $drain] top bottom
  }
  label [expr {$x + 20}] [expr {$y - 30}] $top 1
  label [expr {$x - 20}] $y $gate 0
  label [expr {$x + 20}] [expr {$y + 30}] $bottom 1
  label [expr {$x + 20}] $y $bulk 1
  if {$note ne ""} {
    note $note [expr {$x + 50}] [expr {$y - 40}]
  }
  advance $note
}

# res_high_po of the given width (1p41, 5p73), body to VSS
proc sch::res {width name plus minus l {note ""}} {
  variable lines
  variable x
  variable y
  set l [format %g $l]
  lappend lines "C {sky130_fd_pr/res_high_po_$width.sym} $x $y 0 0 {name=$name L=$l model=res_high_po_$width spiceprefix=X mult=1}"
  label $x [expr {$y - 30}] $plus 1
  label $x [expr {$y + 30}] $minus 1
  label [expr {$x - 20}] $y VSS 0
  if {$note ne ""} {
    note $note [expr {$x + 30}] [expr {$y - 20}]
  }
  advance $note
}

proc sch::write {file} {
  variable lines
  set f [open $file w]
  puts $f [join $lines \n]
  close $f
}

# ==================================================================================================
# Input cell variant
# ==================================================================================================
# gm_cell_in (tclsh tools/gen_gm_cell.tcl xschem/gm_cell_in.sch 1.015) is each biquad's input
# cell g1: its NMOS core is 1.5 % wider, which lifts the filter's DC gain by about 0.27 dB and so
# centres its loss from the cells' finite gain (-0.22 dB at tt with equal cells; trim bench on the
# extracted cells, where a 3 % core gave +0.54 dB). Widths stay on the 5 nm grid.
#
# Its CMFB is half of gm_cell's (pairs of 8/2 at 6 uA, tails of 40/2), because on node A it adds
# to g2 and g3, which sense one side each: with the full CMFB in all three, node A's CM step
# overshot 25 % at ss_cold (extracted), and with g1's alone its CM under mismatch was twice node
# B's. D stays balanced with MPD at 7/12 and MPT at 1/12 of MPP.
proc scaled {w} { return [expr {round($w * $::core_scale / 0.005) * 0.005}] }
if {$core_scale != 1.0} {
  set cmfb_nf      1
  set cmfb_w       8
  set tail_w       40
  set tail_nf      2
  set tail_ref_w   20
  set tail_ref_nf  1
  set tail_ref_r_l 22.98
  set feed_w       140
  set feed_nf      7
  set feed_r_l     14.20
}
set input_w   [scaled $input_w]
set unit_w    [scaled $unit_w]
set cmff_w    [scaled $cmff_w]
set replica_w [scaled $replica_w]

# ==================================================================================================
# Title and ports
# ==================================================================================================
sch::text "This file is generated by tools/gen_gm_cell.tcl and is edited through the script, not by hand." -40 -960 0.2
if {$core_scale == 1.0} {
  sch::text "gm_cell: Lo-Hung transconductor, scaled by k = 1.35" -40 -900 0.4
} else {
  sch::text "[file rootname [file tail $output_file]]: gm_cell with its NMOS core scaled by $core_scale and half its CMFB" -40 -900 0.4
}
sch::text [join {
  "Pseudo-differential NMOS pair with triode degeneration on VTUNE: g = 337 uS at VTUNE = 1.285 V (tt)."
  "INP pulls OUTN down, so OUTP-OUTN follows INP-INN. The output sources follow a 1/8 replica of one side"
  "(input at VCM, degeneration on VTUNE) plus a margin from IB, so the sinks carry only the margin at every"
  "code and corner. CMFF (a quarter replica on each input) and CMFB (a pair on each output) act on D."
  "EN low: every current off, gates and outputs at a rail. CM_HOLD high: OUTP and OUTN equalised only."
} \n] -40 -840 0.25

# symbol pin order
foreach {kind net} {
  iopin VDD  iopin VSS  ipin INP  ipin INN  opin OUTP  opin OUTN
  ipin VTUNE  ipin VCM  ipin IB  ipin EN  ipin CM_HOLD  ipin SENP  ipin SENN
} {
  sch::port $kind $net
}

# ==================================================================================================
# Input pair and degeneration
# ==================================================================================================
sch::row 200 "Input pair and degeneration"
sch::mos nfet M1P OUTN INP SP VSS $input_w $input_l $input_nf \
  "input device: 124 uA at the typical VTUNE (tt); L=2 and 128 um2 for offset"
sch::mos nfet M1N OUTP INN SN VSS $input_w $input_l $input_nf "as M1P"

sch::row 450
foreach {side node} {P SP N SN} {
  for {set i 1} {$i <= $units} {incr i} {
    set note ""
    if {$side eq "P" && $i == 1} {
      set note "degeneration unit: $units a side, g = 337 uS at an overdrive of 0.55 V (tt); L=3 for flicker noise"
    }
    sch::mos nfet MD$side$i $node VTUNE VSS VSS $unit_w $unit_l 1 $note
  }
  sch::skip 80
}

# ==================================================================================================
# Common-mode feedforward and feedback
# ==================================================================================================
sch::row 750 "Common-mode feedforward and feedback"
foreach {side input note} {
  P INP "CMFF replica: a quarter of M1P on a quarter of its units, so its CM slope matches exactly"
  N INN "as M3P, for INN"
} {
  sch::mos nfet M3$side D $input S3$side VSS $cmff_w $input_l $cmff_nf $note
  for {set i 1} {$i <= $cmff_units} {incr i} {
    sch::mos nfet MD3$side$i S3$side VTUNE VSS VSS $unit_w $unit_l
  }
}

# CMFB pairs
sch::row 1000
sch::mos nfet MA1 VDD SENP TA VSS $cmfb_w $cmfb_l $cmfb_nf \
  "CMFB pair A: SENP against VCM, [expr {6 * $cmfb_nf}] uA a device (tt), in fingers of 8/2 at one current density"
sch::mos nfet MA2 D VCM TA VSS $cmfb_w $cmfb_l $cmfb_nf \
  "output CM up: less is taken from D, so more is sunk at the outputs"
sch::mos nfet MB1 VDD SENN TB VSS $cmfb_w $cmfb_l $cmfb_nf "pair B: SENN against VCM"
sch::mos nfet MB2 D VCM TB VSS $cmfb_w $cmfb_l $cmfb_nf "as MA2"
sch::mos nfet MTA TA T VSS VSS $tail_w $tail_l $tail_nf \
  "tail of pair A, 1:1 of MNT; wide so it stays saturated under the pair"
sch::mos nfet MTB TB T VSS VSS $tail_w $tail_l $tail_nf "tail of pair B"

# output sinks on D
sch::row 1250
sch::mos nfet MND D D SND VSS $sink_diode_w $sink_l 1 \
  "D diode: half of MOP, so the sinks take the source excess; L=1 keeps the D pole fast"
sch::mos nfet MOP OUTP D SOP VSS $sink_w $sink_l $sink_nf \
  "output sink, 2:1 of MND: 32 uA (tt), 20 uA at ss_cold; L=1 for the D pole: at L=1.5 a CM step overshot 40 % at ss_cold"
sch::mos nfet MON OUTN D SON VSS $sink_w $sink_l $sink_nf "as MOP, at OUTN"
sch::res 1p41 RND SND VSS $sink_diode_r_l "degeneration of MND, twice ROP"
sch::res 1p41 ROP SOP VSS $sink_r_l \
  "degeneration of MOP, about 1.8 kohm: a larger one limits the sink below the source current at the top codes, and the filter then latches with node A low and B high"
sch::res 1p41 RON SON VSS $sink_r_l "as ROP"

# ==================================================================================================
# Output sources and their bias
# ==================================================================================================
sch::row -100 "Output sources and their bias"
set half_w  [expr {$source_w / 2.0}]
set half_nf [expr {$source_nf / 2}]
foreach {name output note} {
  MPPA OUTP "output source half: with its twin, the main current plus a margin of 32 uA (tt); L=4 for DC gain"
  MPPB OUTP ""
  MPNA OUTN "as MPPA"
  MPNB OUTN ""
} {
  sch::mos pfet $name $output VBP S[string range $name 1 end] VDD $half_w $source_l $half_nf $note
}
sch::mos pfet MPD D VBP SPD VDD $feed_w $source_l $feed_nf \
  "feeds D: half an output source plus one CMFB tail ([expr {6 + $cmfb_nf}]/12 of MPP)"
sch::mos pfet MPT T VBP SPT VDD $tail_ref_w $source_l $tail_ref_nf \
  "tail reference from VBP ($cmfb_nf/12 of MPP), so D stays balanced at every code"
sch::mos pfet MPB VBP VBP SPB VDD $bias_w $source_l $bias_nf \
  "bias diode, 2/5 of an output source: 64 uA (tt); VBP within 1 % by 0.32 us at ss_cold, and 20 uA of margin at ss_cold"

# source degeneration
foreach {name note} {
  RPPA1 "degeneration of one source half, 1.0 kohm: two halves a side halve the resistor mismatch (offset)"
  RPPB1 ""
  RPNA1 ""
  RPNB1 ""
} {
  sch::res 5p73 $name VDD S[string range $name 1 end-1] $source_r_l $note
}
sch::res 5p73 RPD VDD SPD $feed_r_l "scaled as MPD, length set in simulation for node pairs at VCM"
sch::res 1p41 RPT VDD SPT $tail_ref_r_l "sets the tails to $cmfb_nf/12 of MPP (length set in simulation)"
sch::res 5p73 RPB VDD SPB $bias_r_l "scaled as MPB"
sch::mos nfet MNT TR T VSS VSS $tail_w $tail_l $tail_nf "tail reference, drain at the tails' Vds"
sch::mos nfet MXT T VCM TR VSS [expr {2 * $cmfb_w}] $cmfb_l [expr {2 * $cmfb_nf}] \
  "replica of one CMFB pair at balance: holds MNT's drain where the tails' drains sit"

# ==================================================================================================
# Main-current replica
# ==================================================================================================
sch::row -350 "Main-current replica"
sch::mos nfet MRB VA VCM SR VSS $replica_w $input_l 1 \
  "replica of one side at 1/8, input at VCM: VBP follows the main current over codes and corners"
sch::mos nfet MDR SR VTUNE VSS VSS $unit_w $unit_l 1 "one degeneration unit"
sch::mos nfet MNM VA IB VSS VSS $margin_w $ib_l 1 "margin: 0.1 IB added to the replica current"
sch::mos pfet MPA VA VA VDDA VDD $load_w $load_l $load_nf \
  "replica load, weak inversion so VA leaves the replica its headroom at ss_cold"
sch::mos pfet MPA2 X VA VDDA VDD $load_w $load_l $load_nf "copy of MPA"
sch::mos nfet MNX X X VSS VSS $mirror_w $mirror_l $mirror_nf "NMOS diode of the replica current"
sch::mos nfet MNY VBP X VSS VSS $mirror_out_w $mirror_l $mirror_out_nf \
  "4:1 of MNX into the bias diode; fingers of 8/4, since VBP is near 0.14 V at ss_cold, code 29"
sch::mos nfet MIB IB IB VSS VSS $ib_w $ib_l $ib_nf "IB input diode"

# ==================================================================================================
# Start boost
# ==================================================================================================
sch::row -600 "Start boost"
sch::mos pfet MPS Y VBP VDD VDD $sense_w $source_l $sense_nf \
  "senses the source current: Y rises once VBP has come down"
sch::mos nfet MNS Y IB VSS VSS $threshold_w $ib_l 1 "threshold, 0.3 IB"
sch::mos pfet MPI Z Y VDD VDD 1 0.5 1 "boost inverter; L=0.5 where an off device would leak at ff_hot"
sch::mos nfet MNI Z Y VSS VSS 0.5 0.15 1
sch::mos nfet MBST VBP Z VSS VSS $boost_w $boost_l 1 \
  "pulls VBP down from VDD after EN rises, off once Y is high"
sch::mos pfet MPY Y EN VDD VDD 0.5 0.15 1 "power-down: boost off"

# ==================================================================================================
# Power-down and hold
# ==================================================================================================
sch::row 1550 "Power-down and hold"
sch::mos pfet MIE1 ENB EN VDD VDD 1 0.15 1 "EN inverter; switches below are minimum size"
sch::mos nfet MIE2 ENB EN VSS VSS 0.5 0.5 1
sch::mos pfet MSBP VBP EN VDD VDD 0.5 0.15 1 "sources off"
sch::mos pfet MSWA VDDA ENB VDD VDD $supply_switch_w $supply_switch_l $supply_switch_nf \
  "replica supply switch: with EN low the replica draws nothing even with VCM and VTUNE up"
foreach {name node note} {
  MSA  VA   ""
  MSIB IB   ""
  MSX  X    ""
  MST  T    ""
  MSD  D    ""
  MSOP OUTP "outputs to VSS, so the next gates never float"
  MSON OUTN ""
} {
  sch::mos nfet $name $node ENB VSS VSS 0.5 0.15 1 $note
}

# hold switch
sch::row 1800
sch::mos pfet MIH1 HOLDB CM_HOLD VDD VDD 1 0.5 1 \
  "CM_HOLD inverter; L=0.5 because MIH1 is off in power-down and would leak at ff_hot"
sch::mos nfet MIH2 HOLDB CM_HOLD VSS VSS 0.5 0.5 1
sch::mos nfet MSEQ OUTP CM_HOLD OUTN VSS $hold_n_w 0.15 $hold_n_nf \
  "hold gate: CM_HOLD equalises the outputs while the CM loops run. 0.55 to 1.04 kohm at tt over VCM of 0.90 to 0.95 V, 12 kohm or more at ss_cold"
sch::mos pfet MSEQP OUTP HOLDB OUTN VW $hold_p_w $hold_p_l $hold_p_nf \
  "n-wells on VW, so no body effect at the pair's CM; with MSEQ at most 1.52 kohm (ss_cold), 125 ohm (tt) and 56 ohm (ff_hot) over VCM of 0.90 to 1.05 V"
sch::mos pfet MWP VW ENB VCM VW $well_switch_w 0.15 1 \
  "well switch: VW follows VCM while EN is high (22 kohm at ss_cold, 1.00 V)"
sch::mos pfet MWD VW EN VDD VDD $well_switch_w 0.15 1 \
  "VW at VDD while EN is low, so the pairs falling behind VCM in power-down leave the wells reverse-biased"
sch::note [join {
  "Hand check with the kit's corner models, one device at a time and 10 mV across at VCM of 0.90 to 1.05 V."
  "At ss, -40 C, 1.7 V MSEQP reads 1736 to 197 ohm and MSEQ 12 to 58 kohm up to 0.95 V."
  "A pfet_01v8 of 56 um at L=0.15 reads 59 to 2.4 kohm with its n-well at VDD and 5.1 to 0.57 kohm with it on VCM,"
  "and 210 um at L=0.18 read 2.6 kohm at 0.90 V (1.36 kohm at L=0.15)."
  "At tt MSEQP reads 163 to 73 ohm and MSEQ 0.55 to 6.4 kohm."
  "At ff, 85 C, 1.9 V MSEQP reads 75 to 49 ohm and MSEQ 220 to 612 ohm."
} " "] $sch::x [expr {$sch::y - 40}]

sch::write $output_file
