* ==================================================================================================
* biquad.spice: one Gm-C biquad of four cells
* ==================================================================================================

.subckt biquad VDD VSS INP INN OUTP OUTN VTUNE VCM IB1 IB2 IB3 IB4 EN CM_HOLD
+ wa=13.0 wb=27.85 ga=20 gb=20 cwa=35f cwb=35f
* g1: input into A; gm_cell_in is slightly stronger than g3, which centres the DC loss
Xg1 VDD VSS INP INN AP AN VTUNE VCM IB1 EN CM_HOLD AP AN gm_cell_in
* g2: damping, A back onto itself with its inputs swapped (-g)
* g2 and g3 each sense one side of A against VCM (their other CMFB pair stays balanced); the
* signal each injects into A's CM cancels the other's. With g1's CMFB at half of theirs, A's loop
* has one and a half times the gain of B's, which g4 holds alone
Xg2 VDD VSS AN AP AP AN VTUNE VCM IB2 EN CM_HOLD AP VCM gm_cell
* g3: B back into A, inputs swapped (-g)
Xg3 VDD VSS OUTN OUTP AP AN VTUNE VCM IB3 EN CM_HOLD VCM AN gm_cell
* g4: A into B (the output node)
Xg4 VDD VSS AP AN OUTP OUTN VTUNE VCM IB4 EN CM_HOLD OUTP OUTN gm_cell
* C1 on node A, C2 on node B: floating MIMs, two anti-parallel halves each
XCa1 AP AN sky130_fd_pr__cap_mim_m3_1 W={wa} L={wa} MF=1
XCa2 AN AP sky130_fd_pr__cap_mim_m3_1 W={wa} L={wa} MF=1
XCb1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W={wb} L={wb} MF=1
XCb2 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 W={wb} L={wb} MF=1
* part of C1 and C2 as MIMs from each side to VSS: they count half in the differential mode and
* whole in the common mode, which keeps each CM loop's unity gain below the D pole
XGa1 AP VSS sky130_fd_pr__cap_mim_m3_1 W={ga} L={ga} MF=1
XGa2 AN VSS sky130_fd_pr__cap_mim_m3_1 W={ga} L={ga} MF=1
XGb1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W={gb} L={gb} MF=1
XGb2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W={gb} L={gb} MF=1
* estimated wire loads (not drawn yet), per side
CwAP AP VSS {cwa}
CwAN AN VSS {cwa}
CwBP OUTP VSS {cwb}
CwBN OUTN VSS {cwb}
.ends biquad
