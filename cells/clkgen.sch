v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -120 0 0 {name=p3 lab=CLK}
C {ipin.sym} -500 -80 0 0 {name=p4 lab=RST}
C {opin.sym} -380 -200 0 0 {name=p5 lab=P1}
C {opin.sym} -380 -160 0 0 {name=p6 lab=P1B}
C {opin.sym} -380 -120 0 0 {name=p7 lab=P1D}
C {opin.sym} -380 -80 0 0 {name=p8 lab=P1DB}
C {opin.sym} -380 -40 0 0 {name=p9 lab=P2}
C {opin.sym} -380 0 0 0 {name=p10 lab=P2B}
C {opin.sym} -380 40 0 0 {name=p11 lab=P2D}
C {opin.sym} -380 80 0 0 {name=p12 lab=P2DB}
C {opin.sym} -380 120 0 0 {name=p13 lab=DRV}
C {opin.sym} -380 160 0 0 {name=p14 lab=STRB}
C {opin.sym} -380 200 0 0 {name=p15 lab=CLR}
C {opin.sym} -380 240 0 0 {name=p16 lab=RSTI}
C {opin.sym} -380 280 0 0 {name=p17 lab=RSTIB}
N -200 0 4300 0 {}
C {lab_pin.sym} -200 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -200 500 4300 500 {}
C {lab_pin.sym} -200 500 0 0 {name=l2 sig_type=std_logic lab=VSS}
N -200 700 4300 700 {}
C {lab_pin.sym} -200 700 0 0 {name=l3 sig_type=std_logic lab=VDD}
N -200 1200 4300 1200 {}
C {lab_pin.sym} -200 1200 0 0 {name=l4 sig_type=std_logic lab=VSS}
N -200 1400 4300 1400 {}
C {lab_pin.sym} -200 1400 0 0 {name=l5 sig_type=std_logic lab=VDD}
N -200 1900 4300 1900 {}
C {lab_pin.sym} -200 1900 0 0 {name=l6 sig_type=std_logic lab=VSS}
N -200 2100 4300 2100 {}
C {lab_pin.sym} -200 2100 0 0 {name=l7 sig_type=std_logic lab=VDD}
N -200 2600 4300 2600 {}
C {lab_pin.sym} -200 2600 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {phase 1: non-overlap gate and drivers} -160 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 60 35 60 {}
C {lab_pin.sym} 35 60 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 180 60 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 200 60 215 60 {}
C {lab_pin.sym} 215 60 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 20 30 20 0 {}
N 200 30 200 0 {}
N 20 90 20 110 {}
N 200 90 200 110 {}
N 20 110 200 110 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 340 35 340 {}
C {lab_pin.sym} 35 340 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 440 35 440 {}
C {lab_pin.sym} 35 440 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 20 110 20 310 {}
N 20 370 20 410 {}
N 20 470 20 500 {}
N -20 60 -20 340 {}
N 160 60 130 60 {}
C {lab_pin.sym} 130 60 0 0 {name=l13 sig_type=std_logic lab=fb2}
N -20 440 -60 440 {}
C {lab_pin.sym} -60 440 0 0 {name=l14 sig_type=std_logic lab=fb2}
N -60 200 -20 200 {}
C {lab_pin.sym} -60 200 0 0 {name=l15 sig_type=std_logic lab=ck}
T {NAND of the clock and the other phase's delayed copy} -140 485 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 60 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 360 60 375 60 {}
C {lab_pin.sym} 375 60 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {30 fF of switch gates} 385 68 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 440 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 360 440 375 440 {}
C {lab_pin.sym} 375 440 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 360 0 360 30 {}
N 360 470 360 500 {}
N 360 90 360 410 {}
N 320 60 320 440 {}
N 200 110 320 110 {}
N 360 250 400 250 {}
C {lab_pin.sym} 400 250 0 1 {name=l18 sig_type=std_logic lab=P1}
C {capa.sym} 460 400 0 0 {name=C1 m=1 value=30f}
N 400 250 460 250 {}
N 460 250 460 370 {}
N 460 430 460 500 {}
T {wire estimate} 485 410 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 60 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 620 60 635 60 {}
C {lab_pin.sym} 635 60 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 440 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 440 635 440 {}
C {lab_pin.sym} 635 440 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 620 0 620 30 {}
N 620 470 620 500 {}
N 620 90 620 410 {}
N 580 60 580 440 {}
N 540 250 580 250 {}
C {lab_pin.sym} 540 250 0 0 {name=l21 sig_type=std_logic lab=p1n}
C {sky130_fd_pr/pfet_01v8.sym} 750 60 0 0 {name=M18 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 770 60 785 60 {}
C {lab_pin.sym} 785 60 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 750 440 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 770 440 785 440 {}
C {lab_pin.sym} 785 440 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 770 0 770 30 {}
N 770 470 770 500 {}
N 770 90 770 410 {}
N 730 60 730 440 {}
N 620 250 730 250 {}
N 770 250 810 250 {}
C {lab_pin.sym} 810 250 0 1 {name=l24 sig_type=std_logic lab=P1B}
C {capa.sym} 870 400 0 0 {name=C2 m=1 value=30f}
N 810 250 870 250 {}
N 870 250 870 370 {}
N 870 430 870 500 {}
T {wire estimate} 895 410 0 0 0.18 0.18 {}
N 240 110 240 170 {}
C {lab_pin.sym} 240 170 0 1 {name=l25 sig_type=std_logic lab=p1n}
T {delayed copy P1D, about 3 ns} 1000 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 60 0 0 {name=M20 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1080 60 1095 60 {}
C {lab_pin.sym} 1095 60 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {L 1 for delay} 1105 68 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 440 0 0 {name=M19 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1080 440 1095 440 {}
C {lab_pin.sym} 1095 440 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 1080 0 1080 30 {}
N 1080 470 1080 500 {}
N 1080 90 1080 410 {}
N 1040 60 1040 440 {}
C {sky130_fd_pr/pfet_01v8.sym} 1210 60 0 0 {name=M22 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1230 60 1245 60 {}
C {lab_pin.sym} 1245 60 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1210 440 0 0 {name=M21 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1230 440 1245 440 {}
C {lab_pin.sym} 1245 440 0 1 {name=l29 sig_type=std_logic lab=VSS}
N 1230 0 1230 30 {}
N 1230 470 1230 500 {}
N 1230 90 1230 410 {}
N 1190 60 1190 440 {}
N 1080 250 1190 250 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 60 0 0 {name=M24 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1380 60 1395 60 {}
C {lab_pin.sym} 1395 60 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1360 440 0 0 {name=M23 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1380 440 1395 440 {}
C {lab_pin.sym} 1395 440 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 1380 0 1380 30 {}
N 1380 470 1380 500 {}
N 1380 90 1380 410 {}
N 1340 60 1340 440 {}
N 1230 250 1340 250 {}
C {sky130_fd_pr/pfet_01v8.sym} 1510 60 0 0 {name=M26 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1530 60 1545 60 {}
C {lab_pin.sym} 1545 60 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1510 440 0 0 {name=M25 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1530 440 1545 440 {}
C {lab_pin.sym} 1545 440 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 1530 0 1530 30 {}
N 1530 470 1530 500 {}
N 1530 90 1530 410 {}
N 1490 60 1490 440 {}
N 1380 250 1490 250 {}
N 1000 250 1040 250 {}
C {lab_pin.sym} 1000 250 0 0 {name=l34 sig_type=std_logic lab=p1n}
C {sky130_fd_pr/pfet_01v8.sym} 1660 60 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1680 60 1695 60 {}
C {lab_pin.sym} 1695 60 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {15 fF} 1705 68 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 440 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1680 440 1695 440 {}
C {lab_pin.sym} 1695 440 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 1680 0 1680 30 {}
N 1680 470 1680 500 {}
N 1680 90 1680 410 {}
N 1640 60 1640 440 {}
N 1530 250 1640 250 {}
N 1680 250 1720 250 {}
C {lab_pin.sym} 1720 250 0 1 {name=l37 sig_type=std_logic lab=P1D}
C {capa.sym} 1780 400 0 0 {name=C5 m=1 value=15f}
N 1720 250 1780 250 {}
N 1780 250 1780 370 {}
N 1780 430 1780 500 {}
T {wire estimate} 1805 410 0 0 0.18 0.18 {}
N 1590 250 1590 130 {}
C {lab_pin.sym} 1590 130 0 1 {name=l38 sig_type=std_logic lab=p1dn}
C {sky130_fd_pr/pfet_01v8.sym} 1920 60 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1940 60 1955 60 {}
C {lab_pin.sym} 1955 60 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 440 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1940 440 1955 440 {}
C {lab_pin.sym} 1955 440 0 1 {name=l40 sig_type=std_logic lab=VSS}
N 1940 0 1940 30 {}
N 1940 470 1940 500 {}
N 1940 90 1940 410 {}
N 1900 60 1900 440 {}
N 1860 250 1900 250 {}
C {lab_pin.sym} 1860 250 0 0 {name=l41 sig_type=std_logic lab=p1dn}
C {sky130_fd_pr/pfet_01v8.sym} 2070 60 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2090 60 2105 60 {}
C {lab_pin.sym} 2105 60 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2070 440 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2090 440 2105 440 {}
C {lab_pin.sym} 2105 440 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 2090 0 2090 30 {}
N 2090 470 2090 500 {}
N 2090 90 2090 410 {}
N 2050 60 2050 440 {}
N 1940 250 2050 250 {}
N 2090 250 2130 250 {}
C {lab_pin.sym} 2130 250 0 1 {name=l44 sig_type=std_logic lab=P1DB}
C {capa.sym} 2190 400 0 0 {name=C6 m=1 value=15f}
N 2130 250 2190 250 {}
N 2190 250 2190 370 {}
N 2190 430 2190 500 {}
T {wire estimate} 2215 410 0 0 0.18 0.18 {}
T {feedback delay to the other phase} 2400 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 60 0 0 {name=M34 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2480 60 2495 60 {}
C {lab_pin.sym} 2495 60 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {L 1: sets the non-overlap gap} 2505 68 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 440 0 0 {name=M33 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2480 440 2495 440 {}
C {lab_pin.sym} 2495 440 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 2480 0 2480 30 {}
N 2480 470 2480 500 {}
N 2480 90 2480 410 {}
N 2440 60 2440 440 {}
C {sky130_fd_pr/pfet_01v8.sym} 2610 60 0 0 {name=M36 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2630 60 2645 60 {}
C {lab_pin.sym} 2645 60 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2610 440 0 0 {name=M35 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2630 440 2645 440 {}
C {lab_pin.sym} 2645 440 0 1 {name=l48 sig_type=std_logic lab=VSS}
N 2630 0 2630 30 {}
N 2630 470 2630 500 {}
N 2630 90 2630 410 {}
N 2590 60 2590 440 {}
N 2480 250 2590 250 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 60 0 0 {name=M38 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2780 60 2795 60 {}
C {lab_pin.sym} 2795 60 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2760 440 0 0 {name=M37 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2780 440 2795 440 {}
C {lab_pin.sym} 2795 440 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 2780 0 2780 30 {}
N 2780 470 2780 500 {}
N 2780 90 2780 410 {}
N 2740 60 2740 440 {}
N 2630 250 2740 250 {}
C {sky130_fd_pr/pfet_01v8.sym} 2910 60 0 0 {name=M40 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2930 60 2945 60 {}
C {lab_pin.sym} 2945 60 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2910 440 0 0 {name=M39 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2930 440 2945 440 {}
C {lab_pin.sym} 2945 440 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 2930 0 2930 30 {}
N 2930 470 2930 500 {}
N 2930 90 2930 410 {}
N 2890 60 2890 440 {}
N 2780 250 2890 250 {}
C {sky130_fd_pr/pfet_01v8.sym} 3060 60 0 0 {name=M42 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3080 60 3095 60 {}
C {lab_pin.sym} 3095 60 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3060 440 0 0 {name=M41 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3080 440 3095 440 {}
C {lab_pin.sym} 3095 440 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 3080 0 3080 30 {}
N 3080 470 3080 500 {}
N 3080 90 3080 410 {}
N 3040 60 3040 440 {}
N 2930 250 3040 250 {}
C {sky130_fd_pr/pfet_01v8.sym} 3210 60 0 0 {name=M44 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3230 60 3245 60 {}
C {lab_pin.sym} 3245 60 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3210 440 0 0 {name=M43 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3230 440 3245 440 {}
C {lab_pin.sym} 3245 440 0 1 {name=l56 sig_type=std_logic lab=VSS}
N 3230 0 3230 30 {}
N 3230 470 3230 500 {}
N 3230 90 3230 410 {}
N 3190 60 3190 440 {}
N 3080 250 3190 250 {}
N 2400 250 2440 250 {}
C {lab_pin.sym} 2400 250 0 0 {name=l57 sig_type=std_logic lab=P1DB}
N 3230 250 3270 250 {}
C {lab_pin.sym} 3270 250 0 1 {name=l58 sig_type=std_logic lab=fb1}
T {phase 2: non-overlap gate and drivers} -160 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 760 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 760 35 760 {}
C {lab_pin.sym} 35 760 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 180 760 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 200 760 215 760 {}
C {lab_pin.sym} 215 760 0 1 {name=l60 sig_type=std_logic lab=VDD}
N 20 730 20 700 {}
N 200 730 200 700 {}
N 20 790 20 810 {}
N 200 790 200 810 {}
N 20 810 200 810 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 1040 35 1040 {}
C {lab_pin.sym} 35 1040 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1140 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 1140 35 1140 {}
C {lab_pin.sym} 35 1140 0 1 {name=l62 sig_type=std_logic lab=VSS}
N 20 810 20 1010 {}
N 20 1070 20 1110 {}
N 20 1170 20 1200 {}
N -20 760 -20 1040 {}
N 160 760 130 760 {}
C {lab_pin.sym} 130 760 0 0 {name=l63 sig_type=std_logic lab=fb1}
N -20 1140 -60 1140 {}
C {lab_pin.sym} -60 1140 0 0 {name=l64 sig_type=std_logic lab=fb1}
N -60 900 -20 900 {}
C {lab_pin.sym} -60 900 0 0 {name=l65 sig_type=std_logic lab=ckn}
T {NAND of the clock and the other phase's delayed copy} -140 1185 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 760 0 0 {name=M46 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 360 760 375 760 {}
C {lab_pin.sym} 375 760 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {30 fF of switch gates} 385 768 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1140 0 0 {name=M45 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 360 1140 375 1140 {}
C {lab_pin.sym} 375 1140 0 1 {name=l67 sig_type=std_logic lab=VSS}
N 360 700 360 730 {}
N 360 1170 360 1200 {}
N 360 790 360 1110 {}
N 320 760 320 1140 {}
N 200 810 320 810 {}
N 360 950 400 950 {}
C {lab_pin.sym} 400 950 0 1 {name=l68 sig_type=std_logic lab=P2}
C {capa.sym} 460 1100 0 0 {name=C3 m=1 value=30f}
N 400 950 460 950 {}
N 460 950 460 1070 {}
N 460 1130 460 1200 {}
T {wire estimate} 485 1110 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 760 0 0 {name=M48 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 620 760 635 760 {}
C {lab_pin.sym} 635 760 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1140 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 1140 635 1140 {}
C {lab_pin.sym} 635 1140 0 1 {name=l70 sig_type=std_logic lab=VSS}
N 620 700 620 730 {}
N 620 1170 620 1200 {}
N 620 790 620 1110 {}
N 580 760 580 1140 {}
N 540 950 580 950 {}
C {lab_pin.sym} 540 950 0 0 {name=l71 sig_type=std_logic lab=p2n}
C {sky130_fd_pr/pfet_01v8.sym} 750 760 0 0 {name=M50 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 770 760 785 760 {}
C {lab_pin.sym} 785 760 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 750 1140 0 0 {name=M49 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 770 1140 785 1140 {}
C {lab_pin.sym} 785 1140 0 1 {name=l73 sig_type=std_logic lab=VSS}
N 770 700 770 730 {}
N 770 1170 770 1200 {}
N 770 790 770 1110 {}
N 730 760 730 1140 {}
N 620 950 730 950 {}
N 770 950 810 950 {}
C {lab_pin.sym} 810 950 0 1 {name=l74 sig_type=std_logic lab=P2B}
C {capa.sym} 870 1100 0 0 {name=C4 m=1 value=30f}
N 810 950 870 950 {}
N 870 950 870 1070 {}
N 870 1130 870 1200 {}
T {wire estimate} 895 1110 0 0 0.18 0.18 {}
N 240 810 240 870 {}
C {lab_pin.sym} 240 870 0 1 {name=l75 sig_type=std_logic lab=p2n}
T {delayed copy P2D, about 3 ns} 1000 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 760 0 0 {name=M52 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1080 760 1095 760 {}
C {lab_pin.sym} 1095 760 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {L 1 for delay} 1105 768 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1140 0 0 {name=M51 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1080 1140 1095 1140 {}
C {lab_pin.sym} 1095 1140 0 1 {name=l77 sig_type=std_logic lab=VSS}
N 1080 700 1080 730 {}
N 1080 1170 1080 1200 {}
N 1080 790 1080 1110 {}
N 1040 760 1040 1140 {}
C {sky130_fd_pr/pfet_01v8.sym} 1210 760 0 0 {name=M54 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1230 760 1245 760 {}
C {lab_pin.sym} 1245 760 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1210 1140 0 0 {name=M53 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1230 1140 1245 1140 {}
C {lab_pin.sym} 1245 1140 0 1 {name=l79 sig_type=std_logic lab=VSS}
N 1230 700 1230 730 {}
N 1230 1170 1230 1200 {}
N 1230 790 1230 1110 {}
N 1190 760 1190 1140 {}
N 1080 950 1190 950 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 760 0 0 {name=M56 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1380 760 1395 760 {}
C {lab_pin.sym} 1395 760 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1140 0 0 {name=M55 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1380 1140 1395 1140 {}
C {lab_pin.sym} 1395 1140 0 1 {name=l81 sig_type=std_logic lab=VSS}
N 1380 700 1380 730 {}
N 1380 1170 1380 1200 {}
N 1380 790 1380 1110 {}
N 1340 760 1340 1140 {}
N 1230 950 1340 950 {}
C {sky130_fd_pr/pfet_01v8.sym} 1510 760 0 0 {name=M58 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1530 760 1545 760 {}
C {lab_pin.sym} 1545 760 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1510 1140 0 0 {name=M57 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1530 1140 1545 1140 {}
C {lab_pin.sym} 1545 1140 0 1 {name=l83 sig_type=std_logic lab=VSS}
N 1530 700 1530 730 {}
N 1530 1170 1530 1200 {}
N 1530 790 1530 1110 {}
N 1490 760 1490 1140 {}
N 1380 950 1490 950 {}
N 1000 950 1040 950 {}
C {lab_pin.sym} 1000 950 0 0 {name=l84 sig_type=std_logic lab=p2n}
C {sky130_fd_pr/pfet_01v8.sym} 1660 760 0 0 {name=M60 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1680 760 1695 760 {}
C {lab_pin.sym} 1695 760 0 1 {name=l85 sig_type=std_logic lab=VDD}
T {15 fF} 1705 768 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1140 0 0 {name=M59 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1680 1140 1695 1140 {}
C {lab_pin.sym} 1695 1140 0 1 {name=l86 sig_type=std_logic lab=VSS}
N 1680 700 1680 730 {}
N 1680 1170 1680 1200 {}
N 1680 790 1680 1110 {}
N 1640 760 1640 1140 {}
N 1530 950 1640 950 {}
N 1680 950 1720 950 {}
C {lab_pin.sym} 1720 950 0 1 {name=l87 sig_type=std_logic lab=P2D}
C {capa.sym} 1780 1100 0 0 {name=C7 m=1 value=15f}
N 1720 950 1780 950 {}
N 1780 950 1780 1070 {}
N 1780 1130 1780 1200 {}
T {wire estimate} 1805 1110 0 0 0.18 0.18 {}
N 1590 950 1590 830 {}
C {lab_pin.sym} 1590 830 0 1 {name=l88 sig_type=std_logic lab=p2dn}
C {sky130_fd_pr/pfet_01v8.sym} 1920 760 0 0 {name=M62 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1940 760 1955 760 {}
C {lab_pin.sym} 1955 760 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1140 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1940 1140 1955 1140 {}
C {lab_pin.sym} 1955 1140 0 1 {name=l90 sig_type=std_logic lab=VSS}
N 1940 700 1940 730 {}
N 1940 1170 1940 1200 {}
N 1940 790 1940 1110 {}
N 1900 760 1900 1140 {}
N 1860 950 1900 950 {}
C {lab_pin.sym} 1860 950 0 0 {name=l91 sig_type=std_logic lab=p2dn}
C {sky130_fd_pr/pfet_01v8.sym} 2070 760 0 0 {name=M64 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2090 760 2105 760 {}
C {lab_pin.sym} 2105 760 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2070 1140 0 0 {name=M63 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2090 1140 2105 1140 {}
C {lab_pin.sym} 2105 1140 0 1 {name=l93 sig_type=std_logic lab=VSS}
N 2090 700 2090 730 {}
N 2090 1170 2090 1200 {}
N 2090 790 2090 1110 {}
N 2050 760 2050 1140 {}
N 1940 950 2050 950 {}
N 2090 950 2130 950 {}
C {lab_pin.sym} 2130 950 0 1 {name=l94 sig_type=std_logic lab=P2DB}
C {capa.sym} 2190 1100 0 0 {name=C8 m=1 value=15f}
N 2130 950 2190 950 {}
N 2190 950 2190 1070 {}
N 2190 1130 2190 1200 {}
T {wire estimate} 2215 1110 0 0 0.18 0.18 {}
T {feedback delay to the other phase} 2400 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 760 0 0 {name=M66 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2480 760 2495 760 {}
C {lab_pin.sym} 2495 760 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {L 1: sets the non-overlap gap} 2505 768 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 1140 0 0 {name=M65 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2480 1140 2495 1140 {}
C {lab_pin.sym} 2495 1140 0 1 {name=l96 sig_type=std_logic lab=VSS}
N 2480 700 2480 730 {}
N 2480 1170 2480 1200 {}
N 2480 790 2480 1110 {}
N 2440 760 2440 1140 {}
C {sky130_fd_pr/pfet_01v8.sym} 2610 760 0 0 {name=M68 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2630 760 2645 760 {}
C {lab_pin.sym} 2645 760 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2610 1140 0 0 {name=M67 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2630 1140 2645 1140 {}
C {lab_pin.sym} 2645 1140 0 1 {name=l98 sig_type=std_logic lab=VSS}
N 2630 700 2630 730 {}
N 2630 1170 2630 1200 {}
N 2630 790 2630 1110 {}
N 2590 760 2590 1140 {}
N 2480 950 2590 950 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 760 0 0 {name=M70 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2780 760 2795 760 {}
C {lab_pin.sym} 2795 760 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2760 1140 0 0 {name=M69 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2780 1140 2795 1140 {}
C {lab_pin.sym} 2795 1140 0 1 {name=l100 sig_type=std_logic lab=VSS}
N 2780 700 2780 730 {}
N 2780 1170 2780 1200 {}
N 2780 790 2780 1110 {}
N 2740 760 2740 1140 {}
N 2630 950 2740 950 {}
C {sky130_fd_pr/pfet_01v8.sym} 2910 760 0 0 {name=M72 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2930 760 2945 760 {}
C {lab_pin.sym} 2945 760 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2910 1140 0 0 {name=M71 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2930 1140 2945 1140 {}
C {lab_pin.sym} 2945 1140 0 1 {name=l102 sig_type=std_logic lab=VSS}
N 2930 700 2930 730 {}
N 2930 1170 2930 1200 {}
N 2930 790 2930 1110 {}
N 2890 760 2890 1140 {}
N 2780 950 2890 950 {}
C {sky130_fd_pr/pfet_01v8.sym} 3060 760 0 0 {name=M74 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3080 760 3095 760 {}
C {lab_pin.sym} 3095 760 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3060 1140 0 0 {name=M73 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3080 1140 3095 1140 {}
C {lab_pin.sym} 3095 1140 0 1 {name=l104 sig_type=std_logic lab=VSS}
N 3080 700 3080 730 {}
N 3080 1170 3080 1200 {}
N 3080 790 3080 1110 {}
N 3040 760 3040 1140 {}
N 2930 950 3040 950 {}
C {sky130_fd_pr/pfet_01v8.sym} 3210 760 0 0 {name=M76 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3230 760 3245 760 {}
C {lab_pin.sym} 3245 760 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3210 1140 0 0 {name=M75 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3230 1140 3245 1140 {}
C {lab_pin.sym} 3245 1140 0 1 {name=l106 sig_type=std_logic lab=VSS}
N 3230 700 3230 730 {}
N 3230 1170 3230 1200 {}
N 3230 790 3230 1110 {}
N 3190 760 3190 1140 {}
N 3080 950 3190 950 {}
N 2400 950 2440 950 {}
C {lab_pin.sym} 2400 950 0 0 {name=l107 sig_type=std_logic lab=P2DB}
N 3230 950 3270 950 {}
C {lab_pin.sym} 3270 950 0 1 {name=l108 sig_type=std_logic lab=fb2}
T {clock buffer} -160 1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1460 0 0 {name=M2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 1460 35 1460 {}
C {lab_pin.sym} 35 1460 0 1 {name=l109 sig_type=std_logic lab=VDD}
T {drives both phase gates} 45 1468 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1840 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 1840 35 1840 {}
C {lab_pin.sym} 35 1840 0 1 {name=l110 sig_type=std_logic lab=VSS}
N 20 1400 20 1430 {}
N 20 1870 20 1900 {}
N 20 1490 20 1810 {}
N -20 1460 -20 1840 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 1460 0 0 {name=M4 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 170 1460 185 1460 {}
C {lab_pin.sym} 185 1460 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 150 1840 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 170 1840 185 1840 {}
C {lab_pin.sym} 185 1840 0 1 {name=l112 sig_type=std_logic lab=VSS}
N 170 1400 170 1430 {}
N 170 1870 170 1900 {}
N 170 1490 170 1810 {}
N 130 1460 130 1840 {}
N 20 1650 130 1650 {}
N -60 1650 -20 1650 {}
C {lab_pin.sym} -60 1650 0 0 {name=l113 sig_type=std_logic lab=CLK}
N 170 1650 210 1650 {}
C {lab_pin.sym} 210 1650 0 1 {name=l114 sig_type=std_logic lab=ck}
N 80 1650 80 1530 {}
C {lab_pin.sym} 80 1530 0 1 {name=l115 sig_type=std_logic lab=ckn}
T {DRV: set by fb1, reset by fb2} 440 1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1460 0 0 {name=M79 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 520 1460 535 1460 {}
C {lab_pin.sym} 535 1460 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 680 1460 0 0 {name=M80 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 700 1460 715 1460 {}
C {lab_pin.sym} 715 1460 0 1 {name=l117 sig_type=std_logic lab=VDD}
N 520 1430 520 1400 {}
N 700 1430 700 1400 {}
N 520 1490 520 1510 {}
N 700 1490 700 1510 {}
N 520 1510 700 1510 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1740 0 0 {name=M77 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 520 1740 535 1740 {}
C {lab_pin.sym} 535 1740 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1840 0 0 {name=M78 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 520 1840 535 1840 {}
C {lab_pin.sym} 535 1840 0 1 {name=l119 sig_type=std_logic lab=VSS}
N 520 1510 520 1710 {}
N 520 1770 520 1810 {}
N 520 1870 520 1900 {}
N 480 1460 480 1740 {}
N 660 1460 630 1460 {}
C {lab_pin.sym} 630 1460 0 0 {name=l120 sig_type=std_logic lab=drvb}
N 480 1840 440 1840 {}
C {lab_pin.sym} 440 1840 0 0 {name=l121 sig_type=std_logic lab=drvb}
N 440 1600 480 1600 {}
C {lab_pin.sym} 440 1600 0 0 {name=l122 sig_type=std_logic lab=fb2}
N 700 1510 740 1510 {}
C {lab_pin.sym} 740 1510 0 1 {name=l123 sig_type=std_logic lab=drvq}
C {sky130_fd_pr/pfet_01v8.sym} 860 1460 0 0 {name=M83 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 880 1460 895 1460 {}
C {lab_pin.sym} 895 1460 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1460 0 0 {name=M84 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1060 1460 1075 1460 {}
C {lab_pin.sym} 1075 1460 0 1 {name=l125 sig_type=std_logic lab=VDD}
N 880 1430 880 1400 {}
N 1060 1430 1060 1400 {}
N 880 1490 880 1510 {}
N 1060 1490 1060 1510 {}
N 880 1510 1060 1510 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 1740 0 0 {name=M81 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 880 1740 895 1740 {}
C {lab_pin.sym} 895 1740 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 1840 0 0 {name=M82 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 880 1840 895 1840 {}
C {lab_pin.sym} 895 1840 0 1 {name=l127 sig_type=std_logic lab=VSS}
N 880 1510 880 1710 {}
N 880 1770 880 1810 {}
N 880 1870 880 1900 {}
N 840 1460 840 1740 {}
N 1020 1460 990 1460 {}
C {lab_pin.sym} 990 1460 0 0 {name=l128 sig_type=std_logic lab=drvq}
N 840 1840 800 1840 {}
C {lab_pin.sym} 800 1840 0 0 {name=l129 sig_type=std_logic lab=drvq}
N 800 1600 840 1600 {}
C {lab_pin.sym} 800 1600 0 0 {name=l130 sig_type=std_logic lab=fb1}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1460 0 0 {name=M86 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1220 1460 1235 1460 {}
C {lab_pin.sym} 1235 1460 0 1 {name=l131 sig_type=std_logic lab=VDD}
T {driver input only} 1245 1468 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1840 0 0 {name=M85 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1220 1840 1235 1840 {}
C {lab_pin.sym} 1235 1840 0 1 {name=l132 sig_type=std_logic lab=VSS}
N 1220 1400 1220 1430 {}
N 1220 1870 1220 1900 {}
N 1220 1490 1220 1810 {}
N 1180 1460 1180 1840 {}
N 1060 1510 1180 1510 {}
N 1220 1650 1260 1650 {}
C {lab_pin.sym} 1260 1650 0 1 {name=l133 sig_type=std_logic lab=DRV}
N 1080 1510 1080 1460 {}
C {lab_pin.sym} 1080 1460 0 1 {name=l134 sig_type=std_logic lab=drvb}
T {strobe: from P2D low until fb1 falls, about 3 ns after P1D rises} 1500 1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1460 0 0 {name=M131 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1580 1460 1595 1460 {}
C {lab_pin.sym} 1595 1460 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1740 1460 0 0 {name=M132 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1760 1460 1775 1460 {}
C {lab_pin.sym} 1775 1460 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1460 0 0 {name=M133 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1940 1460 1955 1460 {}
C {lab_pin.sym} 1955 1460 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1460 0 0 {name=M134 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2120 1460 2135 1460 {}
C {lab_pin.sym} 2135 1460 0 1 {name=l138 sig_type=std_logic lab=VDD}
N 1580 1430 1580 1400 {}
N 1760 1430 1760 1400 {}
N 1940 1430 1940 1400 {}
N 2120 1430 2120 1400 {}
N 1580 1490 1580 1510 {}
N 1760 1490 1760 1510 {}
N 1940 1490 1940 1510 {}
N 2120 1490 2120 1510 {}
N 1580 1510 2120 1510 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1540 0 0 {name=M127 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1580 1540 1595 1540 {}
C {lab_pin.sym} 1595 1540 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1640 0 0 {name=M128 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1580 1640 1595 1640 {}
C {lab_pin.sym} 1595 1640 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1740 0 0 {name=M129 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1580 1740 1595 1740 {}
C {lab_pin.sym} 1595 1740 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1840 0 0 {name=M130 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1580 1840 1595 1840 {}
C {lab_pin.sym} 1595 1840 0 1 {name=l142 sig_type=std_logic lab=VSS}
N 1580 1570 1580 1610 {}
N 1580 1670 1580 1710 {}
N 1580 1770 1580 1810 {}
N 1580 1870 1580 1900 {}
N 1540 1460 1540 1540 {}
N 1720 1460 1690 1460 {}
C {lab_pin.sym} 1690 1460 0 0 {name=l143 sig_type=std_logic lab=ck}
N 1540 1640 1500 1640 {}
C {lab_pin.sym} 1500 1640 0 0 {name=l144 sig_type=std_logic lab=ck}
N 1900 1460 1870 1460 {}
C {lab_pin.sym} 1870 1460 0 0 {name=l145 sig_type=std_logic lab=P2DB}
N 1540 1740 1500 1740 {}
C {lab_pin.sym} 1500 1740 0 0 {name=l146 sig_type=std_logic lab=P2DB}
N 2080 1460 2050 1460 {}
C {lab_pin.sym} 2050 1460 0 0 {name=l147 sig_type=std_logic lab=fb1}
N 1540 1840 1500 1840 {}
C {lab_pin.sym} 1500 1840 0 0 {name=l148 sig_type=std_logic lab=fb1}
N 1500 1500 1540 1500 {}
C {lab_pin.sym} 1500 1500 0 0 {name=l149 sig_type=std_logic lab=en}
T {ck stops a second pulse when fb1 rises again at the falling edge} 1500 1885 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1460 0 0 {name=M136 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2220 1460 2235 1460 {}
C {lab_pin.sym} 2235 1460 0 1 {name=l150 sig_type=std_logic lab=VDD}
T {latch tail and precharge} 2245 1468 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1840 0 0 {name=M135 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2220 1840 2235 1840 {}
C {lab_pin.sym} 2235 1840 0 1 {name=l151 sig_type=std_logic lab=VSS}
N 2220 1400 2220 1430 {}
N 2220 1870 2220 1900 {}
N 2220 1490 2220 1810 {}
N 2180 1460 2180 1840 {}
N 2120 1510 2180 1510 {}
N 2220 1650 2260 1650 {}
C {lab_pin.sym} 2260 1650 0 1 {name=l152 sig_type=std_logic lab=STRB}
C {capa.sym} 2320 1800 0 0 {name=C9 m=1 value=15f}
N 2260 1650 2320 1650 {}
N 2320 1650 2320 1770 {}
N 2320 1830 2320 1900 {}
T {wire estimate} 2345 1810 0 0 0.18 0.18 {}
T {clear} 2500 1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 1460 0 0 {name=M126 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2580 1460 2595 1460 {}
C {lab_pin.sym} 2595 1460 0 1 {name=l153 sig_type=std_logic lab=VDD}
T {min size} 2605 1468 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 1840 0 0 {name=M125 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2580 1840 2595 1840 {}
C {lab_pin.sym} 2595 1840 0 1 {name=l154 sig_type=std_logic lab=VSS}
N 2580 1400 2580 1430 {}
N 2580 1870 2580 1900 {}
N 2580 1490 2580 1810 {}
N 2540 1460 2540 1840 {}
N 2500 1650 2540 1650 {}
C {lab_pin.sym} 2500 1650 0 0 {name=l155 sig_type=std_logic lab=en}
N 2580 1650 2620 1650 {}
C {lab_pin.sym} 2620 1650 0 1 {name=l156 sig_type=std_logic lab=CLR}
T {RST registered on the rising edge} -60 2040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2300 1 0 {name=M88 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 0 2320 0 2332 {}
C {lab_pin.sym} 0 2332 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 3 0 {name=M87 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 0 2380 0 2368 {}
C {lab_pin.sym} 0 2368 0 0 {name=l158 sig_type=std_logic lab=VSS}
N -30 2320 -30 2350 {}
N -30 2350 -30 2380 {}
N 30 2320 30 2350 {}
N 30 2350 30 2380 {}
N 0 2280 0 2265 {}
C {lab_pin.sym} 0 2265 0 0 {name=l159 sig_type=std_logic lab=ck}
N 0 2420 0 2435 {}
C {lab_pin.sym} 0 2435 0 0 {name=l160 sig_type=std_logic lab=ckn}
N -70 2350 -30 2350 {}
C {lab_pin.sym} -70 2350 0 0 {name=l161 sig_type=std_logic lab=RST}
C {sky130_fd_pr/pfet_01v8.sym} 120 2160 0 0 {name=M90 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 140 2160 155 2160 {}
C {lab_pin.sym} 155 2160 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 120 2540 0 0 {name=M89 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 140 2540 155 2540 {}
C {lab_pin.sym} 155 2540 0 1 {name=l163 sig_type=std_logic lab=VSS}
N 140 2100 140 2130 {}
N 140 2570 140 2600 {}
N 140 2190 140 2510 {}
N 100 2160 100 2540 {}
N 30 2350 100 2350 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2160 0 0 {name=M92 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 320 2160 335 2160 {}
C {lab_pin.sym} 335 2160 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {weak keeper, L 0.3} 345 2168 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2540 0 0 {name=M91 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 2540 335 2540 {}
C {lab_pin.sym} 335 2540 0 1 {name=l165 sig_type=std_logic lab=VSS}
N 320 2100 320 2130 {}
N 320 2570 320 2600 {}
N 320 2190 320 2510 {}
N 280 2160 280 2540 {}
N 140 2350 280 2350 {}
N 210 2350 210 2480 {}
C {lab_pin.sym} 210 2480 0 1 {name=l166 sig_type=std_logic lab=r_m2}
C {sky130_fd_pr/pfet_01v8.sym} 450 2300 1 0 {name=M94 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 450 2320 450 2332 {}
C {lab_pin.sym} 450 2332 0 0 {name=l167 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 450 2400 3 0 {name=M93 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 450 2380 450 2368 {}
C {lab_pin.sym} 450 2368 0 0 {name=l168 sig_type=std_logic lab=VSS}
N 420 2320 420 2350 {}
N 420 2350 420 2380 {}
N 480 2320 480 2350 {}
N 480 2350 480 2380 {}
N 450 2280 450 2265 {}
C {lab_pin.sym} 450 2265 0 0 {name=l169 sig_type=std_logic lab=ckn}
N 450 2420 450 2435 {}
C {lab_pin.sym} 450 2435 0 0 {name=l170 sig_type=std_logic lab=ck}
N 320 2350 420 2350 {}
N 480 2350 510 2350 {}
C {lab_pin.sym} 510 2350 0 1 {name=l171 sig_type=std_logic lab=r_m1}
N 65 2350 65 2480 {}
C {lab_pin.sym} 65 2480 0 1 {name=l172 sig_type=std_logic lab=r_m1}
C {sky130_fd_pr/pfet_01v8.sym} 620 2300 1 0 {name=M96 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 620 2320 620 2332 {}
C {lab_pin.sym} 620 2332 0 0 {name=l173 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 2400 3 0 {name=M95 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 2380 620 2368 {}
C {lab_pin.sym} 620 2368 0 0 {name=l174 sig_type=std_logic lab=VSS}
N 590 2320 590 2350 {}
N 590 2350 590 2380 {}
N 650 2320 650 2350 {}
N 650 2350 650 2380 {}
N 620 2280 620 2265 {}
C {lab_pin.sym} 620 2265 0 0 {name=l175 sig_type=std_logic lab=ckn}
N 620 2420 620 2435 {}
C {lab_pin.sym} 620 2435 0 0 {name=l176 sig_type=std_logic lab=ck}
N 550 2350 590 2350 {}
C {lab_pin.sym} 550 2350 0 0 {name=l177 sig_type=std_logic lab=r_m2}
C {sky130_fd_pr/pfet_01v8.sym} 740 2160 0 0 {name=M98 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 760 2160 775 2160 {}
C {lab_pin.sym} 775 2160 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 2540 0 0 {name=M97 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 760 2540 775 2540 {}
C {lab_pin.sym} 775 2540 0 1 {name=l179 sig_type=std_logic lab=VSS}
N 760 2100 760 2130 {}
N 760 2570 760 2600 {}
N 760 2190 760 2510 {}
N 720 2160 720 2540 {}
N 650 2350 720 2350 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 2160 0 0 {name=M100 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 940 2160 955 2160 {}
C {lab_pin.sym} 955 2160 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 920 2540 0 0 {name=M99 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 940 2540 955 2540 {}
C {lab_pin.sym} 955 2540 0 1 {name=l181 sig_type=std_logic lab=VSS}
N 940 2100 940 2130 {}
N 940 2570 940 2600 {}
N 940 2190 940 2510 {}
N 900 2160 900 2540 {}
N 760 2350 800 2350 {}
N 800 2350 900 2350 {}
C {sky130_fd_pr/pfet_01v8.sym} 1070 2300 1 0 {name=M102 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1070 2320 1070 2332 {}
C {lab_pin.sym} 1070 2332 0 0 {name=l182 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1070 2400 3 0 {name=M101 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1070 2380 1070 2368 {}
C {lab_pin.sym} 1070 2368 0 0 {name=l183 sig_type=std_logic lab=VSS}
N 1040 2320 1040 2350 {}
N 1040 2350 1040 2380 {}
N 1100 2320 1100 2350 {}
N 1100 2350 1100 2380 {}
N 1070 2280 1070 2265 {}
C {lab_pin.sym} 1070 2265 0 0 {name=l184 sig_type=std_logic lab=ck}
N 1070 2420 1070 2435 {}
C {lab_pin.sym} 1070 2435 0 0 {name=l185 sig_type=std_logic lab=ckn}
N 940 2350 1040 2350 {}
N 1100 2350 1130 2350 {}
C {lab_pin.sym} 1130 2350 0 1 {name=l186 sig_type=std_logic lab=r_s1}
N 685 2350 685 2480 {}
C {lab_pin.sym} 685 2480 0 1 {name=l187 sig_type=std_logic lab=r_s1}
N 800 2350 800 2200 {}
N 800 2200 820 2200 {}
C {lab_pin.sym} 820 2200 0 1 {name=l188 sig_type=std_logic lab=rq}
T {reset drivers} 1340 2040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2160 0 0 {name=M104 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1420 2160 1435 2160 {}
C {lab_pin.sym} 1435 2160 0 1 {name=l189 sig_type=std_logic lab=VDD}
T {20 fF of reset switches} 1445 2168 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2540 0 0 {name=M103 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1420 2540 1435 2540 {}
C {lab_pin.sym} 1435 2540 0 1 {name=l190 sig_type=std_logic lab=VSS}
N 1420 2100 1420 2130 {}
N 1420 2570 1420 2600 {}
N 1420 2190 1420 2510 {}
N 1380 2160 1380 2540 {}
N 1340 2350 1380 2350 {}
C {lab_pin.sym} 1340 2350 0 0 {name=l191 sig_type=std_logic lab=rq}
N 1420 2350 1460 2350 {}
C {lab_pin.sym} 1460 2350 0 1 {name=l192 sig_type=std_logic lab=RSTIB}
C {sky130_fd_pr/pfet_01v8.sym} 1690 2160 0 0 {name=M106 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1710 2160 1725 2160 {}
C {lab_pin.sym} 1725 2160 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1690 2540 0 0 {name=M105 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1710 2540 1725 2540 {}
C {lab_pin.sym} 1725 2540 0 1 {name=l194 sig_type=std_logic lab=VSS}
N 1710 2100 1710 2130 {}
N 1710 2570 1710 2600 {}
N 1710 2190 1710 2510 {}
N 1670 2160 1670 2540 {}
N 1630 2350 1670 2350 {}
C {lab_pin.sym} 1630 2350 0 0 {name=l195 sig_type=std_logic lab=rq}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2160 0 0 {name=M108 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1860 2160 1875 2160 {}
C {lab_pin.sym} 1875 2160 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1840 2540 0 0 {name=M107 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1860 2540 1875 2540 {}
C {lab_pin.sym} 1875 2540 0 1 {name=l197 sig_type=std_logic lab=VSS}
N 1860 2100 1860 2130 {}
N 1860 2570 1860 2600 {}
N 1860 2190 1860 2510 {}
N 1820 2160 1820 2540 {}
N 1710 2350 1820 2350 {}
N 1860 2350 1900 2350 {}
C {lab_pin.sym} 1900 2350 0 1 {name=l198 sig_type=std_logic lab=RSTI}
N 1760 2350 1760 2200 {}
C {lab_pin.sym} 1760 2200 0 1 {name=l199 sig_type=std_logic lab=rqb}
C {capa.sym} 2000 2500 0 0 {name=C10 m=1 value=20f}
N 1900 2350 2000 2350 {}
N 2000 2350 2000 2470 {}
N 2000 2530 2000 2600 {}
T {wire estimate} 2025 2510 0 0 0.18 0.18 {}
C {capa.sym} 1540 2500 0 0 {name=C11 m=1 value=20f}
N 1460 2350 1540 2350 {}
N 1540 2350 1540 2470 {}
N 1540 2530 1540 2600 {}
T {wire estimate} 1565 2510 0 0 0.18 0.18 {}
T {enable registered on the falling edge} 2240 2040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2300 1 0 {name=M110 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2300 2320 2300 2332 {}
C {lab_pin.sym} 2300 2332 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2400 3 0 {name=M109 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2300 2380 2300 2368 {}
C {lab_pin.sym} 2300 2368 0 0 {name=l201 sig_type=std_logic lab=VSS}
N 2270 2320 2270 2350 {}
N 2270 2350 2270 2380 {}
N 2330 2320 2330 2350 {}
N 2330 2350 2330 2380 {}
N 2300 2280 2300 2265 {}
C {lab_pin.sym} 2300 2265 0 0 {name=l202 sig_type=std_logic lab=ckn}
N 2300 2420 2300 2435 {}
C {lab_pin.sym} 2300 2435 0 0 {name=l203 sig_type=std_logic lab=ck}
N 2230 2350 2270 2350 {}
C {lab_pin.sym} 2230 2350 0 0 {name=l204 sig_type=std_logic lab=rqb}
C {sky130_fd_pr/pfet_01v8.sym} 2420 2160 0 0 {name=M112 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2440 2160 2455 2160 {}
C {lab_pin.sym} 2455 2160 0 1 {name=l205 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2420 2540 0 0 {name=M111 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2440 2540 2455 2540 {}
C {lab_pin.sym} 2455 2540 0 1 {name=l206 sig_type=std_logic lab=VSS}
N 2440 2100 2440 2130 {}
N 2440 2570 2440 2600 {}
N 2440 2190 2440 2510 {}
N 2400 2160 2400 2540 {}
N 2330 2350 2400 2350 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 2160 0 0 {name=M114 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2620 2160 2635 2160 {}
C {lab_pin.sym} 2635 2160 0 1 {name=l207 sig_type=std_logic lab=VDD}
T {weak keeper, L 0.3} 2645 2168 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2540 0 0 {name=M113 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2620 2540 2635 2540 {}
C {lab_pin.sym} 2635 2540 0 1 {name=l208 sig_type=std_logic lab=VSS}
N 2620 2100 2620 2130 {}
N 2620 2570 2620 2600 {}
N 2620 2190 2620 2510 {}
N 2580 2160 2580 2540 {}
N 2440 2350 2580 2350 {}
N 2510 2350 2510 2480 {}
C {lab_pin.sym} 2510 2480 0 1 {name=l209 sig_type=std_logic lab=e_m2}
C {sky130_fd_pr/pfet_01v8.sym} 2750 2300 1 0 {name=M116 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2750 2320 2750 2332 {}
C {lab_pin.sym} 2750 2332 0 0 {name=l210 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2750 2400 3 0 {name=M115 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2750 2380 2750 2368 {}
C {lab_pin.sym} 2750 2368 0 0 {name=l211 sig_type=std_logic lab=VSS}
N 2720 2320 2720 2350 {}
N 2720 2350 2720 2380 {}
N 2780 2320 2780 2350 {}
N 2780 2350 2780 2380 {}
N 2750 2280 2750 2265 {}
C {lab_pin.sym} 2750 2265 0 0 {name=l212 sig_type=std_logic lab=ck}
N 2750 2420 2750 2435 {}
C {lab_pin.sym} 2750 2435 0 0 {name=l213 sig_type=std_logic lab=ckn}
N 2620 2350 2720 2350 {}
N 2780 2350 2810 2350 {}
C {lab_pin.sym} 2810 2350 0 1 {name=l214 sig_type=std_logic lab=e_m1}
N 2365 2350 2365 2480 {}
C {lab_pin.sym} 2365 2480 0 1 {name=l215 sig_type=std_logic lab=e_m1}
C {sky130_fd_pr/pfet_01v8.sym} 2920 2300 1 0 {name=M118 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2920 2320 2920 2332 {}
C {lab_pin.sym} 2920 2332 0 0 {name=l216 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2920 2400 3 0 {name=M117 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2920 2380 2920 2368 {}
C {lab_pin.sym} 2920 2368 0 0 {name=l217 sig_type=std_logic lab=VSS}
N 2890 2320 2890 2350 {}
N 2890 2350 2890 2380 {}
N 2950 2320 2950 2350 {}
N 2950 2350 2950 2380 {}
N 2920 2280 2920 2265 {}
C {lab_pin.sym} 2920 2265 0 0 {name=l218 sig_type=std_logic lab=ck}
N 2920 2420 2920 2435 {}
C {lab_pin.sym} 2920 2435 0 0 {name=l219 sig_type=std_logic lab=ckn}
N 2850 2350 2890 2350 {}
C {lab_pin.sym} 2850 2350 0 0 {name=l220 sig_type=std_logic lab=e_m2}
C {sky130_fd_pr/pfet_01v8.sym} 3040 2160 0 0 {name=M120 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3060 2160 3075 2160 {}
C {lab_pin.sym} 3075 2160 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3040 2540 0 0 {name=M119 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3060 2540 3075 2540 {}
C {lab_pin.sym} 3075 2540 0 1 {name=l222 sig_type=std_logic lab=VSS}
N 3060 2100 3060 2130 {}
N 3060 2570 3060 2600 {}
N 3060 2190 3060 2510 {}
N 3020 2160 3020 2540 {}
N 2950 2350 3020 2350 {}
C {sky130_fd_pr/pfet_01v8.sym} 3220 2160 0 0 {name=M122 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3240 2160 3255 2160 {}
C {lab_pin.sym} 3255 2160 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3220 2540 0 0 {name=M121 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3240 2540 3255 2540 {}
C {lab_pin.sym} 3255 2540 0 1 {name=l224 sig_type=std_logic lab=VSS}
N 3240 2100 3240 2130 {}
N 3240 2570 3240 2600 {}
N 3240 2190 3240 2510 {}
N 3200 2160 3200 2540 {}
N 3060 2350 3100 2350 {}
N 3100 2350 3200 2350 {}
C {sky130_fd_pr/pfet_01v8.sym} 3370 2300 1 0 {name=M124 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3370 2320 3370 2332 {}
C {lab_pin.sym} 3370 2332 0 0 {name=l225 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3370 2400 3 0 {name=M123 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3370 2380 3370 2368 {}
C {lab_pin.sym} 3370 2368 0 0 {name=l226 sig_type=std_logic lab=VSS}
N 3340 2320 3340 2350 {}
N 3340 2350 3340 2380 {}
N 3400 2320 3400 2350 {}
N 3400 2350 3400 2380 {}
N 3370 2280 3370 2265 {}
C {lab_pin.sym} 3370 2265 0 0 {name=l227 sig_type=std_logic lab=ckn}
N 3370 2420 3370 2435 {}
C {lab_pin.sym} 3370 2435 0 0 {name=l228 sig_type=std_logic lab=ck}
N 3240 2350 3340 2350 {}
N 3400 2350 3430 2350 {}
C {lab_pin.sym} 3430 2350 0 1 {name=l229 sig_type=std_logic lab=e_s1}
N 2985 2350 2985 2480 {}
C {lab_pin.sym} 2985 2480 0 1 {name=l230 sig_type=std_logic lab=e_s1}
N 3100 2350 3100 2200 {}
N 3100 2200 3120 2200 {}
C {lab_pin.sym} 3120 2200 0 1 {name=l231 sig_type=std_logic lab=en}
