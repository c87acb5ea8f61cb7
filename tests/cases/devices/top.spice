* ==================================================================================================
* top.spice: a call to a cell of good.spice
* ==================================================================================================

.subckt top VDD VSS IN OUT
Xg VDD VSS IN OUT good
.ends top
