v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 -620 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -580 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=SNS}
C {ipin.sym} -400 80 0 0 {name=p4 lab=ZD}
C {ipin.sym} -560 -480 0 0 {name=p5 lab=CODE0}
C {ipin.sym} -560 -440 0 0 {name=p6 lab=CODE1}
C {ipin.sym} -560 -400 0 0 {name=p7 lab=CODE2}
C {ipin.sym} -560 -360 0 0 {name=p8 lab=CODE3}
C {ipin.sym} -560 -320 0 0 {name=p9 lab=CODE4}
C {ipin.sym} -560 -280 0 0 {name=p10 lab=CODE5}
C {ipin.sym} -560 -240 0 0 {name=p11 lab=CODE6}
C {ipin.sym} -560 -200 0 0 {name=p12 lab=CODE7}
T {fixed part, enable tied high} -40 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=MPFIXA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 -240 35 -240 {}
C {lab_pin.sym} 35 -240 0 1 {name=l1 sig_type=std_logic lab=VDD}
T {1/1 in every group,} 45 -232 0 0 0.18 0.18 {}
T {nine equal ZD loads} 45 -215 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 -240 0 0 {name=MPFIXB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 160 -240 175 -240 {}
C {lab_pin.sym} 175 -240 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -130 0 0 {name=MNFIXA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 -130 35 -130 {}
C {lab_pin.sym} 35 -130 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MNFIXB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 -40 35 -40 {}
C {lab_pin.sym} 35 -40 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -290 1 0 {name=l5 sig_type=std_logic lab=VDD}
N 20 -270 20 -290 {}
C {lab_pin.sym} 160 -290 1 0 {name=l6 sig_type=std_logic lab=VDD}
N 160 -270 160 -290 {}
N 20 -210 20 -190 {}
N 20 -190 20 -160 {}
N 20 -190 160 -190 {}
N 160 -190 160 -210 {}
N 20 -100 20 -70 {}
C {lab_pin.sym} 20 10 3 0 {name=l7 sig_type=std_logic lab=VSS}
N 20 -10 20 10 {}
N -20 -240 -20 -185 {}
N -20 -185 -20 -130 {}
N -20 -185 -60 -185 {}
C {lab_pin.sym} -60 -185 0 0 {name=l8 sig_type=std_logic lab=VDD}
N 120 -240 100 -240 {}
C {lab_pin.sym} 100 -240 0 0 {name=l9 sig_type=std_logic lab=ZD}
N -20 -40 -60 -40 {}
C {lab_pin.sym} -60 -40 0 0 {name=l10 sig_type=std_logic lab=ZD}
C {sky130_fd_pr/pfet_01v8.sym} 280 -240 0 0 {name=MPFIX L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 300 -240 315 -240 {}
C {lab_pin.sym} 315 -240 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {tau 2.1 ns. L 0.25 in every group, because min-L leakage} 325 -232 0 0 0.18 0.18 {}
T {at ff_hot lifts the low plates by 0.1 mV and skews the bit readings} 325 -215 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 -40 0 0 {name=MNFIX L=0.25 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 300 -40 315 -40 {}
C {lab_pin.sym} 315 -40 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -290 1 0 {name=l13 sig_type=std_logic lab=VDD}
N 300 -270 300 -290 {}
C {lab_pin.sym} 300 10 3 0 {name=l14 sig_type=std_logic lab=VSS}
N 300 -10 300 10 {}
N 300 -210 300 -70 {}
N 260 -240 260 -40 {}
N 160 -190 260 -190 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -380 0 0 {name=CFIX[39:0] model=cap_mim_m3_1 W=4.15 L=4.15 MF=1 spiceprefix=X}
T {40 units} 465 -370 0 0 0.18 0.18 {}
N 300 -140 440 -140 {}
N 440 -140 440 -350 {}
N 440 -410 440 -540 {}
N 440 -140 540 -140 {}
N 540 -140 600 -140 {}
C {lab_pin.sym} 600 -140 0 1 {name=l15 sig_type=std_logic lab=bot_fix}
T {bit 0} 720 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -240 0 0 {name=MPB0A L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 780 -240 795 -240 {}
C {lab_pin.sym} 795 -240 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {as fixed part} 805 -232 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -240 0 0 {name=MPB0B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 920 -240 935 -240 {}
C {lab_pin.sym} 935 -240 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 -130 0 0 {name=MNB0A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 780 -130 795 -130 {}
C {lab_pin.sym} 795 -130 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 -40 0 0 {name=MNB0B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 780 -40 795 -40 {}
C {lab_pin.sym} 795 -40 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -290 1 0 {name=l21 sig_type=std_logic lab=VDD}
N 780 -270 780 -290 {}
C {lab_pin.sym} 920 -290 1 0 {name=l22 sig_type=std_logic lab=VDD}
N 920 -270 920 -290 {}
N 780 -210 780 -190 {}
N 780 -190 780 -160 {}
N 780 -190 920 -190 {}
N 920 -190 920 -210 {}
N 780 -100 780 -70 {}
C {lab_pin.sym} 780 10 3 0 {name=l23 sig_type=std_logic lab=VSS}
N 780 -10 780 10 {}
N 740 -240 740 -185 {}
N 740 -185 740 -130 {}
N 740 -185 700 -185 {}
C {lab_pin.sym} 700 -185 0 0 {name=l24 sig_type=std_logic lab=CODE0}
N 880 -240 860 -240 {}
C {lab_pin.sym} 860 -240 0 0 {name=l25 sig_type=std_logic lab=ZD}
N 740 -40 700 -40 {}
C {lab_pin.sym} 700 -40 0 0 {name=l26 sig_type=std_logic lab=ZD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -240 0 0 {name=MPB0 L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1060 -240 1075 -240 {}
C {lab_pin.sym} 1075 -240 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {tau 0.5 ns} 1085 -232 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -40 0 0 {name=MNB0 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1060 -40 1075 -40 {}
C {lab_pin.sym} 1075 -40 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -290 1 0 {name=l29 sig_type=std_logic lab=VDD}
N 1060 -270 1060 -290 {}
C {lab_pin.sym} 1060 10 3 0 {name=l30 sig_type=std_logic lab=VSS}
N 1060 -10 1060 10 {}
N 1060 -210 1060 -70 {}
N 1020 -240 1020 -40 {}
N 920 -190 1020 -190 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -380 0 0 {name=CB0 model=cap_mim_m3_1 W=4.15 L=4.15 MF=1 spiceprefix=X}
T {1 unit} 1225 -370 0 0 0.18 0.18 {}
N 1060 -140 1200 -140 {}
N 1200 -140 1200 -350 {}
N 1200 -410 1200 -540 {}
N 1200 -140 1300 -140 {}
N 1300 -140 1360 -140 {}
C {lab_pin.sym} 1360 -140 0 1 {name=l31 sig_type=std_logic lab=bot_b0}
T {bit 1} 1480 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -240 0 0 {name=MPB1A L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1540 -240 1555 -240 {}
C {lab_pin.sym} 1555 -240 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {as fixed part} 1565 -232 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -240 0 0 {name=MPB1B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1680 -240 1695 -240 {}
C {lab_pin.sym} 1695 -240 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -130 0 0 {name=MNB1A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1540 -130 1555 -130 {}
C {lab_pin.sym} 1555 -130 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -40 0 0 {name=MNB1B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1540 -40 1555 -40 {}
C {lab_pin.sym} 1555 -40 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 -290 1 0 {name=l37 sig_type=std_logic lab=VDD}
N 1540 -270 1540 -290 {}
C {lab_pin.sym} 1680 -290 1 0 {name=l38 sig_type=std_logic lab=VDD}
N 1680 -270 1680 -290 {}
N 1540 -210 1540 -190 {}
N 1540 -190 1540 -160 {}
N 1540 -190 1680 -190 {}
N 1680 -190 1680 -210 {}
N 1540 -100 1540 -70 {}
C {lab_pin.sym} 1540 10 3 0 {name=l39 sig_type=std_logic lab=VSS}
N 1540 -10 1540 10 {}
N 1500 -240 1500 -185 {}
N 1500 -185 1500 -130 {}
N 1500 -185 1460 -185 {}
C {lab_pin.sym} 1460 -185 0 0 {name=l40 sig_type=std_logic lab=CODE1}
N 1640 -240 1620 -240 {}
C {lab_pin.sym} 1620 -240 0 0 {name=l41 sig_type=std_logic lab=ZD}
N 1500 -40 1460 -40 {}
C {lab_pin.sym} 1460 -40 0 0 {name=l42 sig_type=std_logic lab=ZD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -240 0 0 {name=MPB1 L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1820 -240 1835 -240 {}
C {lab_pin.sym} 1835 -240 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {tau 1.0 ns} 1845 -232 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -40 0 0 {name=MNB1 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1820 -40 1835 -40 {}
C {lab_pin.sym} 1835 -40 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -290 1 0 {name=l45 sig_type=std_logic lab=VDD}
N 1820 -270 1820 -290 {}
C {lab_pin.sym} 1820 10 3 0 {name=l46 sig_type=std_logic lab=VSS}
N 1820 -10 1820 10 {}
N 1820 -210 1820 -70 {}
N 1780 -240 1780 -40 {}
N 1680 -190 1780 -190 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 -380 0 0 {name=CB1[1:0] model=cap_mim_m3_1 W=4.15 L=4.15 MF=1 spiceprefix=X}
T {2 units} 1985 -370 0 0 0.18 0.18 {}
N 1820 -140 1960 -140 {}
N 1960 -140 1960 -350 {}
N 1960 -410 1960 -540 {}
N 1960 -140 2060 -140 {}
N 2060 -140 2120 -140 {}
C {lab_pin.sym} 2120 -140 0 1 {name=l47 sig_type=std_logic lab=bot_b1}
T {bit 2} 2240 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -240 0 0 {name=MPB2A L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2300 -240 2315 -240 {}
C {lab_pin.sym} 2315 -240 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {as fixed part} 2325 -232 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -240 0 0 {name=MPB2B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2440 -240 2455 -240 {}
C {lab_pin.sym} 2455 -240 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -130 0 0 {name=MNB2A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2300 -130 2315 -130 {}
C {lab_pin.sym} 2315 -130 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -40 0 0 {name=MNB2B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2300 -40 2315 -40 {}
C {lab_pin.sym} 2315 -40 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 -290 1 0 {name=l53 sig_type=std_logic lab=VDD}
N 2300 -270 2300 -290 {}
C {lab_pin.sym} 2440 -290 1 0 {name=l54 sig_type=std_logic lab=VDD}
N 2440 -270 2440 -290 {}
N 2300 -210 2300 -190 {}
N 2300 -190 2300 -160 {}
N 2300 -190 2440 -190 {}
N 2440 -190 2440 -210 {}
N 2300 -100 2300 -70 {}
C {lab_pin.sym} 2300 10 3 0 {name=l55 sig_type=std_logic lab=VSS}
N 2300 -10 2300 10 {}
N 2260 -240 2260 -185 {}
N 2260 -185 2260 -130 {}
N 2260 -185 2220 -185 {}
C {lab_pin.sym} 2220 -185 0 0 {name=l56 sig_type=std_logic lab=CODE2}
N 2400 -240 2380 -240 {}
C {lab_pin.sym} 2380 -240 0 0 {name=l57 sig_type=std_logic lab=ZD}
N 2260 -40 2220 -40 {}
C {lab_pin.sym} 2220 -40 0 0 {name=l58 sig_type=std_logic lab=ZD}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -240 0 0 {name=MPB2 L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2580 -240 2595 -240 {}
C {lab_pin.sym} 2595 -240 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {tau 2.0 ns} 2605 -232 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -40 0 0 {name=MNB2 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2580 -40 2595 -40 {}
C {lab_pin.sym} 2595 -40 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 -290 1 0 {name=l61 sig_type=std_logic lab=VDD}
N 2580 -270 2580 -290 {}
C {lab_pin.sym} 2580 10 3 0 {name=l62 sig_type=std_logic lab=VSS}
N 2580 -10 2580 10 {}
N 2580 -210 2580 -70 {}
N 2540 -240 2540 -40 {}
N 2440 -190 2540 -190 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 -380 0 0 {name=CB2[3:0] model=cap_mim_m3_1 W=4.15 L=4.15 MF=1 spiceprefix=X}
T {4 units} 2745 -370 0 0 0.18 0.18 {}
N 2580 -140 2720 -140 {}
N 2720 -140 2720 -350 {}
N 2720 -410 2720 -540 {}
N 2720 -140 2820 -140 {}
N 2820 -140 2880 -140 {}
C {lab_pin.sym} 2880 -140 0 1 {name=l63 sig_type=std_logic lab=bot_b2}
T {bit 3} 3000 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 -240 0 0 {name=MPB3A L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3060 -240 3075 -240 {}
C {lab_pin.sym} 3075 -240 0 1 {name=l65 sig_type=std_logic lab=VDD}
T {as fixed part} 3085 -232 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3180 -240 0 0 {name=MPB3B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3200 -240 3215 -240 {}
C {lab_pin.sym} 3215 -240 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3040 -130 0 0 {name=MNB3A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3060 -130 3075 -130 {}
C {lab_pin.sym} 3075 -130 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3040 -40 0 0 {name=MNB3B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3060 -40 3075 -40 {}
C {lab_pin.sym} 3075 -40 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 -290 1 0 {name=l69 sig_type=std_logic lab=VDD}
N 3060 -270 3060 -290 {}
C {lab_pin.sym} 3200 -290 1 0 {name=l70 sig_type=std_logic lab=VDD}
N 3200 -270 3200 -290 {}
N 3060 -210 3060 -190 {}
N 3060 -190 3060 -160 {}
N 3060 -190 3200 -190 {}
N 3200 -190 3200 -210 {}
N 3060 -100 3060 -70 {}
C {lab_pin.sym} 3060 10 3 0 {name=l71 sig_type=std_logic lab=VSS}
N 3060 -10 3060 10 {}
N 3020 -240 3020 -185 {}
N 3020 -185 3020 -130 {}
N 3020 -185 2980 -185 {}
C {lab_pin.sym} 2980 -185 0 0 {name=l72 sig_type=std_logic lab=CODE3}
N 3160 -240 3140 -240 {}
C {lab_pin.sym} 3140 -240 0 0 {name=l73 sig_type=std_logic lab=ZD}
N 3020 -40 2980 -40 {}
C {lab_pin.sym} 2980 -40 0 0 {name=l74 sig_type=std_logic lab=ZD}
C {sky130_fd_pr/pfet_01v8.sym} 3320 -240 0 0 {name=MPB3 L=0.25 W=0.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3340 -240 3355 -240 {}
C {lab_pin.sym} 3355 -240 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {tau 2.3 ns} 3365 -232 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3320 -40 0 0 {name=MNB3 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3340 -40 3355 -40 {}
C {lab_pin.sym} 3355 -40 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3340 -290 1 0 {name=l77 sig_type=std_logic lab=VDD}
N 3340 -270 3340 -290 {}
C {lab_pin.sym} 3340 10 3 0 {name=l78 sig_type=std_logic lab=VSS}
N 3340 -10 3340 10 {}
N 3340 -210 3340 -70 {}
N 3300 -240 3300 -40 {}
N 3200 -190 3300 -190 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3480 -380 0 0 {name=CB3[7:0] model=cap_mim_m3_1 W=4.15 L=4.15 MF=1 spiceprefix=X}
T {8 units} 3505 -370 0 0 0.18 0.18 {}
N 3340 -140 3480 -140 {}
N 3480 -140 3480 -350 {}
N 3480 -410 3480 -540 {}
N 3480 -140 3580 -140 {}
N 3580 -140 3640 -140 {}
C {lab_pin.sym} 3640 -140 0 1 {name=l79 sig_type=std_logic lab=bot_b3}
T {bit 4} 3760 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -240 0 0 {name=MPB4A L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3820 -240 3835 -240 {}
C {lab_pin.sym} 3835 -240 0 1 {name=l81 sig_type=std_logic lab=VDD}
T {as fixed part} 3845 -232 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3940 -240 0 0 {name=MPB4B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3960 -240 3975 -240 {}
C {lab_pin.sym} 3975 -240 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -130 0 0 {name=MNB4A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3820 -130 3835 -130 {}
C {lab_pin.sym} 3835 -130 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -40 0 0 {name=MNB4B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3820 -40 3835 -40 {}
C {lab_pin.sym} 3835 -40 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3820 -290 1 0 {name=l85 sig_type=std_logic lab=VDD}
N 3820 -270 3820 -290 {}
C {lab_pin.sym} 3960 -290 1 0 {name=l86 sig_type=std_logic lab=VDD}
N 3960 -270 3960 -290 {}
N 3820 -210 3820 -190 {}
N 3820 -190 3820 -160 {}
N 3820 -190 3960 -190 {}
N 3960 -190 3960 -210 {}
N 3820 -100 3820 -70 {}
C {lab_pin.sym} 3820 10 3 0 {name=l87 sig_type=std_logic lab=VSS}
N 3820 -10 3820 10 {}
N 3780 -240 3780 -185 {}
N 3780 -185 3780 -130 {}
N 3780 -185 3740 -185 {}
C {lab_pin.sym} 3740 -185 0 0 {name=l88 sig_type=std_logic lab=CODE4}
N 3920 -240 3900 -240 {}
C {lab_pin.sym} 3900 -240 0 0 {name=l89 sig_type=std_logic lab=ZD}
N 3780 -40 3740 -40 {}
C {lab_pin.sym} 3740 -40 0 0 {name=l90 sig_type=std_logic lab=ZD}
C {sky130_fd_pr/pfet_01v8.sym} 4080 -240 0 0 {name=MPB4 L=0.25 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 4100 -240 4115 -240 {}
C {lab_pin.sym} 4115 -240 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {tau 2.3 ns} 4125 -232 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4080 -40 0 0 {name=MNB4 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 4100 -40 4115 -40 {}
C {lab_pin.sym} 4115 -40 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4100 -290 1 0 {name=l93 sig_type=std_logic lab=VDD}
N 4100 -270 4100 -290 {}
C {lab_pin.sym} 4100 10 3 0 {name=l94 sig_type=std_logic lab=VSS}
N 4100 -10 4100 10 {}
N 4100 -210 4100 -70 {}
N 4060 -240 4060 -40 {}
N 3960 -190 4060 -190 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4240 -380 0 0 {name=CB4[15:0] model=cap_mim_m3_1 W=4.15 L=4.15 MF=1 spiceprefix=X}
T {16 units} 4265 -370 0 0 0.18 0.18 {}
N 4100 -140 4240 -140 {}
N 4240 -140 4240 -350 {}
N 4240 -410 4240 -540 {}
N 4240 -140 4340 -140 {}
N 4340 -140 4400 -140 {}
C {lab_pin.sym} 4400 -140 0 1 {name=l95 sig_type=std_logic lab=bot_b4}
T {bit 5} 4520 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4560 -240 0 0 {name=MPB5A L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 4580 -240 4595 -240 {}
C {lab_pin.sym} 4595 -240 0 1 {name=l97 sig_type=std_logic lab=VDD}
T {as fixed part} 4605 -232 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -240 0 0 {name=MPB5B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 4720 -240 4735 -240 {}
C {lab_pin.sym} 4735 -240 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4560 -130 0 0 {name=MNB5A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 4580 -130 4595 -130 {}
C {lab_pin.sym} 4595 -130 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4560 -40 0 0 {name=MNB5B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 4580 -40 4595 -40 {}
C {lab_pin.sym} 4595 -40 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4580 -290 1 0 {name=l101 sig_type=std_logic lab=VDD}
N 4580 -270 4580 -290 {}
C {lab_pin.sym} 4720 -290 1 0 {name=l102 sig_type=std_logic lab=VDD}
N 4720 -270 4720 -290 {}
N 4580 -210 4580 -190 {}
N 4580 -190 4580 -160 {}
N 4580 -190 4720 -190 {}
N 4720 -190 4720 -210 {}
N 4580 -100 4580 -70 {}
C {lab_pin.sym} 4580 10 3 0 {name=l103 sig_type=std_logic lab=VSS}
N 4580 -10 4580 10 {}
N 4540 -240 4540 -185 {}
N 4540 -185 4540 -130 {}
N 4540 -185 4500 -185 {}
C {lab_pin.sym} 4500 -185 0 0 {name=l104 sig_type=std_logic lab=CODE5}
N 4680 -240 4660 -240 {}
C {lab_pin.sym} 4660 -240 0 0 {name=l105 sig_type=std_logic lab=ZD}
N 4540 -40 4500 -40 {}
C {lab_pin.sym} 4500 -40 0 0 {name=l106 sig_type=std_logic lab=ZD}
C {sky130_fd_pr/pfet_01v8.sym} 4840 -240 0 0 {name=MPB5 L=0.25 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 4860 -240 4875 -240 {}
C {lab_pin.sym} 4875 -240 0 1 {name=l107 sig_type=std_logic lab=VDD}
T {tau 2.3 ns} 4885 -232 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4840 -40 0 0 {name=MNB5 L=0.25 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 4860 -40 4875 -40 {}
C {lab_pin.sym} 4875 -40 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4860 -290 1 0 {name=l109 sig_type=std_logic lab=VDD}
N 4860 -270 4860 -290 {}
C {lab_pin.sym} 4860 10 3 0 {name=l110 sig_type=std_logic lab=VSS}
N 4860 -10 4860 10 {}
N 4860 -210 4860 -70 {}
N 4820 -240 4820 -40 {}
N 4720 -190 4820 -190 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 -380 0 0 {name=CB5[31:0] model=cap_mim_m3_1 W=4.15 L=4.15 MF=1 spiceprefix=X}
T {32 units} 5025 -370 0 0 0.18 0.18 {}
N 4860 -140 5000 -140 {}
N 5000 -140 5000 -350 {}
N 5000 -410 5000 -540 {}
N 5000 -140 5100 -140 {}
N 5100 -140 5160 -140 {}
C {lab_pin.sym} 5160 -140 0 1 {name=l111 sig_type=std_logic lab=bot_b5}
T {bit 6} 5280 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5320 -240 0 0 {name=MPB6A L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 5340 -240 5355 -240 {}
C {lab_pin.sym} 5355 -240 0 1 {name=l113 sig_type=std_logic lab=VDD}
T {as fixed part} 5365 -232 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 5460 -240 0 0 {name=MPB6B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 5480 -240 5495 -240 {}
C {lab_pin.sym} 5495 -240 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5320 -130 0 0 {name=MNB6A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 5340 -130 5355 -130 {}
C {lab_pin.sym} 5355 -130 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5320 -40 0 0 {name=MNB6B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 5340 -40 5355 -40 {}
C {lab_pin.sym} 5355 -40 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5340 -290 1 0 {name=l117 sig_type=std_logic lab=VDD}
N 5340 -270 5340 -290 {}
C {lab_pin.sym} 5480 -290 1 0 {name=l118 sig_type=std_logic lab=VDD}
N 5480 -270 5480 -290 {}
N 5340 -210 5340 -190 {}
N 5340 -190 5340 -160 {}
N 5340 -190 5480 -190 {}
N 5480 -190 5480 -210 {}
N 5340 -100 5340 -70 {}
C {lab_pin.sym} 5340 10 3 0 {name=l119 sig_type=std_logic lab=VSS}
N 5340 -10 5340 10 {}
N 5300 -240 5300 -185 {}
N 5300 -185 5300 -130 {}
N 5300 -185 5260 -185 {}
C {lab_pin.sym} 5260 -185 0 0 {name=l120 sig_type=std_logic lab=CODE6}
N 5440 -240 5420 -240 {}
C {lab_pin.sym} 5420 -240 0 0 {name=l121 sig_type=std_logic lab=ZD}
N 5300 -40 5260 -40 {}
C {lab_pin.sym} 5260 -40 0 0 {name=l122 sig_type=std_logic lab=ZD}
C {sky130_fd_pr/pfet_01v8.sym} 5600 -240 0 0 {name=MPB6 L=0.25 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
N 5620 -240 5635 -240 {}
C {lab_pin.sym} 5635 -240 0 1 {name=l123 sig_type=std_logic lab=VDD}
T {tau 2.3 ns} 5645 -232 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 -40 0 0 {name=MNB6 L=0.25 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 5620 -40 5635 -40 {}
C {lab_pin.sym} 5635 -40 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5620 -290 1 0 {name=l125 sig_type=std_logic lab=VDD}
N 5620 -270 5620 -290 {}
C {lab_pin.sym} 5620 10 3 0 {name=l126 sig_type=std_logic lab=VSS}
N 5620 -10 5620 10 {}
N 5620 -210 5620 -70 {}
N 5580 -240 5580 -40 {}
N 5480 -190 5580 -190 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5760 -380 0 0 {name=CB6[63:0] model=cap_mim_m3_1 W=4.15 L=4.15 MF=1 spiceprefix=X}
T {64 units} 5785 -370 0 0 0.18 0.18 {}
N 5620 -140 5760 -140 {}
N 5760 -140 5760 -350 {}
N 5760 -410 5760 -540 {}
N 5760 -140 5860 -140 {}
N 5860 -140 5920 -140 {}
C {lab_pin.sym} 5920 -140 0 1 {name=l127 sig_type=std_logic lab=bot_b6}
T {bit 7} 6040 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 6080 -240 0 0 {name=MPB7A L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 6100 -240 6115 -240 {}
C {lab_pin.sym} 6115 -240 0 1 {name=l129 sig_type=std_logic lab=VDD}
T {as fixed part} 6125 -232 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 6220 -240 0 0 {name=MPB7B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 6240 -240 6255 -240 {}
C {lab_pin.sym} 6255 -240 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6080 -130 0 0 {name=MNB7A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 6100 -130 6115 -130 {}
C {lab_pin.sym} 6115 -130 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6080 -40 0 0 {name=MNB7B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 6100 -40 6115 -40 {}
C {lab_pin.sym} 6115 -40 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6100 -290 1 0 {name=l133 sig_type=std_logic lab=VDD}
N 6100 -270 6100 -290 {}
C {lab_pin.sym} 6240 -290 1 0 {name=l134 sig_type=std_logic lab=VDD}
N 6240 -270 6240 -290 {}
N 6100 -210 6100 -190 {}
N 6100 -190 6100 -160 {}
N 6100 -190 6240 -190 {}
N 6240 -190 6240 -210 {}
N 6100 -100 6100 -70 {}
C {lab_pin.sym} 6100 10 3 0 {name=l135 sig_type=std_logic lab=VSS}
N 6100 -10 6100 10 {}
N 6060 -240 6060 -185 {}
N 6060 -185 6060 -130 {}
N 6060 -185 6020 -185 {}
C {lab_pin.sym} 6020 -185 0 0 {name=l136 sig_type=std_logic lab=CODE7}
N 6200 -240 6180 -240 {}
C {lab_pin.sym} 6180 -240 0 0 {name=l137 sig_type=std_logic lab=ZD}
N 6060 -40 6020 -40 {}
C {lab_pin.sym} 6020 -40 0 0 {name=l138 sig_type=std_logic lab=ZD}
C {sky130_fd_pr/pfet_01v8.sym} 6360 -240 0 0 {name=MPB7 L=0.25 W=12 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
N 6380 -240 6395 -240 {}
C {lab_pin.sym} 6395 -240 0 1 {name=l139 sig_type=std_logic lab=VDD}
T {tau 2.3 ns} 6405 -232 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 6360 -40 0 0 {name=MNB7 L=0.25 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 6380 -40 6395 -40 {}
C {lab_pin.sym} 6395 -40 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6380 -290 1 0 {name=l141 sig_type=std_logic lab=VDD}
N 6380 -270 6380 -290 {}
C {lab_pin.sym} 6380 10 3 0 {name=l142 sig_type=std_logic lab=VSS}
N 6380 -10 6380 10 {}
N 6380 -210 6380 -70 {}
N 6340 -240 6340 -40 {}
N 6240 -190 6340 -190 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6520 -380 0 0 {name=CB7[127:0] model=cap_mim_m3_1 W=4.15 L=4.15 MF=1 spiceprefix=X}
T {128 units} 6545 -370 0 0 0.18 0.18 {}
N 6380 -140 6520 -140 {}
N 6520 -140 6520 -350 {}
N 6520 -410 6520 -540 {}
N 6520 -140 6620 -140 {}
N 6620 -140 6680 -140 {}
C {lab_pin.sym} 6680 -140 0 1 {name=l143 sig_type=std_logic lab=bot_b7}
N -400 -540 6520 -540 {}
N -400 80 -300 80 {}
N -300 80 -240 80 {}
C {lab_pin.sym} -240 80 0 1 {name=l146 sig_type=std_logic lab=ZD}
