v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_dist: NMOS copies of IREF into the PMOS lines PB (IB1..IB8, VCM) and PT (ITUNE), each with a start
boost that ends at about 65 % of its current; VCM = 1.6 x Vgs(MVD) in weak inversion; power-down by EN.} -400 -300 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=IREF}
C {opin.sym} -400 160 0 0 {name=p5 lab=IB1}
C {opin.sym} -400 200 0 0 {name=p6 lab=IB2}
C {opin.sym} -400 240 0 0 {name=p7 lab=IB3}
C {opin.sym} -400 280 0 0 {name=p8 lab=IB4}
C {opin.sym} -400 320 0 0 {name=p9 lab=IB5}
C {opin.sym} -400 360 0 0 {name=p10 lab=IB6}
C {opin.sym} -400 400 0 0 {name=p11 lab=IB7}
C {opin.sym} -400 440 0 0 {name=p12 lab=IB8}
C {opin.sym} -400 480 0 0 {name=p13 lab=ITUNE}
C {opin.sym} -400 520 0 0 {name=p14 lab=VCM}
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNI W=16 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1020 30 0 1 {name=l10 sig_type=std_logic lab=SNI}
C {lab_pin.sym} 980 0 0 0 {name=l11 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MNI: input diode, 4 units of W/L = 1 (64 um2) over RNI: W/L = 1 keeps Vdsat of MNB and MNT near 0.2 V at ff_hot} 920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNB W=16 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l13 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1420 30 0 1 {name=l14 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 1380 0 0 0 {name=l15 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1420 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MNB: copy into PB, 4 units as MNI} 1320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNT W=16 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l17 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1820 30 0 1 {name=l18 sig_type=std_logic lab=SNT}
C {lab_pin.sym} 1780 0 0 0 {name=l19 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1820 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {MNT: copy into PT, 4 units as MNI} 1720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MPB W=40 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 30 0 1 {name=l22 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2180 0 0 0 {name=l23 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2220 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {MPB: cell line diode, W/L = 10, 160 um2: W/L for MNB's Vds at ff_hot 1.7 V} 2120 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MB1 W=40 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 230 0 1 {name=l26 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 180 200 0 0 {name=l27 sig_type=std_logic lab=PB}
C {lab_pin.sym} 220 200 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {MB1: IB1 source, 1:1 with MPB, pin at 0.6 to 0.8 V} 120 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MB2 W=40 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 230 0 1 {name=l30 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 580 200 0 0 {name=l31 sig_type=std_logic lab=PB}
C {lab_pin.sym} 620 200 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {MB2: IB2 source, 1:1 with MPB, pin at 0.6 to 0.8 V} 520 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MB3 W=40 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 230 0 1 {name=l34 sig_type=std_logic lab=IB3}
C {lab_pin.sym} 980 200 0 0 {name=l35 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1020 200 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {MB3: IB3 source, 1:1 with MPB, pin at 0.6 to 0.8 V} 920 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MB4 W=40 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 230 0 1 {name=l38 sig_type=std_logic lab=IB4}
C {lab_pin.sym} 1380 200 0 0 {name=l39 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1420 200 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {MB4: IB4 source, 1:1 with MPB, pin at 0.6 to 0.8 V} 1320 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MB5 W=40 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 230 0 1 {name=l42 sig_type=std_logic lab=IB5}
C {lab_pin.sym} 1780 200 0 0 {name=l43 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1820 200 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {MB5: IB5 source, 1:1 with MPB, pin at 0.6 to 0.8 V} 1720 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MB6 W=40 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 230 0 1 {name=l46 sig_type=std_logic lab=IB6}
C {lab_pin.sym} 2180 200 0 0 {name=l47 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2220 200 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {MB6: IB6 source, 1:1 with MPB, pin at 0.6 to 0.8 V} 2120 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MB7 W=40 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 430 0 1 {name=l50 sig_type=std_logic lab=IB7}
C {lab_pin.sym} 180 400 0 0 {name=l51 sig_type=std_logic lab=PB}
C {lab_pin.sym} 220 400 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {MB7: IB7 source, 1:1 with MPB, pin at 0.6 to 0.8 V} 120 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MB8 W=40 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 430 0 1 {name=l54 sig_type=std_logic lab=IB8}
C {lab_pin.sym} 580 400 0 0 {name=l55 sig_type=std_logic lab=PB}
C {lab_pin.sym} 620 400 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {MB8: IB8 source, 1:1 with MPB, pin at 0.6 to 0.8 V} 520 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MPT W=512 L=2 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 430 0 1 {name=l58 sig_type=std_logic lab=PT}
C {lab_pin.sym} 980 400 0 0 {name=l59 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1020 400 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {MPT: ITUNE diode, W/L = 256 in 32 fingers of 16/2: weak inversion, Vdsat 0.07 V at ff_hot; at L = 4 (4096 um2) ITUNE took 1.2 us to settle at ss_cold} 920 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MTU W=512 L=2 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 430 0 1 {name=l62 sig_type=std_logic lab=ITUNE}
C {lab_pin.sym} 1380 400 0 0 {name=l63 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1420 400 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {MTU: ITUNE source, 1:1 with MPT: 0.36 V across it at ss_cold 1.7 V, code 29, but only 0.06 V at ff_hot 1.7 V, where the tap of code 29 sits near VDD} 1320 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MSB W=10.0 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 430 0 1 {name=l66 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1780 400 0 0 {name=l67 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1820 400 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {MSB: PB sensor, 1/4 of MPB} 1720 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MKB W=2.6 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l69 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2220 430 0 1 {name=l70 sig_type=std_logic lab=SKB}
C {lab_pin.sym} 2180 400 0 0 {name=l71 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2220 400 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {MKB: PB sink: 0.65/4 of the line current} 2120 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MRB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l73 sig_type=std_logic lab=SB}
C {lab_pin.sym} 220 630 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l75 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 600 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {MRB: holds SB low in power-down} 120 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MGB1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 630 0 1 {name=l78 sig_type=std_logic lab=GB1}
C {lab_pin.sym} 580 600 0 0 {name=l79 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 620 600 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {MGB1: NOR of SB and ENB, series pull-up} 520 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MGB2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l81 sig_type=std_logic lab=GB1}
C {lab_pin.sym} 1020 630 0 1 {name=l82 sig_type=std_logic lab=KB}
C {lab_pin.sym} 980 600 0 0 {name=l83 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1020 600 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {MGB2: NOR, series pull-up} 920 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MGB3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l85 sig_type=std_logic lab=KB}
C {lab_pin.sym} 1420 630 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 600 0 0 {name=l87 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1420 600 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {MGB3: NOR pull-down} 1320 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MGB4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l89 sig_type=std_logic lab=KB}
C {lab_pin.sym} 1820 630 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 600 0 0 {name=l91 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1820 600 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {MGB4: NOR pull-down} 1720 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=MBB W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 570 0 1 {name=l93 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2220 630 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 600 0 0 {name=l95 sig_type=std_logic lab=KB}
C {lab_pin.sym} 2220 600 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {MBB: PB boost while KB is high} 2120 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MST W=64 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 830 0 1 {name=l98 sig_type=std_logic lab=ST}
C {lab_pin.sym} 180 800 0 0 {name=l99 sig_type=std_logic lab=PT}
C {lab_pin.sym} 220 800 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {MST: PT sensor, 1/8 of MPT} 120 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MKT W=1.3 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l101 sig_type=std_logic lab=ST}
C {lab_pin.sym} 620 830 0 1 {name=l102 sig_type=std_logic lab=SKT}
C {lab_pin.sym} 580 800 0 0 {name=l103 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 620 800 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {MKT: PT sink: 0.65/8 of the line current} 520 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MRT W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l105 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1020 830 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 800 0 0 {name=l107 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1020 800 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {MRT: holds ST low in power-down} 920 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MGT1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 830 0 1 {name=l110 sig_type=std_logic lab=GT1}
C {lab_pin.sym} 1380 800 0 0 {name=l111 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1420 800 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {MGT1: NOR of ST and ENB, series pull-up} 1320 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MGT2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l113 sig_type=std_logic lab=GT1}
C {lab_pin.sym} 1820 830 0 1 {name=l114 sig_type=std_logic lab=KT}
C {lab_pin.sym} 1780 800 0 0 {name=l115 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1820 800 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {MGT2: NOR, series pull-up} 1720 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=MGT3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 770 0 1 {name=l117 sig_type=std_logic lab=KT}
C {lab_pin.sym} 2220 830 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 800 0 0 {name=l119 sig_type=std_logic lab=ST}
C {lab_pin.sym} 2220 800 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {MGT3: NOR pull-down} 2120 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MGT4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l121 sig_type=std_logic lab=KT}
C {lab_pin.sym} 220 1030 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1000 0 0 {name=l123 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 1000 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {MGT4: NOR pull-down} 120 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MBT W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l125 sig_type=std_logic lab=PT}
C {lab_pin.sym} 620 1030 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1000 0 0 {name=l127 sig_type=std_logic lab=KT}
C {lab_pin.sym} 620 1000 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {MBT: PT boost while KT is high; wider pulled ITUNE to 100 uA at the start} 520 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MVC W=80 L=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1030 0 1 {name=l130 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 980 1000 0 0 {name=l131 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1020 1000 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {MVC: VCM current, 2 units of PB (20 uA at tt)} 920 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1000 0 0 {name=RVT L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 970 0 1 {name=l133 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1400 1030 0 1 {name=l134 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1380 1000 0 0 {name=l135 sig_type=std_logic lab=VSS}
T {RVT: upper divider leg: VCM = (1 + RVT/RVB) x Vgs(MVD), about 1.6 x} 1320 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1000 0 0 {name=RVB L=64 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 970 0 1 {name=l136 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1800 1030 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 1000 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {RVB: lower divider leg, about 60 kohm: 10 uA of the 20} 1720 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1000 0 0 {name=MVD W=80 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 970 0 1 {name=l139 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2220 1030 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 1000 0 0 {name=l141 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2220 1000 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {MVD: VCM shunt device, W/L = 40 at about 10 uA} 2120 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 1200 0 0 {name=RNI L=100 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1170 0 1 {name=l143 sig_type=std_logic lab=SNI}
C {lab_pin.sym} 200 1230 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1200 0 0 {name=l145 sig_type=std_logic lab=VSS}
T {RNI: degeneration, about 12 kohm (0.12 V at tt): the copies match with a third of the gate area} 120 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 1200 0 0 {name=RNB L=100 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1170 0 1 {name=l146 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 600 1230 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1200 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {RNB: degeneration, about 12 kohm (0.12 V at tt): the copies match with a third of the gate area} 520 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1000 1200 0 0 {name=RNT L=100 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1170 0 1 {name=l149 sig_type=std_logic lab=SNT}
C {lab_pin.sym} 1000 1230 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1200 0 0 {name=l151 sig_type=std_logic lab=VSS}
T {RNT: degeneration, about 12 kohm (0.12 V at tt): the copies match with a third of the gate area} 920 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1200 0 0 {name=RKB L=75 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1170 0 1 {name=l152 sig_type=std_logic lab=SKB}
C {lab_pin.sym} 1400 1230 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 1200 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {RKB: sink degeneration, about 6 x RNI} 1320 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1200 0 0 {name=RKT L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1170 0 1 {name=l155 sig_type=std_logic lab=SKT}
C {lab_pin.sym} 1800 1230 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 1200 0 0 {name=l157 sig_type=std_logic lab=VSS}
T {RKT: sink degeneration, about 12 x RNI} 1720 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1200 0 0 {name=MCN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 1 {name=l158 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2220 1230 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 1200 0 0 {name=l160 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2220 1200 0 1 {name=l161 sig_type=std_logic lab=VSS}
T {MCN: power-down, NMOS line to VSS} 2120 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MCB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1430 0 1 {name=l163 sig_type=std_logic lab=PB}
C {lab_pin.sym} 180 1400 0 0 {name=l164 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 1400 0 1 {name=l165 sig_type=std_logic lab=VDD}
T {MCB: power-down, PB to VDD} 120 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=MCT W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1430 0 1 {name=l167 sig_type=std_logic lab=PT}
C {lab_pin.sym} 580 1400 0 0 {name=l168 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 1400 0 1 {name=l169 sig_type=std_logic lab=VDD}
T {MCT: power-down, PT to VDD} 520 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=MCV W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l170 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1020 1430 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1400 0 0 {name=l172 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1020 1400 0 1 {name=l173 sig_type=std_logic lab=VSS}
T {MCV: power-down, VCM to VSS} 920 1450 0 0 0.2 0.2 {}
