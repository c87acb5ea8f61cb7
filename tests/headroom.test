# ==================================================================================================
# headroom.test: tcltest cases of the netlist procedures of tcl/bench.tcl
# ==================================================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
cd [file join $here ..]
source [file join tcl bench.tcl]
set cases [file join $here cases headroom]

proc schematic {} {
    return [bench::mos_devices [bench::subckt_devices [file join $::cases schematic.spice] mirror]]
}
proc extracted {} {
    return [bench::mos_devices [bench::subckt_devices [file join $::cases extracted.spice] mirror]]
}

# The device NAME of the MOS dicts LIST.
proc device {list name} {
    foreach dev $list {if {[dict get $dev name] eq $name} {return $dev}}
    error "no $name"
}

# LIST less the devices named in NAMES.
proc without {list names} {
    set out {}
    foreach dev $list {if {[dict get $dev name] ni $names} {lappend out $dev}}
    return $out
}

# ---- Reading a subcircuit -----------------------------------------------------------------------

test parse-1 {an X line: nets, model, and a quoted value with spaces} -body {
    set d [bench::parse_instance {XM1 D G S B sky130_fd_pr__nfet_01v8 L=2 W=64 nf=8 ad='int((nf+1)/2) * W/nf'}]
    list [dict get $d name] [dict get $d nets] [dict get $d model] [dict get $d params l] [dict get $d params ad]
} -result {XM1 {D G S B} sky130_fd_pr__nfet_01v8 2 {int((nf+1)/2) * W/nf}}

test parse-2 {a net after the parameters is an error} -body {
    bench::parse_instance {XM1 D G sky130_fd_pr__nfet_01v8 L=2 S B}
} -returnCodes error -match glob -result {*a net after the parameters*}

test subckt-1 {the schematic cell: 13 devices, continuation lines joined, the next cell not read} -body {
    set devs [bench::subckt_devices [file join $cases schematic.spice] mirror]
    set first [lindex $devs 0]
    list [llength $devs] [dict get $first params nrd] [dict get [lindex $devs end] name]
} -result {13 {0.29 / W} XRPB}

test subckt-2 {a missing subcircuit is an error} -body {
    bench::subckt_devices [file join $cases schematic.spice] nothing
} -returnCodes error -match glob -result {*no subcircuit nothing*}

test subckt-3 {a missing file is an error} -body {
    bench::subckt_devices [file join $cases missing.spice] mirror
} -returnCodes error -match glob -result {*cannot read*}

test mos-1 {W=32 nf=8: fingers of 4 um, 8 of them; resistors are left out} -body {
    set d [device [schematic] XMNY]
    list [llength [schematic]] [dict get $d type] [dict get $d w] [dict get $d l] [dict get $d fingers] \
        [dict get $d d] [dict get $d g] [dict get $d s]
} -result {10 n 4.0 4.0 8 OUT X VSS}

test mos-2 {m=3 and nf=2 give 6 fingers of W/2} -body {
    set d [lindex [bench::mos_devices [list [bench::parse_instance {XA D G S B sky130_fd_pr__pfet_01v8 W=6 L=1 nf=2 m=3}]]] 0]
    list [dict get $d type] [dict get $d w] [dict get $d fingers]
} -result {p 3.0 6}

test mos-3 {a width that is no number is an error} -body {
    bench::mos_devices [list [bench::parse_instance {XA D G S B sky130_fd_pr__nfet_01v8 W=abc L=1}]]
} -returnCodes error -match glob -result {*not a finite number*}

test mos-4 {a MOS with three nets is an error} -body {
    bench::mos_devices [list [bench::parse_instance {XA D G S sky130_fd_pr__nfet_01v8 W=1 L=1}]]
} -returnCodes error -match glob -result {*3 nets*}

# ---- Roles --------------------------------------------------------------------------------------

test roles-1 {mirrors of MNX and MPB, a cascode; diodes, the switch and the input device left out} -body {
    set out {}
    foreach s [bench::current_sources [schematic]] {
        lappend out [dict get $s name] [dict get $s role] [dict get $s refs]
    }
    set out
} -result {XMNY mirror XMNX XMPPA mirror XMPB XMPPB mirror XMPB XMPX mirror XMPB XMCAS cascode XMPB XMPS mirror XMPB}

test roles-2 {a detector named in EXCLUDE is left out} -body {
    set out {}
    foreach s [bench::current_sources [schematic] {XMPS}] {lappend out [dict get $s name]}
    set out
} -result {XMNY XMPPA XMPPB XMPX XMCAS}

test roles-3 {an excluded name that the cell does not hold is an error} -body {
    bench::current_sources [schematic] {XMGONE}
} -returnCodes error -match glob -result {*XMGONE is not in the cell*}

test roles-4 {a reference held at its mirror's Vds by a series replica: the tails mirror it, the replica and the reference are no sources} -body {
    set devs [bench::mos_devices [bench::subckt_devices [file join $cases replica.spice] tails]]
    set out {}
    foreach s [bench::current_sources $devs] {
        lappend out [dict get $s name] [dict get $s role] [dict get $s refs]
    }
    set out
} -result {XMPT mirror XMPB XMTA mirror XMNT XMTB mirror XMNT}

test roles-5 {without its replica the same reference is no diode, and its tails are no sources} -body {
    set devs [bench::mos_devices [bench::subckt_devices [file join $cases replica.spice] tails]]
    set out {}
    foreach s [bench::current_sources [without $devs XMXT]] {lappend out [dict get $s name]}
    set out
} -result {XMPT}

# ---- Matching the netlist -----------------------------------------------------------------------

test match-1 {fingers found in either channel order; the renamed source nets kept apart} -body {
    bench::match_devices [schematic] [extracted] {XMNX XMNY XMPB XMPPA XMPPB XMPX XMCAS}
} -result {XMNX {X0 X1} XMNY {X2 X3 X4 X5 X6 X7 X8 X9} XMPB {X10 X11} XMPPA {X12 X14} XMPPB {X13 X15} XMPX X16 XMCAS X18}

test match-2 {the same devices asked for in the other order} -body {
    bench::match_devices [schematic] [extracted] {XMCAS XMPPB XMPPA XMNY}
} -result {XMCAS X18 XMPPB {X12 X14} XMPPA {X13 X15} XMNY {X2 X3 X4 X5 X6 X7 X8 X9}}

test match-3 {the schematic as its own netlist: every device by its own name} -body {
    bench::match_devices [schematic] [schematic] {XMNY XMPPA XMPPB XMCAS}
} -result {XMNY XMNY XMPPA XMPPA XMPPB XMPPB XMCAS XMCAS}

test match-4 {a missing finger is an error} -body {
    bench::match_devices [schematic] [without [extracted] X7] {XMNY}
} -returnCodes error -match glob -result {*XMNY * is not in the netlist (finger counts found: 7)*}

test match-5 {a device drawn at half its width is not found} -body {
    set net {}
    foreach dev [extracted] {
        if {[dict get $dev name] eq "X16"} {dict set dev w 5.0}
        lappend net $dev
    }
    bench::match_devices [schematic] $net {XMPX}
} -returnCodes error -match glob -result {*XMPX * is not in the netlist (finger counts found: none)*}

test match-6 {a device whose gate moved to another net is not found} -body {
    set net {}
    foreach dev [extracted] {
        if {[dict get $dev name] eq "X18"} {dict set dev g IN}
        lappend net $dev
    }
    bench::match_devices [schematic] $net {XMCAS}
} -returnCodes error -match glob -result {*XMCAS * is not in the netlist*}

test match-7 {a name that the schematic does not hold is an error} -body {
    bench::match_devices [schematic] [extracted] {XMNONE}
} -returnCodes error -match glob -result {*XMNONE is not in the schematic*}

# ---- Cell instances -----------------------------------------------------------------------------

test instances-1 {five mirrors under top, two levels deep, in netlist order} -body {
    bench::cell_instances [list [file join $cases hierarchy.spice]] top {mirror} xdut
} -result {xdut.xp1.xa mirror xdut.xp1.xb mirror xdut.xp2.xa mirror xdut.xp2.xb mirror xdut.xone mirror}

test instances-2 {a missing top is an error} -body {
    bench::cell_instances [list [file join $cases hierarchy.spice]] nothing {mirror} xdut
} -returnCodes error -match glob -result {*no subcircuit nothing*}

# ---- Worst values -------------------------------------------------------------------------------

test smallest-1 {smallest of 2.1, 1.24, 3.0} -body {
    bench::smallest {a 2.1 b 1.24 c 3.0}
} -result {b 1.24}

test smallest-2 {the same values in the other order} -body {
    bench::smallest {c 3.0 b 1.24 a 2.1}
} -result {b 1.24}

test smallest-3 {an empty dict is an error} -body {
    bench::smallest {}
} -returnCodes error -match glob -result {*no values*}

test smallest-4 {a garbled value is an error} -body {
    bench::smallest {a 2.1 b x1}
} -returnCodes error -match glob -result {*not a finite number*}

test magnitude-1 {largest magnitude of +4.0, -9.5, +6.0 keeps its sign} -body {
    bench::largest_magnitude {a 4.0 b -9.5 c 6.0}
} -result {b -9.5}

test magnitude-2 {the same values in the other order} -body {
    bench::largest_magnitude {c 6.0 b -9.5 a 4.0}
} -result {b -9.5}

test magnitude-3 {+9.5 against -4.0, both orders} -body {
    list [bench::largest_magnitude {a 9.5 b -4.0}] [bench::largest_magnitude {b -4.0 a 9.5}]
} -result {{a 9.5} {a 9.5}}

test magnitude-4 {an empty dict is an error} -body {
    bench::largest_magnitude {}
} -returnCodes error -match glob -result {*no values*}

test magnitude-5 {NaN is an error} -body {
    bench::largest_magnitude {a 1.0 b NaN}
} -returnCodes error -match glob -result {*not a finite number*}

test ratio-1 {Vds 0.25 V over Vdsat 0.1 V: 2.5} -body {
    bench::vds_over_vdsat 0.25 0.1
} -result 2.5

test ratio-2 {a pfet or a swapped finger, both negative: 2.5 still} -body {
    bench::vds_over_vdsat -0.25 -0.1
} -result 2.5

test ratio-3 {Vds 0.125 V over Vdsat 0.101 V: 1.238, below 1.4} -body {
    format %.3f [bench::vds_over_vdsat 0.125 0.101]
} -result 1.238

test ratio-4 {a garbled Vdsat is an error} -body {
    bench::vds_over_vdsat 0.25 abc
} -returnCodes error -match glob -result {*not a finite number*}

test ratio-5 {a zero Vdsat is an error} -body {
    bench::vds_over_vdsat 0.25 0
} -returnCodes error -match glob -result {*Vdsat is zero*}

test cm-1 {0.95 and 0.93 V on a VCM of 0.9 V: +40 mV} -body {
    format %.6f [bench::cm_error_mv 0.95 0.93 0.9]
} -result 40.000000

test cm-2 {the pair below VCM reads negative: -40 mV} -body {
    format %.6f [bench::cm_error_mv 0.85 0.87 0.9]
} -result -40.000000

test cm-3 {a missing node voltage is an error} -body {
    bench::cm_error_mv 0.95 {} 0.9
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
