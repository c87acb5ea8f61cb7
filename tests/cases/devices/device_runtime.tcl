# ==================================================================================================
# device_runtime.tcl: a gencell device set at run time
# ==================================================================================================

set device sky130::sky130_fd_pr__${kind}fet_01v8
magic::gencell $device M1 w 1 l 0.15
set device [lindex $devices 0]
magic::gencell $device M2 w 1 l 0.15
magic::gencell $other M3
