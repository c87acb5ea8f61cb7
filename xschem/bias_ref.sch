v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_ref: constant-gm beta multiplier (MN1, four units in series, against MN2, four in parallel over RS),
PMOS mirror MP1 MP2 MP3 over RP1..RP3, kick MS ended by the VN sensor MX, power-down by EN.
IREF is 10 uA at tt and follows 1/(mu R^2).} -400 -300 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {opin.sym} -400 120 0 0 {name=p4 lab=IREF}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MI1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l2 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {MI1: ENB inverter} 120 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MI2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 620 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MI2: ENB inverter} 520 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP2 W=128 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 1020 30 0 1 {name=l10 sig_type=std_logic lab=VP}
C {lab_pin.sym} 980 0 0 0 {name=l11 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {MP2: mirror diode, 4 units of W/L = 16 (256 um2), near weak inversion: low Vsg leaves room for RP2} 920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP1 W=128 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l13 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 1420 30 0 1 {name=l14 sig_type=std_logic lab=VN}
C {lab_pin.sym} 1380 0 0 0 {name=l15 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1420 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {MP1: feeds MN1, 4 units as MP2} 1320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP3 W=96 L=2 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l17 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 1820 30 0 1 {name=l18 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1780 0 0 0 {name=l19 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1820 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {MP3: IREF out of the pin, 3 units: 3/4 of the core current} 1720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MN1 W=15 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l21 sig_type=std_logic lab=VN}
C {lab_pin.sym} 2220 30 0 1 {name=l22 sig_type=std_logic lab=VN1}
C {lab_pin.sym} 2180 0 0 0 {name=l23 sig_type=std_logic lab=VN}
C {lab_pin.sym} 2220 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {MN1: top unit of MN1 (W/L = 3, 75 um2 a unit, 300 um2 for MN1): overdrive about 0.4 V at tt} 2120 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN2 W=60 L=5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l25 sig_type=std_logic lab=VP}
C {lab_pin.sym} 220 230 0 1 {name=l26 sig_type=std_logic lab=VR}
C {lab_pin.sym} 180 200 0 0 {name=l27 sig_type=std_logic lab=VN}
C {lab_pin.sym} 220 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {MN2: four units in parallel, beta ratio 16 against MN1} 120 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 200 0 0 {name=R1 L=40.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 1 {name=l29 sig_type=std_logic lab=VR}
C {lab_pin.sym} 600 230 0 1 {name=l30 sig_type=std_logic lab=RA}
C {lab_pin.sym} 580 200 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {R1: RS, one of four in series: IREF = 10 uA at tt, RS drop 0.26 V} 520 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1000 200 0 0 {name=R2 L=40.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 0 1 {name=l32 sig_type=std_logic lab=RA}
C {lab_pin.sym} 1000 230 0 1 {name=l33 sig_type=std_logic lab=RB}
C {lab_pin.sym} 980 200 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {R2: RS, one of four in series: IREF = 10 uA at tt, RS drop 0.26 V} 920 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 200 0 0 {name=R3 L=40.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 170 0 1 {name=l35 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1400 230 0 1 {name=l36 sig_type=std_logic lab=RC}
C {lab_pin.sym} 1380 200 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {R3: RS, one of four in series: IREF = 10 uA at tt, RS drop 0.26 V} 1320 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1800 200 0 0 {name=R4 L=40.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 170 0 1 {name=l38 sig_type=std_logic lab=RC}
C {lab_pin.sym} 1800 230 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {R4: RS, one of four in series: IREF = 10 uA at tt, RS drop 0.26 V} 1720 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MPD W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 230 0 1 {name=l42 sig_type=std_logic lab=VP}
C {lab_pin.sym} 2180 200 0 0 {name=l43 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2220 200 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {MPD: power-down, PMOS gates to VDD} 2120 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MND W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l45 sig_type=std_logic lab=VN}
C {lab_pin.sym} 220 430 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 400 0 0 {name=l47 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 400 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {MND: power-down, NMOS gates to VSS} 120 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MS W=0.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l49 sig_type=std_logic lab=VP}
C {lab_pin.sym} 620 430 0 1 {name=l50 sig_type=std_logic lab=XS}
C {lab_pin.sym} 580 400 0 0 {name=l51 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {MS: start-up kick: pulls VP down while X is high} 520 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=ME W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l53 sig_type=std_logic lab=XS}
C {lab_pin.sym} 1020 430 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 400 0 0 {name=l55 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1020 400 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {ME: cuts the kick in power-down} 920 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MW1 W=0.42 L=15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 430 0 1 {name=l58 sig_type=std_logic lab=XW}
C {lab_pin.sym} 1380 400 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 400 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {MW1: weak pull-up of X, about 0.3 uA with MW2} 1320 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MW2 W=0.42 L=15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l61 sig_type=std_logic lab=XW}
C {lab_pin.sym} 1820 430 0 1 {name=l62 sig_type=std_logic lab=X}
C {lab_pin.sym} 1780 400 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 400 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {MW2: second half of the weak pull-up} 1720 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MX W=1 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l65 sig_type=std_logic lab=X}
C {lab_pin.sym} 2220 430 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 400 0 0 {name=l67 sig_type=std_logic lab=VN}
C {lab_pin.sym} 2220 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {MX: sensor: VN above 0.71 to 0.81 V (corners) pulls X low and ends the kick; weak, so it ends near the final VN} 2120 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MXP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 630 0 1 {name=l70 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 600 0 0 {name=l71 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 600 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {MXP: holds X high in power-down, so the kick starts with EN} 120 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MN1B W=15 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l73 sig_type=std_logic lab=VN1}
C {lab_pin.sym} 620 630 0 1 {name=l74 sig_type=std_logic lab=VN2}
C {lab_pin.sym} 580 600 0 0 {name=l75 sig_type=std_logic lab=VN}
C {lab_pin.sym} 620 600 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {MN1B: unit of MN1, in series} 520 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MN1C W=15 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l77 sig_type=std_logic lab=VN2}
C {lab_pin.sym} 1020 630 0 1 {name=l78 sig_type=std_logic lab=VN3}
C {lab_pin.sym} 980 600 0 0 {name=l79 sig_type=std_logic lab=VN}
C {lab_pin.sym} 1020 600 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {MN1C: unit of MN1, in series} 920 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MN1D W=15 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l81 sig_type=std_logic lab=VN3}
C {lab_pin.sym} 1420 630 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 600 0 0 {name=l83 sig_type=std_logic lab=VN}
C {lab_pin.sym} 1420 600 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {MN1D: unit of MN1, in series} 1320 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1800 600 0 0 {name=RP1 L=71 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 570 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 630 0 1 {name=l86 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 1780 600 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {RP1: mirror degeneration, 0.11 V at tt, inverse to the unit counts; 2.85 um wide for matching} 1720 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2200 600 0 0 {name=RP2 L=71 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 570 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 630 0 1 {name=l89 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 2180 600 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {RP2: mirror degeneration, 0.11 V at tt, inverse to the unit counts; 2.85 um wide for matching} 2120 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 800 0 0 {name=RP3 L=95 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 200 770 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 830 0 1 {name=l92 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 180 800 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {RP3: mirror degeneration, 0.11 V at tt, inverse to the unit counts; 2.85 um wide for matching} 120 850 0 0 0.2 0.2 {}
