# ==================================================================================================
# optable.tcl: operating-point table at the trimmed code
# ==================================================================================================
# Design bench with no row of its own (make optables).

source [file join [pwd] tcl trim.tcl]
bench::main {
    lassign [trim::search] code fc
    set L [bench::deck "operating point at code $code" -code $code]
    set devs {}
    foreach bq {xbq1 xbq2} {
        foreach g {xg1 xg2 xg3 xg4} {
            set p xdut.$bq.$g
            lappend devs [list $p.xm1p n input] [list $p.xmpp p source] [list $p.xmop n source] \
                [list $p.xmdp1 n degen] [list $p.xmta n source]
        }
    }
    lappend devs {xdut.xdist.xmtu p source} {xdut.xdist.xmb1 p source} {xdut.xref.xmn2 n source} {xdut.xref.xmp3 p source}
    set q {}
    foreach d $devs {
        lassign $d path type role
        set m "@m.$path.msky130_fd_pr__${type}fet_01v8"
        foreach k {vgs vds vth vdsat id} { lappend q "$m\[$k\]" }
        if {$role eq "degen"} { lappend q "v([string map {xmdp1 sp} $path])" }
    }
    lappend L ".control" "op" "print v(xdut.vtune) v(vcm)"
    foreach x $q { lappend L "print $x" }
    lappend L "echo bench-done" ".endc"
    set out [bench::run optable $L]
    puts "# code $code, fc [format %.3f [expr {$fc/1e6}]] MHz, VTUNE [format %.3f [bench::value $out v(xdut.vtune)]] V, VCM [format %.3f [bench::value $out v(vcm)]] V"
    puts [format "# %-28s %-7s %8s %8s %8s %8s %8s %9s" device role vgs_V vds_V vth_V vdsat_V id_uA check]
    set worst_src 1e9; set worst_ov 1e9; set worst_dg 1e9
    foreach d $devs {
        lassign $d path type role
        set m "@m.$path.msky130_fd_pr__${type}fet_01v8"
        foreach k {vgs vds vth vdsat id} { set v($k) [expr {abs([bench::value $out "$m\[$k\]"])}] }
        switch $role {
            input  { set c [expr {$v(vgs) - $v(vth)}]; set worst_ov [expr {min($worst_ov, $c)}]; set cs "Vov=[format %.3f $c]" }
            source { set c [expr {$v(vds) / (1.4 * $v(vdsat))}]; set worst_src [expr {min($worst_src, $c)}]; set cs "x1.4=[format %.2f $c]" }
            degen  {
                set vs [bench::value $out "v([string map {xmdp1 sp} $path])"]
                set c [expr {$v(vgs) - $v(vth) - $vs}]; set worst_dg [expr {min($worst_dg, $c)}]; set cs "ov-Vs=[format %.3f $c]"
            }
        }
        puts [format "# %-28s %-7s %8.3f %8.3f %8.3f %8.3f %8.2f %9s" [string map {xdut. ""} $path] $role $v(vgs) $v(vds) $v(vth) $v(vdsat) [expr {$v(id)*1e6}] $cs]
    }
    bench::figure input_vov_min_v $worst_ov
    bench::figure source_margin_min $worst_src
    bench::figure degen_margin_min_v $worst_dg
    bench::figure code $code
}
