# ==================================================================================================
# gm_cell_png.tcl: picture of the drawn cell
# ==================================================================================================
# Magic's plot styles need a display: make doc/gm_cell_layout.png runs this under Xvfb.

gds read gm_cell.gds
load gm_cell
select top cell
expand
plot parameter pnmmaxwidth 900
plot pnm gm_cell.pnm
quit -noprompt
