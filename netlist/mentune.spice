* mentune: the filter macro (top level), hand-written above the xschem leaf cells.
* One I-or-Q channel: a fourth-order Butterworth Gm-C low-pass, 10 MHz, unity DC gain.
*   bias_ref (constant-gm IREF) -> bias_dist (IB1..IB8, ITUNE, VCM) -> tune_dac (VTUNE from TUNE[4:0])
*   INP/INN -> biquad1 (Q = 0.541) -> biquad2 (Q = 1.307) -> OUTP/OUTN
* VCM is exported (gates only) so that the driving stage servos its output CM to it.
* BIAS_EN high powers the macro up; CM_HOLD high only equalises each node pair, while the CM loops
* keep running (the sequencer releases it once the bias has settled).
*
* The typical corner's trim code, which benches at a fixed code read (trim bench at tt).
.param mentune_tt_code = 16
*
* MIM sides per biquad (um, square halves): fitted in AC runs of the two biquads with the
* extracted cells and ideal bias at tt, VTUNE 1.288 V, to Q1 = 0.541, Q2 = 1.307 and f0 = 10 MHz
* (0.541, 1.308, 10.00 and 9.99 MHz). The drawn cells' wiring adds most on biquad 1's node A.
.subckt mentune VDD VSS INP INN OUTP OUTN VCM TUNE0 TUNE1 TUNE2 TUNE3 TUNE4 BIAS_EN CM_HOLD
Xref VDD VSS BIAS_EN IREF bias_ref
Xdist VDD VSS BIAS_EN IREF IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 ITUNE VCM bias_dist
Xdac VDD VSS ITUNE VCM TUNE0 TUNE1 TUNE2 TUNE3 TUNE4 BIAS_EN VTUNE tune_dac
Xbq1 VDD VSS INP INN B1P B1N VTUNE VCM IB1 IB2 IB3 IB4 BIAS_EN CM_HOLD biquad
+ wa=10.80 wb=32.02 cwa=35f cwb=50f
Xbq2 VDD VSS B1P B1N OUTP OUTN VTUNE VCM IB5 IB6 IB7 IB8 BIAS_EN CM_HOLD biquad
+ wa=25.66 wb=15.97 cwa=35f cwb=50f
* estimated wire loads of the long nets (not drawn yet): VTUNE and VCM run to all eight cells
CwVT VTUNE VSS 150f
CwVCM VCM VSS 150f
.ends mentune
