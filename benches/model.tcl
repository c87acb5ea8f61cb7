# ==================================================================================================
# model.tcl: Verilog-A filter against the transistors
# ==================================================================================================
source [file join [pwd] tcl model.tcl]

bench::main {
    # transistor filter
    lassign [trim::search] code fc
    lassign [trim::response $code] f h
    set gain [lindex $h 0]
    set deviation [trim::butterworth_dev $f $h $fc]
    set noise [model::transistor_noise $code]

    # model parameters at the same corner and code
    set cells [model::fixture $code]
    set biquads [model::biquad_params]
    set mims [model::node_mims $biquads]
    set card [model::card $cells $mims $biquads]

    # model filter
    lassign [model::filter $card [dict get $cells vcm]] model_f model_h model_noise
    set model_fc [meas::cross_3db $model_f $model_h]
    set model_deviation [trim::butterworth_dev $model_f $model_h $model_fc]
    set error_pct [expr {100.0 * ($model_fc / $fc - 1.0)}]

    bench::figure fc_err_pct [expr {abs($error_pct)}]
    bench::figure gain_dc_db [lindex $model_h 0]
    bench::figure bw_dev_db [expr {abs($model_deviation)}]
    bench::figure noise_uvrms [expr {$model_noise * 1e6}]
    bench::figure gain_dc_err_db [expr {[lindex $model_h 0] - $gain}]
    bench::figure noise_err_pct [expr {100.0 * ($model_noise / $noise - 1.0)}]
    bench::note fc_err_signed_pct $error_pct
    bench::note model_fc_mhz [expr {$model_fc / 1e6}]
    bench::note transistor_fc_mhz [expr {$fc / 1e6}]
    bench::note transistor_gain_dc_db $gain
    bench::note transistor_bw_dev_db [expr {abs($deviation)}]
    bench::note transistor_noise_uvrms [expr {$noise * 1e6}]
    foreach key [lsort [dict keys $cells]] {bench::note cell_$key [dict get $cells $key]}
    foreach node {a1 b1 a2 b2} c $mims {bench::note mim_${node}_pf [expr {$c * 1e12}]}
    bench::note code $code
    bench::note runs $::bench::runs
}
