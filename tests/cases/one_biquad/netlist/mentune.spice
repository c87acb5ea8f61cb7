* mentune.spice of a test case: only the first biquad
.subckt mentune VDD VSS INP INN OUTP OUTN VCM TUNE0 TUNE1 TUNE2 TUNE3 TUNE4 BIAS_EN CM_HOLD
Xbq1 VDD VSS INP INN OUTP OUTN VTUNE VCM IB1 IB2 IB3 IB4 BIAS_EN CM_HOLD biquad
+ wa=10.80 wb=32.02 cwa=35f cwb=50f
.ends mentune
