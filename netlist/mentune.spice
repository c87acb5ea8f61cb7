* ==================================================================================================
* mentune.spice: the filter macro
* ==================================================================================================

* trim code of the typical corner
.param mentune_tt_code = 15

* MIM sides (um) fitted with the extracted cells to Q1 = 0.541, Q2 = 1.307 and f0 = 10 MHz; the
* grounded sides (ga, gb) take over part of each node's floating MIM at the same differential value
.subckt mentune VDD VSS INP INN OUTP OUTN VCM TUNE0 TUNE1 TUNE2 TUNE3 TUNE4 BIAS_EN CM_HOLD
Xref VDD VSS BIAS_EN IREF bias_ref
Xdist VDD VSS BIAS_EN IREF IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 ITUNE VCM bias_dist
Xdac VDD VSS ITUNE VCM TUNE0 TUNE1 TUNE2 TUNE3 TUNE4 BIAS_EN VTUNE tune_dac
Xbq1 VDD VSS INP INN B1P B1N VTUNE VCM IB1 IB2 IB3 IB4 BIAS_EN CM_HOLD biquad
+ wa=5.00 wb=26.30 ga=11.65 gb=35.13 cwa=35f cwb=50f
Xbq2 VDD VSS B1P B1N OUTP OUTN VTUNE VCM IB5 IB6 IB7 IB8 BIAS_EN CM_HOLD biquad
+ wa=5.00 wb=5.00 ga=48.05 gb=28.83 cwa=35f cwb=50f
* wire loads of VTUNE and VCM, estimated
CwVT VTUNE VSS 150f
CwVCM VCM VSS 150f
.ends mentune
