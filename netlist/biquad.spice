* biquad: one Gm-C biquad of four gm_cell instances (after Hori et al.), hand-written.
*   C1 dVA/dt = g1 VIN - g2 VA - g3 VB ;  C2 dVB/dt = g4 VA
*   H(0) = g1/g3 (about 1),  w0 = g/sqrt(C1 C2),  Q = sqrt(C1/C2) with four equal cells.
* A negative transconductance is a cell with its inputs swapped. C1 and C2 are per side to ground:
* each node pair carries a floating cap_mim_m3_1 as two anti-parallel halves (so both sides see the
* same bottom-plate load), which counts twice per side, plus the cells' own node capacitance
* (counted in the MIM sides, which were fitted in AC runs of the two biquads)
* and an estimated wire load (20 fF + 0.1 fF/um of expected route) on each inter-cell net.
* Parameters: wa, wb = side (um) of each square MIM half on node A and node B;
*             cwa, cwb = estimated wire load per side on A and B.
.subckt biquad VDD VSS INP INN OUTP OUTN VTUNE VCM IB1 IB2 IB3 IB4 EN CM_HOLD
+ wa=13.0 wb=27.85 cwa=35f cwb=35f
* g1: input into A; gm_cell_in is slightly stronger than g3, which centres the DC loss
Xg1 VDD VSS INP INN AP AN VTUNE VCM IB1 EN CM_HOLD gm_cell_in
* g2: damping, A back onto itself with its inputs swapped (-g)
Xg2 VDD VSS AN AP AP AN VTUNE VCM IB2 EN CM_HOLD gm_cell
* g3: B back into A, inputs swapped (-g)
Xg3 VDD VSS OUTN OUTP AP AN VTUNE VCM IB3 EN CM_HOLD gm_cell
* g4: A into B (the output node)
Xg4 VDD VSS AP AN OUTP OUTN VTUNE VCM IB4 EN CM_HOLD gm_cell
* C1 on node A, C2 on node B: floating MIMs, two anti-parallel halves each
XCa1 AP AN sky130_fd_pr__cap_mim_m3_1 W={wa} L={wa} MF=1
XCa2 AN AP sky130_fd_pr__cap_mim_m3_1 W={wa} L={wa} MF=1
XCb1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W={wb} L={wb} MF=1
XCb2 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 W={wb} L={wb} MF=1
* estimated wire loads (not drawn yet), per side
CwAP AP VSS {cwa}
CwAN AN VSS {cwa}
CwBP OUTP VSS {cwb}
CwBN OUTN VSS {cwb}
.ends biquad
