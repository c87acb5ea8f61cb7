* biquad.spice of a test case: defaults wa, wb, ga, gb, cwa and cwb on the .subckt line
.subckt biquad VDD VSS INP INN OUTP OUTN VTUNE VCM IB1 IB2 IB3 IB4 EN CM_HOLD
+ wa=13.0 wb=27.85 ga=20 gb=20 cwa=35f cwb=35f
.ends biquad
