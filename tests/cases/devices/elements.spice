* ==================================================================================================
* elements.spice: elements of their own and wire loads
* ==================================================================================================

.subckt elements VDD VSS A B
R1 A B 10k
C1 A VSS 1p
CwModel A VSS mimcap
CwA A VSS 20f
CwB B VSS {cwb}
M1 A B VSS VSS nmos W=1 L=1
Vtest A B 0
X1 A B mystery
.ends
