# ==================================================================================================
# gm_cell_png.tcl: picture of the drawn cell for the documents
# ==================================================================================================
# Needs a display (Magic's plot styles come with one): make doc/gm_cell_layout.png runs it under
# Xvfb, in build/layout, after the layout script.
gds read gm_cell.gds
load gm_cell
select top cell
expand
plot parameter pnmmaxwidth 900
plot pnm gm_cell.pnm
quit -noprompt
