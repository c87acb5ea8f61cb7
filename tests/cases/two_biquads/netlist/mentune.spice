* mentune.spice of a test case: the second biquad first, the first with a default left out
.subckt mentune VDD VSS INP INN OUTP OUTN VCM TUNE0 TUNE1 TUNE2 TUNE3 TUNE4 BIAS_EN CM_HOLD
Xbq2 VDD VSS B1P B1N OUTP OUTN VTUNE VCM IB5 IB6 IB7 IB8 BIAS_EN CM_HOLD biquad
+ wa=25.66 wb = 15.97 ga=21.0 cwa=0.04p cwb=50f
Xbq1 VDD VSS INP INN B1P B1N VTUNE VCM IB1 IB2 IB3 IB4 BIAS_EN CM_HOLD biquad
+ wa=10.80 cwa=35f
+ cwb=50f
* Xbq3 VDD VSS INP INN X Y VTUNE VCM IB1 IB2 IB3 IB4 BIAS_EN CM_HOLD biquad wa=1
CwVT VTUNE VSS 150f
.ends mentune
