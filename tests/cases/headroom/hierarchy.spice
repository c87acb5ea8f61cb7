* two levels above the mirror cells
.subckt pair VDD VSS IN OUT EN
Xa VDD VSS IN M1 EN mirror
Xb VDD VSS M1 OUT EN mirror
Xr OUT VSS VSS sky130_fd_pr__res_high_po_1p41 L=2
.ends pair
.subckt top VDD VSS IN OUT EN
Xp1 VDD VSS IN M2 EN pair
Xp2 VDD VSS M2 OUT EN pair
Xone VDD VSS M2 M3 EN mirror
.ends top
