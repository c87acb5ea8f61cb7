# ==================================================================================================
# model_records.tcl: model records over codes, tone amplitude and frequency
# ==================================================================================================

source [file join [pwd] tcl model.tcl]

# Write ROWS (lists of numbers) under the column names HEADER to NAME in the run folder.
proc write_table {name header rows} {
    set f [open [file join [bench::dir] $name] w]
    puts $f "# [join $header { }]"
    foreach row $rows {puts $f [join $row { }]}
    close $f
}

bench::main {
    # transistor cutoff at the codes that the trim search visits, and at both ends
    lassign [trim::search] code fc
    foreach end {0 31} {trim::fc $end}
    set visited [lsort -integer [array names trim::cache]]

    # transistor noise density at the trimmed code, while the search's session is open
    set C [trim::select $code]
    lappend C {*}[bench::noise v(outp,outn) vip dec 10 10k 100meg] "setplot previous"
    lappend C "wrdata transistor_noise.density onoise_spectrum"
    bench::session_do trim $C
    lassign [meas::read_table [file join [bench::dir] transistor_noise.density]] ft transistor_density

    # cutoff over every code: cell Y parameters in one fixture run, the model filter in one run
    set codes {}
    for {set c 0} {$c < 32} {incr c} {lappend codes $c}
    set swept [model::fixture_codes $codes]
    set biquads [model::biquad_params]
    set mims [model::node_mims $biquads]
    set silent {gm3_in 0 gm3_cell 0 vn_in 0 vn_cell 0 fc_in 0 fc_cell 0}
    set cards {}
    foreach c $codes {
        lappend cards mentune_c$c [model::card [dict merge [dict get $swept $c] $silent] $mims $biquads mentune_c$c]
    }
    set cells [model::fixture $code]
    set vcm [dict get $cells vcm]
    set rows {}
    set beside {}
    foreach c $codes response [model::filter_ac $cards $vcm] {
        lassign $response f h
        set model_fc [meas::cross_3db $f $h]
        lappend rows [list $c [format %.5g [expr {$model_fc / 1e6}]]]
        if {$c in $visited} {
            set transistor_fc [trim::fc $c]
            set err [expr {100.0 * ($model_fc / $transistor_fc - 1.0)}]
            lappend beside [list $c [format %.5g [expr {$transistor_fc / 1e6}]] \
                [format %.5g [expr {$model_fc / 1e6}]] [format %.3f $err]]
            bench::note fc_err_pct_code$c $err
        }
    }
    write_table cutoff_codes.txt {code model_fc_mhz} $rows
    write_table transistor_codes.txt {code transistor_fc_mhz model_fc_mhz err_pct} $beside
    bench::figure model_fc_code0_mhz [lindex $rows 0 1]
    bench::figure model_fc_code31_mhz [lindex $rows end 1]
    set worst 0.0
    foreach row $beside {if {abs([lindex $row 3]) > abs($worst)} {set worst [lindex $row 3]}}
    bench::figure fc_err_worst_pct [expr {abs($worst)}]

    # two tones against amplitude up to the input swing (250 mV differential peak in all)
    set card [model::card $cells $mims $biquads]
    set amplitudes {0.0125 0.025 0.05 0.1 0.125}
    set rows {}
    foreach a $amplitudes result [model::im3 $card $vcm $amplitudes] {
        lassign $result tone prod
        set dbc [expr {20.0 * log10($prod / $tone)}]
        set iip3 [expr {$a * pow(10.0, -$dbc / 40.0)}]
        lappend rows [list [expr {$a * 1e3}] [format %.2f $dbc] [format %.1f [expr {$iip3 * 1e3}]]]
        bench::note im3_dbc_tone_[string map {. p} [format %g [expr {$a * 1e3}]]]_mv $dbc
    }
    write_table im3_amplitude.txt {tone_mv_diff_peak im3_dbc iip3_mv_diff_peak} $rows
    bench::figure iip3_mv [lindex $rows 0 2]

    # output noise density, 10 kHz to 100 MHz, model and transistors at the trimmed code
    lassign [model::noise_density $card $vcm 10e3 100e6] f model_density
    set rows {}
    foreach fi $f mi $model_density ti $transistor_density {
        lappend rows [list [format %.4g $fi] [format %.4g [expr {$mi * 1e9}]] [format %.4g [expr {$ti * 1e9}]]]
    }
    write_table noise_density.txt {freq_hz model_nv_rthz transistor_nv_rthz} $rows
    bench::note code $code
    bench::note runs $::bench::runs
}
