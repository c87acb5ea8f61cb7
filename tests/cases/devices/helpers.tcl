# ==================================================================================================
# helpers.tcl: devices named by the mos and resistor helpers
# ==================================================================================================

proc mos {name kind w l stripes gates {vt ""} {body ""}} {
    add [dict create name $name kind $kind vt $vt]
}

proc resistor {name w l top bottom} {
    add [dict create name $name kind r w $w]
}

proc draw {d} {
    if {[dict get $d kind] eq "r"} {
        set code [string map {. p} [format %.2f [dict get $d w]]]
        set device sky130::sky130_fd_pr__res_high_po_$code
    } else {
        set device sky130::sky130_fd_pr__${kind}fet_01v8[expr {[dict get $d vt] eq "" ? "" : "_[dict get $d vt]"}]
    }
    magic::gencell $device [dict get $d name] {*}[${device}_defaults]
}

mos MN n 1 0.15 {A B} G
resistor RA 1.41 10 A B
