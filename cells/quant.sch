v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -660 -180 0 0 {name=p3 lab=INP}
C {ipin.sym} -660 -140 0 0 {name=p4 lab=INN}
C {ipin.sym} -660 -100 0 0 {name=p5 lab=STRB}
C {ipin.sym} -660 -60 0 0 {name=p6 lab=CLR}
C {opin.sym} 2260 -150 0 0 {name=p7 lab=BS}
N -480 -300 2200 -300 {}
C {lab_pin.sym} -480 -300 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -480 200 2200 200 {}
C {lab_pin.sym} -480 200 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 260 400 2200 400 {}
C {lab_pin.sym} 260 400 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 260 900 2200 900 {}
C {lab_pin.sym} 260 900 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {StrongARM latch} -400 -420 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} -280 -220 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -260 -220 -245 -220 {}
C {lab_pin.sym} -245 -220 0 1 {name=l5 sig_type=std_logic lab=VDD}
T {precharge in 1 ns} -465 -212 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -220 0 1 {name=M6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -120 -220 -135 -220 {}
C {lab_pin.sym} -135 -220 0 0 {name=l6 sig_type=std_logic lab=VDD}
T {regeneration} -250 -212 0 1 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -120 0 1 {name=M4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -120 -120 -135 -120 {}
C {lab_pin.sym} -135 -120 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {0.3 um2: 0.6 mV sigma at the input} -250 -112 0 1 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 0 0 0 {name=M2 L=0.3 W=1.68 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N -120 0 -105 0 {}
C {lab_pin.sym} -105 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {0.5 um2: 1.4 mV sigma at the input} -340 8 0 0 0.18 0.18 {}
T {through the preamp's gain of 9} -340 23 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -380 -80 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -360 -80 -345 -80 {}
C {lab_pin.sym} -345 -80 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {precharge, min size} -510 -72 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 -220 0 1 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 260 -220 245 -220 {}
C {lab_pin.sym} 245 -220 0 0 {name=l10 sig_type=std_logic lab=VDD}
T {as M8} 280 -212 0 1 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -220 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 120 -220 135 -220 {}
C {lab_pin.sym} 135 -220 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 -120 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 120 -120 135 -120 {}
C {lab_pin.sym} 135 -120 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 0 0 1 {name=M3 L=0.3 W=1.68 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 120 0 105 0 {}
C {lab_pin.sym} 105 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {as M2} 180 8 0 1 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -80 0 1 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 360 -80 345 -80 {}
C {lab_pin.sym} 345 -80 0 0 {name=l14 sig_type=std_logic lab=VDD}
T {as M10} 420 -72 0 1 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 120 0 0 {name=M1 L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 0 120 15 120 {}
C {lab_pin.sym} 15 120 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {tail, fast start} 25 128 0 0 0.18 0.18 {}
N -260 -250 -260 -300 {}
N -120 -250 -120 -300 {}
N 260 -250 260 -300 {}
N 120 -250 120 -300 {}
N -360 -110 -360 -300 {}
N 360 -110 360 -300 {}
N -120 -190 -120 -170 {}
N -120 -170 -120 -150 {}
N 120 -190 120 -170 {}
N 120 -170 120 -150 {}
N -260 -190 -260 -170 {}
N -260 -170 -120 -170 {}
N 260 -190 260 -170 {}
N 260 -170 120 -170 {}
N -260 -170 -260 -150 {}
C {lab_pin.sym} -260 -150 0 0 {name=l16 sig_type=std_logic lab=outp}
N 260 -170 260 -150 {}
C {lab_pin.sym} 260 -150 0 1 {name=l17 sig_type=std_logic lab=outn}
N -120 -90 -120 -50 {}
N -120 -50 -120 -30 {}
N 120 -90 120 -50 {}
N 120 -50 120 -30 {}
N -360 -50 -120 -50 {}
N 360 -50 120 -50 {}
N -120 30 -120 60 {}
N -120 60 0 60 {}
N 0 60 120 60 {}
N 120 60 120 30 {}
N 0 60 0 90 {}
N 0 150 0 200 {}
N -80 -220 -80 -140 {}
N -80 -140 -80 -120 {}
N 80 -220 80 -140 {}
N 80 -140 80 -120 {}
N -120 -170 80 -140 {}
N 120 -170 -80 -140 {}
N -300 -220 -320 -220 {}
C {lab_pin.sym} -320 -220 0 0 {name=l18 sig_type=std_logic lab=STRB}
N -400 -80 -420 -80 {}
C {lab_pin.sym} -420 -80 0 0 {name=l19 sig_type=std_logic lab=STRB}
N 300 -220 320 -220 {}
C {lab_pin.sym} 320 -220 0 1 {name=l20 sig_type=std_logic lab=STRB}
N 400 -80 420 -80 {}
C {lab_pin.sym} 420 -80 0 1 {name=l21 sig_type=std_logic lab=STRB}
N -160 0 -200 0 {}
C {lab_pin.sym} -200 0 0 0 {name=l22 sig_type=std_logic lab=ampp}
N 160 0 200 0 {}
C {lab_pin.sym} 200 0 0 1 {name=l23 sig_type=std_logic lab=ampn}
N -40 120 -80 120 {}
C {lab_pin.sym} -80 120 0 0 {name=l24 sig_type=std_logic lab=STRB}
T {full-low detector and set gate} 460 -410 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -240 0 0 {name=M13 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 540 -240 555 -240 {}
C {lab_pin.sym} 555 -240 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {weak pull-up: trips near 0.6 V, under} 565 -232 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 140 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 540 140 555 140 {}
C {lab_pin.sym} 555 140 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 540 -300 540 -270 {}
N 540 170 540 200 {}
N 540 -210 540 110 {}
N 500 -240 500 140 {}
T {the latch's 0.73 V balance point at ss_cold} 565 -212 0 0 0.18 0.18 {}
N 500 -50 460 -50 {}
C {lab_pin.sym} 460 -50 0 0 {name=l27 sig_type=std_logic lab=outp}
C {sky130_fd_pr/pfet_01v8.sym} 740 -240 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 760 -240 775 -240 {}
C {lab_pin.sym} 775 -240 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 -240 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 980 -240 995 -240 {}
C {lab_pin.sym} 995 -240 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {strong, so a low other} 1005 -232 0 0 0.18 0.18 {}
T {side holds this gate off} 1005 -217 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -140 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 760 -140 775 -140 {}
C {lab_pin.sym} 775 -140 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 -40 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 760 -40 775 -40 {}
C {lab_pin.sym} 775 -40 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {both on: one side low, other high} 785 -32 0 0 0.18 0.18 {}
N 760 -270 760 -300 {}
N 980 -270 980 -300 {}
N 760 -210 760 -190 {}
N 760 -190 760 -170 {}
N 760 -190 980 -190 {}
N 980 -190 980 -210 {}
N 760 -110 760 -70 {}
N 760 -10 760 200 {}
N 720 -240 720 -190 {}
N 720 -190 720 -140 {}
N 540 -190 720 -190 {}
N 940 -240 900 -240 {}
C {lab_pin.sym} 900 -240 0 0 {name=l32 sig_type=std_logic lab=outn}
N 720 -40 680 -40 {}
C {lab_pin.sym} 680 -40 0 0 {name=l33 sig_type=std_logic lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -240 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1100 -240 1115 -240 {}
C {lab_pin.sym} 1115 -240 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {min size} 1125 -232 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 140 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1100 140 1115 140 {}
C {lab_pin.sym} 1115 140 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 1100 -300 1100 -270 {}
N 1100 170 1100 200 {}
N 1100 -210 1100 110 {}
N 1060 -240 1060 140 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -240 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1240 -240 1255 -240 {}
C {lab_pin.sym} 1255 -240 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {min size} 1265 -232 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 140 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1240 140 1255 140 {}
C {lab_pin.sym} 1255 140 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 1240 -300 1240 -270 {}
N 1240 170 1240 200 {}
N 1240 -210 1240 110 {}
N 1200 -240 1200 140 {}
N 980 -190 1000 -190 {}
N 1000 -190 1000 -50 {}
N 1000 -50 1060 -50 {}
C {lab_pin.sym} 1000 -190 0 1 {name=l38 sig_type=std_logic lab=setb}
N 1100 -50 1200 -50 {}
N 1240 -50 1280 -50 {}
C {lab_pin.sym} 1280 -50 0 1 {name=l39 sig_type=std_logic lab=setq}
T {buffers keep the SR state off the latch} 1040 190 0 0 0.18 0.18 {}
T {full-low detector and reset gate} 460 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 460 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 540 460 555 460 {}
C {lab_pin.sym} 555 460 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {weak pull-up: trips near 0.6 V, under} 565 468 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 840 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 540 840 555 840 {}
C {lab_pin.sym} 555 840 0 1 {name=l41 sig_type=std_logic lab=VSS}
N 540 400 540 430 {}
N 540 870 540 900 {}
N 540 490 540 810 {}
N 500 460 500 840 {}
T {the latch's 0.73 V balance point at ss_cold} 565 488 0 0 0.18 0.18 {}
N 500 650 460 650 {}
C {lab_pin.sym} 460 650 0 0 {name=l42 sig_type=std_logic lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 740 460 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 760 460 775 460 {}
C {lab_pin.sym} 775 460 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 460 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 980 460 995 460 {}
C {lab_pin.sym} 995 460 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {strong, so a low other} 1005 468 0 0 0.18 0.18 {}
T {side holds this gate off} 1005 483 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 560 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 760 560 775 560 {}
C {lab_pin.sym} 775 560 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 660 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 760 660 775 660 {}
C {lab_pin.sym} 775 660 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {both on: one side low, other high} 785 668 0 0 0.18 0.18 {}
N 760 430 760 400 {}
N 980 430 980 400 {}
N 760 490 760 510 {}
N 760 510 760 530 {}
N 760 510 980 510 {}
N 980 510 980 490 {}
N 760 590 760 630 {}
N 760 690 760 900 {}
N 720 460 720 510 {}
N 720 510 720 560 {}
N 540 510 720 510 {}
N 940 460 900 460 {}
C {lab_pin.sym} 900 460 0 0 {name=l47 sig_type=std_logic lab=outp}
N 720 660 680 660 {}
C {lab_pin.sym} 680 660 0 0 {name=l48 sig_type=std_logic lab=outp}
C {sky130_fd_pr/pfet_01v8.sym} 1080 460 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1100 460 1115 460 {}
C {lab_pin.sym} 1115 460 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {min size} 1125 468 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 840 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1100 840 1115 840 {}
C {lab_pin.sym} 1115 840 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 1100 400 1100 430 {}
N 1100 870 1100 900 {}
N 1100 490 1100 810 {}
N 1060 460 1060 840 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 460 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1240 460 1255 460 {}
C {lab_pin.sym} 1255 460 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {min size} 1265 468 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 840 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1240 840 1255 840 {}
C {lab_pin.sym} 1255 840 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 1240 400 1240 430 {}
N 1240 870 1240 900 {}
N 1240 490 1240 810 {}
N 1200 460 1200 840 {}
N 980 510 1000 510 {}
N 1000 510 1000 650 {}
N 1000 650 1060 650 {}
C {lab_pin.sym} 1000 510 0 1 {name=l53 sig_type=std_logic lab=resetb}
N 1100 650 1200 650 {}
N 1240 650 1280 650 {}
C {lab_pin.sym} 1280 650 0 1 {name=l54 sig_type=std_logic lab=resetq}
T {buffers keep the SR state off the latch} 1040 890 0 0 0.18 0.18 {}
T {SR latch with clear} 1380 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -240 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1440 -240 1455 -240 {}
C {lab_pin.sym} 1455 -240 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {two-high stack} 1465 -232 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -240 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1640 -240 1655 -240 {}
C {lab_pin.sym} 1655 -240 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -140 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1440 -140 1455 -140 {}
C {lab_pin.sym} 1455 -140 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -40 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1440 -40 1455 -40 {}
C {lab_pin.sym} 1455 -40 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {q: set is low-active} 1465 -32 0 0 0.18 0.18 {}
N 1440 -270 1440 -300 {}
N 1640 -270 1640 -300 {}
N 1440 -210 1440 -190 {}
N 1440 -190 1440 -170 {}
N 1440 -190 1640 -190 {}
N 1640 -190 1640 -210 {}
N 1440 -110 1440 -70 {}
N 1440 -10 1440 200 {}
N 1400 -240 1400 -190 {}
N 1400 -190 1400 -140 {}
N 1400 -190 1360 -190 {}
C {lab_pin.sym} 1360 -190 0 0 {name=l59 sig_type=std_logic lab=setq}
N 1600 -240 1570 -240 {}
C {lab_pin.sym} 1570 -240 0 0 {name=l60 sig_type=std_logic lab=qb}
N 1400 -40 1360 -40 {}
C {lab_pin.sym} 1360 -40 0 0 {name=l61 sig_type=std_logic lab=qb}
N 1640 -190 1680 -190 {}
C {lab_pin.sym} 1680 -190 0 1 {name=l62 sig_type=std_logic lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 1420 460 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1440 460 1455 460 {}
C {lab_pin.sym} 1455 460 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {three-high stack} 1465 468 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 460 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1640 460 1655 460 {}
C {lab_pin.sym} 1655 460 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1820 460 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1840 460 1855 460 {}
C {lab_pin.sym} 1855 460 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1420 560 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1440 560 1455 560 {}
C {lab_pin.sym} 1455 560 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1420 660 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1440 660 1455 660 {}
C {lab_pin.sym} 1455 660 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1420 760 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1440 760 1455 760 {}
C {lab_pin.sym} 1455 760 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {qb: clear forces it high} 1465 768 0 0 0.18 0.18 {}
N 1440 430 1440 400 {}
N 1640 430 1640 400 {}
N 1840 430 1840 400 {}
N 1440 490 1440 510 {}
N 1440 510 1440 530 {}
N 1440 510 1640 510 {}
N 1640 510 1840 510 {}
N 1640 490 1640 510 {}
N 1840 490 1840 510 {}
N 1440 590 1440 630 {}
N 1440 690 1440 730 {}
N 1440 790 1440 900 {}
N 1400 460 1400 510 {}
N 1400 510 1400 560 {}
N 1400 510 1360 510 {}
C {lab_pin.sym} 1360 510 0 0 {name=l69 sig_type=std_logic lab=resetq}
N 1600 460 1570 460 {}
C {lab_pin.sym} 1570 460 0 0 {name=l70 sig_type=std_logic lab=q}
N 1400 660 1360 660 {}
C {lab_pin.sym} 1360 660 0 0 {name=l71 sig_type=std_logic lab=q}
N 1800 460 1770 460 {}
C {lab_pin.sym} 1770 460 0 0 {name=l72 sig_type=std_logic lab=clrb}
N 1400 760 1360 760 {}
C {lab_pin.sym} 1360 760 0 0 {name=l73 sig_type=std_logic lab=clrb}
N 1840 510 1880 510 {}
C {lab_pin.sym} 1880 510 0 1 {name=l74 sig_type=std_logic lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 2060 460 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2080 460 2095 460 {}
C {lab_pin.sym} 2095 460 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {min size} 2105 468 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2060 840 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2080 840 2095 840 {}
C {lab_pin.sym} 2095 840 0 1 {name=l76 sig_type=std_logic lab=VSS}
N 2080 400 2080 430 {}
N 2080 870 2080 900 {}
N 2080 490 2080 810 {}
N 2040 460 2040 840 {}
T {clear} 2020 340 0 0 0.3 0.3 {}
N 2040 650 2000 650 {}
C {lab_pin.sym} 2000 650 0 0 {name=l77 sig_type=std_logic lab=CLR}
N 2080 650 2120 650 {}
C {lab_pin.sym} 2120 650 0 1 {name=l78 sig_type=std_logic lab=clrb}
T {BS buffer} 1840 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -240 0 0 {name=M45 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1900 -240 1915 -240 {}
C {lab_pin.sym} 1915 -240 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {min size} 1925 -232 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 140 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1900 140 1915 140 {}
C {lab_pin.sym} 1915 140 0 1 {name=l80 sig_type=std_logic lab=VSS}
N 1900 -300 1900 -270 {}
N 1900 170 1900 200 {}
N 1900 -210 1900 110 {}
N 1860 -240 1860 140 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -240 0 0 {name=M47 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2060 -240 2075 -240 {}
C {lab_pin.sym} 2075 -240 0 1 {name=l81 sig_type=std_logic lab=VDD}
T {50 fF under 1 ns} 2085 -232 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 140 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2060 140 2075 140 {}
C {lab_pin.sym} 2075 140 0 1 {name=l82 sig_type=std_logic lab=VSS}
N 2060 -300 2060 -270 {}
N 2060 170 2060 200 {}
N 2060 -210 2060 110 {}
N 2020 -240 2020 140 {}
N 1860 -50 1820 -50 {}
C {lab_pin.sym} 1820 -50 0 0 {name=l83 sig_type=std_logic lab=q}
N 1900 -50 2020 -50 {}
N 2060 -50 2260 -50 {}
N 2260 -50 2260 -150 {}
T {static preamp} -1480 -420 0 0 0.35 0.35 {}
T {A biased pair keeps its gate charge, so the strobe kicks} -1480 -385 0 0 0.18 0.18 {}
T {nothing onto SUM, which floats during the decision.} -1480 -370 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1300 0 0 0 {name=M48 L=0.5 W=16.8 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N -1320 0 -1360 0 {}
C {lab_pin.sym} -1360 0 0 0 {name=l84 sig_type=std_logic lab=INP}
N -1280 -30 -1280 -60 {}
C {lab_pin.sym} -1280 -60 0 0 {name=l85 sig_type=std_logic lab=ampn}
N -1280 30 -1280 60 {}
C {lab_pin.sym} -1280 60 0 0 {name=l86 sig_type=std_logic lab=amptail}
N -1280 0 -1265 0 {}
C {lab_pin.sym} -1265 0 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {8.4 um2: 3.0 mV sigma at the input,} -1590 40 0 0 0.18 0.18 {}
T {wide for weak inversion and gain} -1590 55 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 0 0 1 {name=M49 L=0.5 W=16.8 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N -980 0 -940 0 {}
C {lab_pin.sym} -940 0 0 1 {name=l88 sig_type=std_logic lab=INN}
N -1020 -30 -1020 -60 {}
C {lab_pin.sym} -1020 -60 0 1 {name=l89 sig_type=std_logic lab=ampp}
N -1020 30 -1020 60 {}
C {lab_pin.sym} -1020 60 0 1 {name=l90 sig_type=std_logic lab=amptail}
N -1020 0 -1035 0 {}
C {lab_pin.sym} -1035 0 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {as M48} -960 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} -1280 -160 0 0 {name=R1 W=0.35 L=140 model=res_high_po spiceprefix=X mult=1}
N -1280 -190 -1280 -220 {}
C {lab_pin.sym} -1280 -220 0 0 {name=l92 sig_type=std_logic lab=VDD}
N -1280 -130 -1280 -100 {}
C {lab_pin.sym} -1280 -100 0 0 {name=l93 sig_type=std_logic lab=ampn}
N -1300 -160 -1320 -160 {}
C {lab_pin.sym} -1320 -160 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {0.44 V drop at tt: gain 9} -1255 -170 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} -1020 -160 0 0 {name=R2 W=0.35 L=140 model=res_high_po spiceprefix=X mult=1}
N -1020 -190 -1020 -220 {}
C {lab_pin.sym} -1020 -220 0 1 {name=l95 sig_type=std_logic lab=VDD}
N -1020 -130 -1020 -100 {}
C {lab_pin.sym} -1020 -100 0 1 {name=l96 sig_type=std_logic lab=ampp}
N -1040 -160 -1060 -160 {}
C {lab_pin.sym} -1060 -160 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {as R1} -995 -170 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} -1150 140 0 0 {name=R3 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
N -1150 110 -1150 90 {}
C {lab_pin.sym} -1150 90 0 0 {name=l98 sig_type=std_logic lab=amptail}
N -1150 170 -1150 190 {}
C {lab_pin.sym} -1150 190 0 0 {name=l99 sig_type=std_logic lab=VSS}
N -1170 140 -1190 140 {}
C {lab_pin.sym} -1190 140 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {6 uA at tt, from VCM less the pair's Vgs} -1125 130 0 0 0.18 0.18 {}
