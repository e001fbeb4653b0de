v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=SNS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ZD}
C {ipin.sym} -400 160 0 0 {name=p5 lab=CODE0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=CODE1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=CODE2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=CODE3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=CODE4}
C {ipin.sym} -400 360 0 0 {name=p10 lab=CODE5}
C {ipin.sym} -400 400 0 0 {name=p11 lab=CODE6}
C {ipin.sym} -400 440 0 0 {name=p12 lab=CODE7}
T {fixed part, enable tied high} -40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPFIXA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=g_fix}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {1/1 in every group, nine equal ZD loads} 40 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -200 0 0 {name=MPFIXB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -170 0 0 {name=l5 lab=g_fix}
C {lab_pin.sym} 140 -230 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 100 -200 0 0 {name=l7 lab=ZD}
C {lab_pin.sym} 140 -200 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNFIXA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=g_fix}
C {lab_pin.sym} 20 -70 0 0 {name=l10 lab=n_fix}
C {lab_pin.sym} -20 -100 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNFIXB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=n_fix}
C {lab_pin.sym} 20 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l15 lab=ZD}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPFIX L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=bot_fix}
C {lab_pin.sym} 20 170 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=g_fix}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
T {tau 2.1 ns. L 0.25 in every group, because min-L leakage at ff hot lifts the low plates by 0.1 mV and skews the bit readings} 40 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNFIX L=0.25 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=bot_fix}
C {lab_pin.sym} 20 330 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l23 lab=g_fix}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CFIX[39:0] model=cap_mim_m3_1 W=4.15 L=4.15 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l25 lab=SNS}
C {lab_pin.sym} 0 530 0 0 {name=l26 lab=bot_fix}
T {40 units} 40 510 0 0 0.2 0.2 {}
C {capa.sym} 200 500 0 0 {name=CWFIX m=1 value=40f}
C {lab_pin.sym} 200 470 0 0 {name=l27 lab=bot_fix}
C {lab_pin.sym} 200 530 0 0 {name=l28 lab=VSS}
T {wire estimate} 240 510 0 0 0.2 0.2 {}
T {bit 0} 560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MPB0A L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -170 0 0 {name=l29 lab=g_b0}
C {lab_pin.sym} 620 -230 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l31 lab=CODE0}
C {lab_pin.sym} 620 -200 0 0 {name=l32 lab=VDD}
T {as fixed part} 640 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=MPB0B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -170 0 0 {name=l33 lab=g_b0}
C {lab_pin.sym} 740 -230 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 700 -200 0 0 {name=l35 lab=ZD}
C {lab_pin.sym} 740 -200 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MNB0A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l37 lab=g_b0}
C {lab_pin.sym} 620 -70 0 0 {name=l38 lab=n_b0}
C {lab_pin.sym} 580 -100 0 0 {name=l39 lab=CODE0}
C {lab_pin.sym} 620 -100 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNB0B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l41 lab=n_b0}
C {lab_pin.sym} 620 30 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l43 lab=ZD}
C {lab_pin.sym} 620 0 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPB0 L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l45 lab=bot_b0}
C {lab_pin.sym} 620 170 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l47 lab=g_b0}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=VDD}
T {tau 0.5 ns} 640 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MNB0 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l49 lab=bot_b0}
C {lab_pin.sym} 620 330 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 580 300 0 0 {name=l51 lab=g_b0}
C {lab_pin.sym} 620 300 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=CB0 model=cap_mim_m3_1 W=4.15 L=4.15 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l53 lab=SNS}
C {lab_pin.sym} 600 530 0 0 {name=l54 lab=bot_b0}
T {1 unit} 640 510 0 0 0.2 0.2 {}
C {capa.sym} 800 500 0 0 {name=CWB0 m=1 value=2f}
C {lab_pin.sym} 800 470 0 0 {name=l55 lab=bot_b0}
C {lab_pin.sym} 800 530 0 0 {name=l56 lab=VSS}
T {wire estimate} 840 510 0 0 0.2 0.2 {}
T {bit 1} 1160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPB1A L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 0 {name=l57 lab=g_b1}
C {lab_pin.sym} 1220 -230 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l59 lab=CODE1}
C {lab_pin.sym} 1220 -200 0 0 {name=l60 lab=VDD}
T {as fixed part} 1240 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -200 0 0 {name=MPB1B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -170 0 0 {name=l61 lab=g_b1}
C {lab_pin.sym} 1340 -230 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 1300 -200 0 0 {name=l63 lab=ZD}
C {lab_pin.sym} 1340 -200 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MNB1A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l65 lab=g_b1}
C {lab_pin.sym} 1220 -70 0 0 {name=l66 lab=n_b1}
C {lab_pin.sym} 1180 -100 0 0 {name=l67 lab=CODE1}
C {lab_pin.sym} 1220 -100 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNB1B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l69 lab=n_b1}
C {lab_pin.sym} 1220 30 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l71 lab=ZD}
C {lab_pin.sym} 1220 0 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MPB1 L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l73 lab=bot_b1}
C {lab_pin.sym} 1220 170 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l75 lab=g_b1}
C {lab_pin.sym} 1220 200 0 0 {name=l76 lab=VDD}
T {tau 1.0 ns} 1240 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNB1 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l77 lab=bot_b1}
C {lab_pin.sym} 1220 330 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1180 300 0 0 {name=l79 lab=g_b1}
C {lab_pin.sym} 1220 300 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 500 0 0 {name=CB1[1:0] model=cap_mim_m3_1 W=4.15 L=4.15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l81 lab=SNS}
C {lab_pin.sym} 1200 530 0 0 {name=l82 lab=bot_b1}
T {2 units} 1240 510 0 0 0.2 0.2 {}
C {capa.sym} 1400 500 0 0 {name=CWB1 m=1 value=2f}
C {lab_pin.sym} 1400 470 0 0 {name=l83 lab=bot_b1}
C {lab_pin.sym} 1400 530 0 0 {name=l84 lab=VSS}
T {wire estimate} 1440 510 0 0 0.2 0.2 {}
T {bit 2} 1760 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MPB2A L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -170 0 0 {name=l85 lab=g_b2}
C {lab_pin.sym} 1820 -230 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 1780 -200 0 0 {name=l87 lab=CODE2}
C {lab_pin.sym} 1820 -200 0 0 {name=l88 lab=VDD}
T {as fixed part} 1840 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -200 0 0 {name=MPB2B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -170 0 0 {name=l89 lab=g_b2}
C {lab_pin.sym} 1940 -230 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 1900 -200 0 0 {name=l91 lab=ZD}
C {lab_pin.sym} 1940 -200 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=MNB2A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l93 lab=g_b2}
C {lab_pin.sym} 1820 -70 0 0 {name=l94 lab=n_b2}
C {lab_pin.sym} 1780 -100 0 0 {name=l95 lab=CODE2}
C {lab_pin.sym} 1820 -100 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNB2B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l97 lab=n_b2}
C {lab_pin.sym} 1820 30 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l99 lab=ZD}
C {lab_pin.sym} 1820 0 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MPB2 L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l101 lab=bot_b2}
C {lab_pin.sym} 1820 170 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1780 200 0 0 {name=l103 lab=g_b2}
C {lab_pin.sym} 1820 200 0 0 {name=l104 lab=VDD}
T {tau 2.0 ns} 1840 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MNB2 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l105 lab=bot_b2}
C {lab_pin.sym} 1820 330 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 1780 300 0 0 {name=l107 lab=g_b2}
C {lab_pin.sym} 1820 300 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 500 0 0 {name=CB2[3:0] model=cap_mim_m3_1 W=4.15 L=4.15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=l109 lab=SNS}
C {lab_pin.sym} 1800 530 0 0 {name=l110 lab=bot_b2}
T {4 units} 1840 510 0 0 0.2 0.2 {}
C {capa.sym} 2000 500 0 0 {name=CWB2 m=1 value=4f}
C {lab_pin.sym} 2000 470 0 0 {name=l111 lab=bot_b2}
C {lab_pin.sym} 2000 530 0 0 {name=l112 lab=VSS}
T {wire estimate} 2040 510 0 0 0.2 0.2 {}
T {bit 3} 2360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=MPB3A L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -170 0 0 {name=l113 lab=g_b3}
C {lab_pin.sym} 2420 -230 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 2380 -200 0 0 {name=l115 lab=CODE3}
C {lab_pin.sym} 2420 -200 0 0 {name=l116 lab=VDD}
T {as fixed part} 2440 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -200 0 0 {name=MPB3B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -170 0 0 {name=l117 lab=g_b3}
C {lab_pin.sym} 2540 -230 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 2500 -200 0 0 {name=l119 lab=ZD}
C {lab_pin.sym} 2540 -200 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=MNB3A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l121 lab=g_b3}
C {lab_pin.sym} 2420 -70 0 0 {name=l122 lab=n_b3}
C {lab_pin.sym} 2380 -100 0 0 {name=l123 lab=CODE3}
C {lab_pin.sym} 2420 -100 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MNB3B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l125 lab=n_b3}
C {lab_pin.sym} 2420 30 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 2380 0 0 0 {name=l127 lab=ZD}
C {lab_pin.sym} 2420 0 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=MPB3 L=0.25 W=0.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 230 0 0 {name=l129 lab=bot_b3}
C {lab_pin.sym} 2420 170 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} 2380 200 0 0 {name=l131 lab=g_b3}
C {lab_pin.sym} 2420 200 0 0 {name=l132 lab=VDD}
T {tau 2.3 ns} 2440 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MNB3 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l133 lab=bot_b3}
C {lab_pin.sym} 2420 330 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 2380 300 0 0 {name=l135 lab=g_b3}
C {lab_pin.sym} 2420 300 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 500 0 0 {name=CB3[7:0] model=cap_mim_m3_1 W=4.15 L=4.15 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 470 0 0 {name=l137 lab=SNS}
C {lab_pin.sym} 2400 530 0 0 {name=l138 lab=bot_b3}
T {8 units} 2440 510 0 0 0.2 0.2 {}
C {capa.sym} 2600 500 0 0 {name=CWB3 m=1 value=8f}
C {lab_pin.sym} 2600 470 0 0 {name=l139 lab=bot_b3}
C {lab_pin.sym} 2600 530 0 0 {name=l140 lab=VSS}
T {wire estimate} 2640 510 0 0 0.2 0.2 {}
T {bit 4} 2960 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -200 0 0 {name=MPB4A L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -170 0 0 {name=l141 lab=g_b4}
C {lab_pin.sym} 3020 -230 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 2980 -200 0 0 {name=l143 lab=CODE4}
C {lab_pin.sym} 3020 -200 0 0 {name=l144 lab=VDD}
T {as fixed part} 3040 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 -200 0 0 {name=MPB4B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 -170 0 0 {name=l145 lab=g_b4}
C {lab_pin.sym} 3140 -230 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} 3100 -200 0 0 {name=l147 lab=ZD}
C {lab_pin.sym} 3140 -200 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -100 0 0 {name=MNB4A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 0 {name=l149 lab=g_b4}
C {lab_pin.sym} 3020 -70 0 0 {name=l150 lab=n_b4}
C {lab_pin.sym} 2980 -100 0 0 {name=l151 lab=CODE4}
C {lab_pin.sym} 3020 -100 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MNB4B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l153 lab=n_b4}
C {lab_pin.sym} 3020 30 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 2980 0 0 0 {name=l155 lab=ZD}
C {lab_pin.sym} 3020 0 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=MPB4 L=0.25 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 230 0 0 {name=l157 lab=bot_b4}
C {lab_pin.sym} 3020 170 0 0 {name=l158 lab=VDD}
C {lab_pin.sym} 2980 200 0 0 {name=l159 lab=g_b4}
C {lab_pin.sym} 3020 200 0 0 {name=l160 lab=VDD}
T {tau 2.3 ns} 3040 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=MNB4 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l161 lab=bot_b4}
C {lab_pin.sym} 3020 330 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 2980 300 0 0 {name=l163 lab=g_b4}
C {lab_pin.sym} 3020 300 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 500 0 0 {name=CB4[15:0] model=cap_mim_m3_1 W=4.15 L=4.15 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 470 0 0 {name=l165 lab=SNS}
C {lab_pin.sym} 3000 530 0 0 {name=l166 lab=bot_b4}
T {16 units} 3040 510 0 0 0.2 0.2 {}
C {capa.sym} 3200 500 0 0 {name=CWB4 m=1 value=16f}
C {lab_pin.sym} 3200 470 0 0 {name=l167 lab=bot_b4}
C {lab_pin.sym} 3200 530 0 0 {name=l168 lab=VSS}
T {wire estimate} 3240 510 0 0 0.2 0.2 {}
T {bit 5} 3560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -200 0 0 {name=MPB5A L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -170 0 0 {name=l169 lab=g_b5}
C {lab_pin.sym} 3620 -230 0 0 {name=l170 lab=VDD}
C {lab_pin.sym} 3580 -200 0 0 {name=l171 lab=CODE5}
C {lab_pin.sym} 3620 -200 0 0 {name=l172 lab=VDD}
T {as fixed part} 3640 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3720 -200 0 0 {name=MPB5B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3740 -170 0 0 {name=l173 lab=g_b5}
C {lab_pin.sym} 3740 -230 0 0 {name=l174 lab=VDD}
C {lab_pin.sym} 3700 -200 0 0 {name=l175 lab=ZD}
C {lab_pin.sym} 3740 -200 0 0 {name=l176 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -100 0 0 {name=MNB5A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -130 0 0 {name=l177 lab=g_b5}
C {lab_pin.sym} 3620 -70 0 0 {name=l178 lab=n_b5}
C {lab_pin.sym} 3580 -100 0 0 {name=l179 lab=CODE5}
C {lab_pin.sym} 3620 -100 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MNB5B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l181 lab=n_b5}
C {lab_pin.sym} 3620 30 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 3580 0 0 0 {name=l183 lab=ZD}
C {lab_pin.sym} 3620 0 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 200 0 0 {name=MPB5 L=0.25 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 230 0 0 {name=l185 lab=bot_b5}
C {lab_pin.sym} 3620 170 0 0 {name=l186 lab=VDD}
C {lab_pin.sym} 3580 200 0 0 {name=l187 lab=g_b5}
C {lab_pin.sym} 3620 200 0 0 {name=l188 lab=VDD}
T {tau 2.3 ns} 3640 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 300 0 0 {name=MNB5 L=0.25 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 270 0 0 {name=l189 lab=bot_b5}
C {lab_pin.sym} 3620 330 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 3580 300 0 0 {name=l191 lab=g_b5}
C {lab_pin.sym} 3620 300 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 500 0 0 {name=CB5[31:0] model=cap_mim_m3_1 W=4.15 L=4.15 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 470 0 0 {name=l193 lab=SNS}
C {lab_pin.sym} 3600 530 0 0 {name=l194 lab=bot_b5}
T {32 units} 3640 510 0 0 0.2 0.2 {}
C {capa.sym} 3800 500 0 0 {name=CWB5 m=1 value=32f}
C {lab_pin.sym} 3800 470 0 0 {name=l195 lab=bot_b5}
C {lab_pin.sym} 3800 530 0 0 {name=l196 lab=VSS}
T {wire estimate} 3840 510 0 0 0.2 0.2 {}
T {bit 6} 4160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -200 0 0 {name=MPB6A L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -170 0 0 {name=l197 lab=g_b6}
C {lab_pin.sym} 4220 -230 0 0 {name=l198 lab=VDD}
C {lab_pin.sym} 4180 -200 0 0 {name=l199 lab=CODE6}
C {lab_pin.sym} 4220 -200 0 0 {name=l200 lab=VDD}
T {as fixed part} 4240 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4320 -200 0 0 {name=MPB6B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4340 -170 0 0 {name=l201 lab=g_b6}
C {lab_pin.sym} 4340 -230 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} 4300 -200 0 0 {name=l203 lab=ZD}
C {lab_pin.sym} 4340 -200 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -100 0 0 {name=MNB6A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -130 0 0 {name=l205 lab=g_b6}
C {lab_pin.sym} 4220 -70 0 0 {name=l206 lab=n_b6}
C {lab_pin.sym} 4180 -100 0 0 {name=l207 lab=CODE6}
C {lab_pin.sym} 4220 -100 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=MNB6B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 0 {name=l209 lab=n_b6}
C {lab_pin.sym} 4220 30 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 4180 0 0 0 {name=l211 lab=ZD}
C {lab_pin.sym} 4220 0 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4200 200 0 0 {name=MPB6 L=0.25 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 230 0 0 {name=l213 lab=bot_b6}
C {lab_pin.sym} 4220 170 0 0 {name=l214 lab=VDD}
C {lab_pin.sym} 4180 200 0 0 {name=l215 lab=g_b6}
C {lab_pin.sym} 4220 200 0 0 {name=l216 lab=VDD}
T {tau 2.3 ns} 4240 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 300 0 0 {name=MNB6 L=0.25 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 270 0 0 {name=l217 lab=bot_b6}
C {lab_pin.sym} 4220 330 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 4180 300 0 0 {name=l219 lab=g_b6}
C {lab_pin.sym} 4220 300 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 500 0 0 {name=CB6[63:0] model=cap_mim_m3_1 W=4.15 L=4.15 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 470 0 0 {name=l221 lab=SNS}
C {lab_pin.sym} 4200 530 0 0 {name=l222 lab=bot_b6}
T {64 units} 4240 510 0 0 0.2 0.2 {}
C {capa.sym} 4400 500 0 0 {name=CWB6 m=1 value=64f}
C {lab_pin.sym} 4400 470 0 0 {name=l223 lab=bot_b6}
C {lab_pin.sym} 4400 530 0 0 {name=l224 lab=VSS}
T {wire estimate} 4440 510 0 0 0.2 0.2 {}
T {bit 7} 4760 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -200 0 0 {name=MPB7A L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -170 0 0 {name=l225 lab=g_b7}
C {lab_pin.sym} 4820 -230 0 0 {name=l226 lab=VDD}
C {lab_pin.sym} 4780 -200 0 0 {name=l227 lab=CODE7}
C {lab_pin.sym} 4820 -200 0 0 {name=l228 lab=VDD}
T {as fixed part} 4840 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4920 -200 0 0 {name=MPB7B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4940 -170 0 0 {name=l229 lab=g_b7}
C {lab_pin.sym} 4940 -230 0 0 {name=l230 lab=VDD}
C {lab_pin.sym} 4900 -200 0 0 {name=l231 lab=ZD}
C {lab_pin.sym} 4940 -200 0 0 {name=l232 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -100 0 0 {name=MNB7A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -130 0 0 {name=l233 lab=g_b7}
C {lab_pin.sym} 4820 -70 0 0 {name=l234 lab=n_b7}
C {lab_pin.sym} 4780 -100 0 0 {name=l235 lab=CODE7}
C {lab_pin.sym} 4820 -100 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 0 0 0 {name=MNB7B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 0 {name=l237 lab=n_b7}
C {lab_pin.sym} 4820 30 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} 4780 0 0 0 {name=l239 lab=ZD}
C {lab_pin.sym} 4820 0 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4800 200 0 0 {name=MPB7 L=0.25 W=12 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 230 0 0 {name=l241 lab=bot_b7}
C {lab_pin.sym} 4820 170 0 0 {name=l242 lab=VDD}
C {lab_pin.sym} 4780 200 0 0 {name=l243 lab=g_b7}
C {lab_pin.sym} 4820 200 0 0 {name=l244 lab=VDD}
T {tau 2.3 ns} 4840 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 300 0 0 {name=MNB7 L=0.25 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 270 0 0 {name=l245 lab=bot_b7}
C {lab_pin.sym} 4820 330 0 0 {name=l246 lab=VSS}
C {lab_pin.sym} 4780 300 0 0 {name=l247 lab=g_b7}
C {lab_pin.sym} 4820 300 0 0 {name=l248 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 500 0 0 {name=CB7[127:0] model=cap_mim_m3_1 W=4.15 L=4.15 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 470 0 0 {name=l249 lab=SNS}
C {lab_pin.sym} 4800 530 0 0 {name=l250 lab=bot_b7}
T {128 units} 4840 510 0 0 0.2 0.2 {}
C {capa.sym} 5000 500 0 0 {name=CWB7 m=1 value=128f}
C {lab_pin.sym} 5000 470 0 0 {name=l251 lab=bot_b7}
C {lab_pin.sym} 5000 530 0 0 {name=l252 lab=VSS}
T {wire estimate} 5040 510 0 0 0.2 0.2 {}
C {capa.sym} -200 200 0 0 {name=CWZD m=1 value=50f}
C {lab_pin.sym} -200 170 0 0 {name=l253 lab=ZD}
C {lab_pin.sym} -200 230 0 0 {name=l254 lab=VSS}
T {wire estimate} -160 210 0 0 0.2 0.2 {}
C {capa.sym} -200 500 0 0 {name=CWSNS m=1 value=50f}
C {lab_pin.sym} -200 470 0 0 {name=l255 lab=SNS}
C {lab_pin.sym} -200 530 0 0 {name=l256 lab=VSS}
T {wire estimate} -160 510 0 0 0.2 0.2 {}
