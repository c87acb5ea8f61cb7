# ==================================================================================================
# noise.tcl: output noise and its device shares
# ==================================================================================================

source [file join [pwd] tcl trim.tcl]

# device groups for the shares, first match wins; the names are the schematics' own, so with an
# extracted cell (devices renamed X0, X1, ...) its devices all fall in cell_other

set groups {
    source_resistors  rip
    source_resistors  rin
    reference         *xdut.xref.*
    distribution      *xdut.xdist.*
    tuning            *xdut.xdac.*
    cell_input_pair   *.xg?.xm1?
    cell_degeneration *.xg?.xmd*
    cell_output       *.xg?.xmp[pn][ab]
    cell_output       *.xg?.xrp[pn][ab]*
    cell_cm_sinks     *.xg?.xmo?
    cell_cm_sinks     *.xg?.xro?
    cell_cm_sinks     *.xg?.xmpd
    cell_cm_sinks     *.xg?.xrpd
    cell_cm_sinks     *.xg?.xmnd
    cell_cm_sinks     *.xg?.xrnd
    cell_cmff_cmfb    *.xg?.xm3?
    cell_cmff_cmfb    *.xg?.xma?
    cell_cmff_cmfb    *.xg?.xmb?
    cell_cmff_cmfb    *.xg?.xmt?
    cell_other        *.xg?.*
}

# Every device's integrated noise from the noise2 plot: a MOS total ends with its model name, a
# resistor's parts are rbody and rhead; sub-sources are skipped. The parts must add up to the
# total within 2 %, or a line went unread.
proc device_noise {out} {
    set devices [dict create]
    foreach line [split $out \n] {
        if {![regexp {^onoise_total([._])(\S+)\s*=\s*(\S+)$} $line -> sep name value]} continue
        if {[regexp {_(thermal|1overf)$} $name]} continue
        if {$sep eq "." && [regexp {^m\.(.*)\.msky130_fd_pr__[np]fet_01v8$} $name -> path]} {
        } elseif {$sep eq "_" && [regexp {^r\.(.*)\.x0\.r(body|head)$} $name -> path]} {
        } elseif {$sep eq "_" && [regexp {^(r[^.]+)$} $name -> path]} {
        } else continue
        set value [meas::num $value $name]
        set old [expr {[dict exists $devices $path] ? [dict get $devices $path] : 0.0}]
        dict set devices $path [expr {sqrt($old * $old + $value * $value)}]
    }
    return $devices
}

bench::main {
    lassign [trim::search] code fc
    # in the search's own ngspice session, at the trimmed code; a session numbers its plots across
    # analyses, so the spectrum is the plot before the integrated noise
    set C [trim::select $code]
    lappend C {*}[bench::noise v(outp,outn) vip dec 40 100k 10meg 1] "setplot previous" "wrdata noise.density onoise_spectrum"
    lappend C "setplot next" "print all"
    set out [bench::session_do trim $C]
    set total [bench::value $out onoise_total]
    bench::figure vn_uvrms [expr {$total * 1e6}]

    # shares of the device groups
    set devices [device_noise $out]
    set sum 0.0
    dict for {name v} $devices {set sum [expr {$sum + $v * $v}]}
    if {abs(sqrt($sum) / $total - 1.0) > 0.02} {
        error "noise: the devices add up to [expr {sqrt($sum) * 1e6}] uVrms against a total of [expr {$total * 1e6}]"
    }
    dict for {group share} [meas::noise_shares $devices $groups] {
        bench::note share_${group}_pct $share
    }
    bench::note code $code
}
