# ==================================================================================================
# gencell.tcl: direct gencell calls
# ==================================================================================================

magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 w 10 l 10
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt M1 w 1 l 0.15
magic::gencell sky130::sky130_fd_pr__$flavour M2 w 1 l 0.15
