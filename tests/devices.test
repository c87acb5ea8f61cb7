# ==================================================================================================
# devices.test: netlists and layout scripts against the device list
# ==================================================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
cd [file join $here ..]
source [file join tcl devices.tcl]
set cases [file join tests cases devices]

proc netlist {args} {
    set files {}
    foreach name $args {lappend files [file join $::cases $name]}
    return [join [devices::check_netlists $files] \n]
}

proc layout {name} {
    return [join [dict get [devices::placed [file join $::cases $name]] failures] \n]
}

proc models {name} {
    set out {}
    foreach device [dict get [devices::placed [file join $::cases $name]] devices] {
        lappend out [lindex $device 0] [string map {sky130_fd_pr__ {}} [lindex $device 1]]
    }
    return $out
}

# ---- Netlists -----------------------------------------------------------------------------------

test netlist-1 {every listed device, a cell call and two wire loads pass} -body {
    netlist good.spice
} -result {}

test netlist-2 {a call to a cell of another netlist read with it passes} -body {
    list [netlist top.spice good.spice] [netlist top.spice]
} -result {{} {tests/cases/devices/top.spice: Xg uses good}}

test netlist-3 {nfet_01v8_lvt fails} -body {
    netlist lvt.spice
} -result {tests/cases/devices/lvt.spice: XM2 uses sky130_fd_pr__nfet_01v8_lvt}

test netlist-4 {pfet_01v8_hvt fails} -body {
    netlist hvt.spice
} -result {tests/cases/devices/hvt.spice: XM1 uses sky130_fd_pr__pfet_01v8_hvt}

test netlist-5 {a model on a continuation line is read} -body {
    netlist continuation.spice
} -result {tests/cases/devices/continuation.spice: XM1 uses sky130_fd_pr__nfet_01v8_lvt}

test netlist-6 {an empty, a missing and an instance-free netlist fail} -body {
    netlist empty.spice missing.spice no_instance.spice
} -result {tests/cases/devices/empty.spice: empty
tests/cases/devices/missing.spice: cannot read
tests/cases/devices/no_instance.spice: no instance}

test netlist-7 {elements fail, except plain capacitors named Cw*} -body {
    netlist elements.spice
} -result {tests/cases/devices/elements.spice: R1 is an element, not a kit device
tests/cases/devices/elements.spice: C1 is an element, not a kit device
tests/cases/devices/elements.spice: CwModel is an element, not a kit device
tests/cases/devices/elements.spice: M1 is an element, not a kit device
tests/cases/devices/elements.spice: Vtest is an element, not a kit device
tests/cases/devices/elements.spice: X1 uses mystery}

# ---- Layout scripts -----------------------------------------------------------------------------

test layout-1 {mos with VT lvt fails} -body {
    layout mos_lvt.tcl
} -result {tests/cases/devices/mos_lvt.tcl: X places sky130_fd_pr__nfet_01v8_lvt}

test layout-2 {mos without VT passes, over lines, in a loop body} -body {
    list [layout mos_plain.tcl] [models mos_plain.tcl]
} -result {{} {X nfet_01v8 Y pfet_01v8 {Z$side} nfet_01v8}}

test layout-3 {VT is the seventh argument: empty or a net passes, hvt fails} -body {
    list [layout mos_body.tcl] [models mos_body.tcl]
} -result {{tests/cases/devices/mos_body.tcl: W places sky130_fd_pr__pfet_01v8_hvt} {X nfet_01v8 Y nfet_01v8 Z nfet_01v8 W pfet_01v8_hvt}}

test layout-4 {a kind or VT built at run time, or a short call, fails} -body {
    layout mos_runtime.tcl
} -result {tests/cases/devices/mos_runtime.tcl: cannot read mos X (kind built at run time)
tests/cases/devices/mos_runtime.tcl: cannot read mos Y (VT built at run time)
tests/cases/devices/mos_runtime.tcl: cannot read mos Z (too few arguments)}

test layout-5 {resistor widths: 5.73 passes, 1.00 is no kit width, a variable fails} -body {
    layout resistor.tcl
} -result {tests/cases/devices/resistor.tcl: cannot read resistor R3 (width built at run time)
tests/cases/devices/resistor.tcl: R2 places sky130_fd_pr__res_high_po_1p00}

test layout-6 {literal gencell devices are checked, a device name built at run time fails} -body {
    list [layout gencell.tcl] [models gencell.tcl]
} -result {{tests/cases/devices/gencell.tcl: cannot read gencell of sky130::sky130_fd_pr__$flavour (device name built at run time)
tests/cases/devices/gencell.tcl: M1 places sky130_fd_pr__nfet_01v8_lvt} {C1 cap_mim_m3_1 M1 nfet_01v8_lvt}}

test layout-7 {gencell through the mos and resistor helpers passes} -body {
    list [layout helpers.tcl] [models helpers.tcl]
} -result {{} {MN nfet_01v8 RA res_high_po_1p41}}

test layout-8 {gencell of a variable set otherwise, or never set, fails} -body {
    layout device_runtime.tcl
} -result {tests/cases/devices/device_runtime.tcl: cannot read gencell of $device = [lindex $devices 0] (device name built at run time)
tests/cases/devices/device_runtime.tcl: gencell of $other, which is never set}

test layout-9 {a mos helper whose seventh argument is neither vt nor body, or with vt later, fails} -body {
    layout signature.tcl
} -result {tests/cases/devices/signature.tcl: mos takes {name kind w l stripes gates body vt}, not kind second and vt or body seventh}

# ---- The product --------------------------------------------------------------------------------

# Every netlist that make builds (one for each xschem/*.sch) and the hand-written ones
proc product_netlists {} {
    set files {}
    foreach schematic [lsort [glob -nocomplain [file join xschem *.sch]]] {
        lappend files [file join build xschem [file rootname [file tail $schematic]].spice]
    }
    return [concat $files [lsort [glob -nocomplain [file join netlist *.spice]]]]
}

test product-1 {every netlist uses listed devices and cells only} -body {
    join [devices::check_netlists [product_netlists]] \n
} -result {}

test product-2 {every device placed by layout/*.tcl is on the list} -body {
    join [devices::check_layouts [lsort [glob -nocomplain [file join layout *.tcl]]]] \n
} -result {}

cleanupTests
