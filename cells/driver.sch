v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -360 -200 0 0 {name=p3 lab=DRV}
C {ipin.sym} -360 -160 0 0 {name=p4 lab=D}
C {opin.sym} 1480 -80 0 0 {name=p5 lab=EXC}
C {opin.sym} 1480 340 0 0 {name=p6 lab=ZD}
C {opin.sym} 1480 800 0 0 {name=p7 lab=REF}
N -200 -300 1400 -300 {}
C {lab_pin.sym} -200 -300 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -200 140 1400 140 {}
C {lab_pin.sym} -200 140 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {DRV buffer and EXC chain, taper about 4} -120 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 -240 35 -240 {}
C {lab_pin.sym} 35 -240 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {small DRV load} 45 -232 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 80 35 80 {}
C {lab_pin.sym} 35 80 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 20 -300 20 -270 {}
N 20 110 20 140 {}
N 20 -210 20 50 {}
N -20 -240 -20 80 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -240 0 0 {name=MP3 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 260 -240 275 -240 {}
C {lab_pin.sym} 275 -240 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 80 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 260 80 275 80 {}
C {lab_pin.sym} 275 80 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 260 -300 260 -270 {}
N 260 110 260 140 {}
N 260 -210 260 50 {}
N 220 -240 220 80 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -240 0 0 {name=MP4 L=0.15 W=12 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
N 500 -240 515 -240 {}
C {lab_pin.sym} 515 -240 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 80 0 0 {name=MN4 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 500 80 515 80 {}
C {lab_pin.sym} 515 80 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 500 -300 500 -270 {}
N 500 110 500 140 {}
N 500 -210 500 50 {}
N 460 -240 460 80 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -240 0 0 {name=MP5 L=0.25 W=48 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
N 780 -240 795 -240 {}
C {lab_pin.sym} 795 -240 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {about 110 ohm into 1 kohm and 9 pF;} 805 -232 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 80 0 0 {name=MN5 L=0.25 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
N 780 80 795 80 {}
C {lab_pin.sym} 795 80 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 780 -300 780 -270 {}
N 780 110 780 140 {}
N 780 -210 780 50 {}
N 740 -240 740 80 {}
T {L 0.25 keeps ff_hot leakage off the low level} 805 -217 0 0 0.18 0.18 {}
N -80 -80 -20 -80 {}
C {lab_pin.sym} -80 -80 0 0 {name=l11 sig_type=std_logic lab=DRV}
N 20 -80 220 -80 {}
N 260 -80 460 -80 {}
N 500 -80 740 -80 {}
N 780 -80 1480 -80 {}
C {capa.sym} 1100 0 0 0 {name=CWEXC m=1 value=100f}
N 1100 -30 1100 -80 {}
N 1100 30 1100 140 {}
T {wire estimate} 1125 10 0 0 0.18 0.18 {}
N 120 -80 120 -140 {}
C {lab_pin.sym} 120 -140 0 1 {name=l12 sig_type=std_logic lab=drvb}
N -200 200 1400 200 {}
C {lab_pin.sym} -200 200 0 0 {name=l13 sig_type=std_logic lab=VDD}
N -200 560 1400 560 {}
C {lab_pin.sym} -200 560 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {ZD} -120 210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 260 35 260 {}
C {lab_pin.sym} 35 260 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {true DRV for ZD and REF} 45 268 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 500 35 500 {}
C {lab_pin.sym} 35 500 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 20 200 20 230 {}
N 20 530 20 560 {}
N 20 290 20 470 {}
N -20 260 -20 500 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 260 0 0 {name=MP6 L=0.25 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 260 260 275 260 {}
C {lab_pin.sym} 275 260 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {only CapDAC gate inputs} 285 268 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 500 0 0 {name=MN6 L=0.25 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 260 500 275 500 {}
C {lab_pin.sym} 275 500 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 260 200 260 230 {}
N 260 530 260 560 {}
N 260 290 260 470 {}
N 220 260 220 500 {}
N -80 380 -20 380 {}
C {lab_pin.sym} -80 380 0 0 {name=l19 sig_type=std_logic lab=drvb}
N 20 380 220 380 {}
N 260 380 1480 380 {}
N 1480 380 1480 340 {}
N 140 380 140 320 {}
C {lab_pin.sym} 140 320 0 1 {name=l20 sig_type=std_logic lab=drvt}
C {capa.sym} 600 460 0 0 {name=CWZD m=1 value=50f}
N 600 430 600 380 {}
N 600 490 600 560 {}
T {wire estimate} 625 470 0 0 0.18 0.18 {}
N -200 660 1400 660 {}
C {lab_pin.sym} -200 660 0 0 {name=l21 sig_type=std_logic lab=VDD}
N -200 1160 1400 1160 {}
C {lab_pin.sym} -200 1160 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {REF: DRV high gives not D, from the latch} -120 670 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MP7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 720 35 720 {}
C {lab_pin.sym} 35 720 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {minimum} 45 728 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 1100 35 1100 {}
C {lab_pin.sym} 35 1100 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 20 660 20 690 {}
N 20 1130 20 1160 {}
N 20 750 20 1070 {}
N -20 720 -20 1100 {}
N -80 910 -20 910 {}
C {lab_pin.sym} -80 910 0 0 {name=l25 sig_type=std_logic lab=dl}
C {sky130_fd_pr/pfet_01v8.sym} 360 720 0 0 {name=MP8A L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 380 720 395 720 {}
C {lab_pin.sym} 395 720 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 720 0 0 {name=MP8B L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 540 720 555 720 {}
C {lab_pin.sym} 555 720 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 830 0 0 {name=MP8C L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 380 830 395 830 {}
C {lab_pin.sym} 395 830 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 830 0 0 {name=MP8D L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 540 830 555 830 {}
C {lab_pin.sym} 555 830 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {AOI22, one term live at a time} 565 838 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 960 0 0 {name=MN8A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 380 960 395 960 {}
C {lab_pin.sym} 395 960 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 1060 0 0 {name=MN8B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 380 1060 395 1060 {}
C {lab_pin.sym} 395 1060 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 960 0 0 {name=MN8C L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 540 960 555 960 {}
C {lab_pin.sym} 555 960 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 1060 0 0 {name=MN8D L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 540 1060 555 1060 {}
C {lab_pin.sym} 555 1060 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 380 690 380 660 {}
N 540 690 540 660 {}
N 380 750 380 770 {}
N 380 770 380 800 {}
N 540 750 540 770 {}
N 540 770 540 800 {}
N 380 770 540 770 {}
N 380 860 380 890 {}
N 380 890 380 930 {}
N 540 860 540 890 {}
N 540 890 540 930 {}
N 380 890 540 890 {}
N 380 990 380 1030 {}
N 540 990 540 1030 {}
N 380 1090 380 1160 {}
N 540 1090 540 1160 {}
N 340 720 310 720 {}
C {lab_pin.sym} 310 720 0 0 {name=l34 sig_type=std_logic lab=drvt}
N 500 720 470 720 {}
C {lab_pin.sym} 470 720 0 0 {name=l35 sig_type=std_logic lab=db}
N 340 830 310 830 {}
C {lab_pin.sym} 310 830 0 0 {name=l36 sig_type=std_logic lab=drvb}
N 500 830 470 830 {}
C {lab_pin.sym} 470 830 0 0 {name=l37 sig_type=std_logic lab=dl}
N 340 960 310 960 {}
C {lab_pin.sym} 310 960 0 0 {name=l38 sig_type=std_logic lab=drvt}
N 340 1060 310 1060 {}
C {lab_pin.sym} 310 1060 0 0 {name=l39 sig_type=std_logic lab=db}
N 500 960 470 960 {}
C {lab_pin.sym} 470 960 0 0 {name=l40 sig_type=std_logic lab=drvb}
N 500 1060 470 1060 {}
C {lab_pin.sym} 470 1060 0 0 {name=l41 sig_type=std_logic lab=dl}
N 20 910 80 910 {}
C {lab_pin.sym} 80 910 0 1 {name=l42 sig_type=std_logic lab=db}
C {sky130_fd_pr/pfet_01v8.sym} 800 720 0 0 {name=MP9 L=0.25 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 820 720 835 720 {}
C {lab_pin.sym} 835 720 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {Cref 160 fF, tau under 1 ns} 845 728 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=MN9 L=0.25 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 820 1100 835 1100 {}
C {lab_pin.sym} 835 1100 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 820 660 820 690 {}
N 820 1130 820 1160 {}
N 820 750 820 1070 {}
N 780 720 780 1100 {}
N 540 890 700 890 {}
N 700 890 700 910 {}
N 700 910 780 910 {}
N 820 910 1480 910 {}
N 1480 910 1480 800 {}
C {capa.sym} 1100 1060 0 0 {name=CWREF m=1 value=30f}
N 1100 1030 1100 910 {}
N 1100 1090 1100 1160 {}
T {wire estimate} 1125 1070 0 0 0.18 0.18 {}
N -200 1260 1000 1260 {}
N -200 1760 1000 1760 {}
C {lab_pin.sym} -200 1260 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 1760 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {D latch: open while DRV is low, so REF never moves while DRV holds its phase-2 state} -120 1270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1420 1 0 {name=MP10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 100 1440 100 1452 {}
C {lab_pin.sym} 100 1452 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 1520 3 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 100 1500 100 1488 {}
C {lab_pin.sym} 100 1488 0 0 {name=l103 sig_type=std_logic lab=VSS}
N 70 1440 70 1500 {}
N 130 1440 130 1500 {}
N 100 1400 100 1385 {}
N 100 1540 100 1555 {}
N 30 1470 70 1470 {}
N 130 1470 170 1470 {}
C {lab_pin.sym} 100 1385 0 0 {name=l104 sig_type=std_logic lab=drvt}
C {lab_pin.sym} 100 1555 0 0 {name=l105 sig_type=std_logic lab=drvb}
C {lab_pin.sym} 30 1470 0 0 {name=l106 sig_type=std_logic lab=D}
C {lab_pin.sym} 170 1470 0 1 {name=l107 sig_type=std_logic lab=dl}
C {sky130_fd_pr/pfet_01v8.sym} 420 1320 0 0 {name=MP11 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 440 1320 455 1320 {}
C {lab_pin.sym} 455 1320 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 1700 0 0 {name=MN11 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 440 1700 455 1700 {}
C {lab_pin.sym} 455 1700 0 1 {name=l109 sig_type=std_logic lab=VSS}
N 440 1260 440 1290 {}
N 440 1730 440 1760 {}
N 440 1350 440 1670 {}
N 400 1320 400 1700 {}
N 360 1510 400 1510 {}
N 440 1510 480 1510 {}
C {lab_pin.sym} 360 1510 0 0 {name=l110 sig_type=std_logic lab=db}
C {lab_pin.sym} 480 1510 0 1 {name=l111 sig_type=std_logic lab=dk}
T {weak keeper, L 0.3} 465 1328 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1420 1 0 {name=MP12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 720 1440 720 1452 {}
C {lab_pin.sym} 720 1452 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 1520 3 0 {name=MN12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 720 1500 720 1488 {}
C {lab_pin.sym} 720 1488 0 0 {name=l113 sig_type=std_logic lab=VSS}
N 690 1440 690 1500 {}
N 750 1440 750 1500 {}
N 720 1400 720 1385 {}
N 720 1540 720 1555 {}
N 650 1470 690 1470 {}
N 750 1470 790 1470 {}
C {lab_pin.sym} 720 1385 0 0 {name=l114 sig_type=std_logic lab=drvb}
C {lab_pin.sym} 720 1555 0 0 {name=l115 sig_type=std_logic lab=drvt}
C {lab_pin.sym} 650 1470 0 0 {name=l116 sig_type=std_logic lab=dk}
C {lab_pin.sym} 790 1470 0 1 {name=l117 sig_type=std_logic lab=dl}
N -200 1980 500 1980 {}
C {lab_pin.sym} -200 1980 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {latch nodes: 10 fF each, as clkgen's registers} -120 1780 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1900 0 0 {name=CL1 model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
N 100 1870 100 1840 {}
C {lab_pin.sym} 100 1840 3 0 {name=l131 sig_type=std_logic lab=dl}
N 100 1930 100 1980 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1900 0 0 {name=CL2 model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
N 300 1870 300 1840 {}
C {lab_pin.sym} 300 1840 3 0 {name=l132 sig_type=std_logic lab=db}
N 300 1930 300 1980 {}
T {min size: the latch drives only its inverter and the AOI} 140 1500 0 0 0.18 0.18 {}
