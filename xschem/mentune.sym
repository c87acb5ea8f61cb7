v {xschem version=3.4.6 file_version=1.2
* ==================================================================================================
* mentune.sym: symbol of the filter macro
* ==================================================================================================
}
G {}
K {type=primitive
format="@name @@VDD @@VSS @@INP @@INN @@OUTP @@OUTN @@VCM @@TUNE0 @@TUNE1 @@TUNE2 @@TUNE3 @@TUNE4 @@BIAS_EN @@CM_HOLD mentune"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -160 140 -160 {}
L 4 140 -160 140 170 {}
L 4 140 170 -140 170 {}
L 4 -140 170 -140 -160 {}
L 4 -160 -120 -140 -120 {}
L 4 -160 -90 -140 -90 {}
L 4 -160 -40 -140 -40 {}
L 4 -160 -10 -140 -10 {}
L 4 -160 20 -140 20 {}
L 4 -160 50 -140 50 {}
L 4 -160 80 -140 80 {}
L 4 -160 110 -140 110 {}
L 4 -160 140 -140 140 {}
L 4 140 -120 160 -120 {}
L 4 140 -90 160 -90 {}
L 4 140 0 160 0 {}
L 4 0 -180 0 -160 {}
L 4 0 170 0 190 {}
B 5 -162.5 -122.5 -157.5 -117.5 {name=INP dir=in}
B 5 -162.5 -92.5 -157.5 -87.5 {name=INN dir=in}
B 5 -162.5 -42.5 -157.5 -37.5 {name=BIAS_EN dir=in}
B 5 -162.5 -12.5 -157.5 -7.5 {name=CM_HOLD dir=in}
B 5 -162.5 17.5 -157.5 22.5 {name=TUNE4 dir=in}
B 5 -162.5 47.5 -157.5 52.5 {name=TUNE3 dir=in}
B 5 -162.5 77.5 -157.5 82.5 {name=TUNE2 dir=in}
B 5 -162.5 107.5 -157.5 112.5 {name=TUNE1 dir=in}
B 5 -162.5 137.5 -157.5 142.5 {name=TUNE0 dir=in}
B 5 157.5 -122.5 162.5 -117.5 {name=OUTP dir=out}
B 5 157.5 -92.5 162.5 -87.5 {name=OUTN dir=out}
B 5 157.5 -2.5 162.5 2.5 {name=VCM dir=out}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
B 5 -2.5 187.5 2.5 192.5 {name=VSS dir=inout}
T {INP} -135 -126 0 0 0.2 0.2 {}
T {INN} -135 -96 0 0 0.2 0.2 {}
T {BIAS_EN} -135 -46 0 0 0.2 0.2 {}
T {CM_HOLD} -135 -16 0 0 0.2 0.2 {}
T {TUNE4} -135 14 0 0 0.2 0.2 {}
T {TUNE3} -135 44 0 0 0.2 0.2 {}
T {TUNE2} -135 74 0 0 0.2 0.2 {}
T {TUNE1} -135 104 0 0 0.2 0.2 {}
T {TUNE0} -135 134 0 0 0.2 0.2 {}
T {OUTP} 135 -126 0 1 0.2 0.2 {}
T {OUTN} 135 -96 0 1 0.2 0.2 {}
T {VCM} 135 -6 0 1 0.2 0.2 {}
T {VDD} 4 -156 0 0 0.2 0.2 {}
T {VSS} 4 154 0 0 0.2 0.2 {}
T {@name} -140 -178 0 0 0.25 0.25 {}
T {mentune} -40 -40 0 0 0.35 0.35 {}
T {10 MHz Gm-C low-pass} -60 -10 0 0 0.2 0.2 {}
