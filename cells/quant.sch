v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 120 0 0 {name=p4 lab=INN}
C {ipin.sym} -600 160 0 0 {name=p5 lab=STRB}
C {ipin.sym} -600 200 0 0 {name=p6 lab=CLR}
C {opin.sym} -600 240 0 0 {name=p7 lab=BS}
T {StrongARM latch} -40 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=STRB}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=VSS}
T {tail switch, fast start} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=M2 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l12 lab=xp}
C {lab_pin.sym} 400 0 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 440 30 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 440 0 0 1 {name=l15 lab=VSS}
T {small pair, about 1 fC kick, lvt for 0.81 V CM} 400 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 0 0 0 {name=M3 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l16 lab=xn}
C {lab_pin.sym} 820 0 0 0 {name=l17 lab=INN}
C {lab_pin.sym} 860 30 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 860 0 0 1 {name=l19 lab=VSS}
T {small pair, about 1 fC kick, lvt for 0.81 V CM} 820 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l20 lab=outp}
C {lab_pin.sym} 1240 0 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 1280 30 0 1 {name=l22 lab=xp}
C {lab_pin.sym} 1280 0 0 1 {name=l23 lab=VSS}
T {regeneration} 1240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l24 lab=outn}
C {lab_pin.sym} 1660 0 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 1700 30 0 1 {name=l26 lab=xn}
C {lab_pin.sym} 1700 0 0 1 {name=l27 lab=VSS}
T {regeneration} 1660 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l28 lab=outp}
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 2120 -30 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 2120 0 0 1 {name=l31 lab=VDD}
T {regeneration} 2080 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 30 0 1 {name=l32 lab=outn}
C {lab_pin.sym} 2500 0 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 2540 -30 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 2540 0 0 1 {name=l35 lab=VDD}
T {regeneration} 2500 45 0 0 0.2 0.2 {}
T {precharge} -40 140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l36 lab=outp}
C {lab_pin.sym} -20 260 0 0 {name=l37 lab=STRB}
C {lab_pin.sym} 20 230 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l39 lab=VDD}
T {precharge in 1 ns} -20 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l40 lab=outn}
C {lab_pin.sym} 400 260 0 0 {name=l41 lab=STRB}
C {lab_pin.sym} 440 230 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 440 260 0 1 {name=l43 lab=VDD}
T {precharge in 1 ns} 400 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 260 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l44 lab=xp}
C {lab_pin.sym} 820 260 0 0 {name=l45 lab=STRB}
C {lab_pin.sym} 860 230 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 860 260 0 1 {name=l47 lab=VDD}
T {precharge, min size} 820 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 260 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l48 lab=xn}
C {lab_pin.sym} 1240 260 0 0 {name=l49 lab=STRB}
C {lab_pin.sym} 1280 230 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1280 260 0 1 {name=l51 lab=VDD}
T {precharge, min size} 1240 305 0 0 0.2 0.2 {}
T {output buffers} -40 400 0 0 0.4 0.4 {}
T {Inverters keep the SR latch off the latch nodes, otherwise its old state wins small inputs} -40 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l52 lab=sp}
C {lab_pin.sym} -20 520 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 20 550 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l55 lab=VSS}
T {min size, same on both sides} -20 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 520 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 550 0 1 {name=l56 lab=sp}
C {lab_pin.sym} 400 520 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 440 490 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 440 520 0 1 {name=l59 lab=VDD}
T {min size, same on both sides} 400 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l60 lab=sn}
C {lab_pin.sym} 820 520 0 0 {name=l61 lab=outn}
C {lab_pin.sym} 860 550 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 860 520 0 1 {name=l63 lab=VSS}
T {min size, same on both sides} 820 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 520 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 550 0 1 {name=l64 lab=sn}
C {lab_pin.sym} 1240 520 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 1280 490 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1280 520 0 1 {name=l67 lab=VDD}
T {min size, same on both sides} 1240 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 520 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l68 lab=spb}
C {lab_pin.sym} 1660 520 0 0 {name=l69 lab=sp}
C {lab_pin.sym} 1700 550 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1700 520 0 1 {name=l71 lab=VSS}
T {min size} 1660 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 520 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 550 0 1 {name=l72 lab=spb}
C {lab_pin.sym} 2080 520 0 0 {name=l73 lab=sp}
C {lab_pin.sym} 2120 490 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 2120 520 0 1 {name=l75 lab=VDD}
T {min size} 2080 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 520 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 490 0 1 {name=l76 lab=snb}
C {lab_pin.sym} 2500 520 0 0 {name=l77 lab=sn}
C {lab_pin.sym} 2540 550 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 2540 520 0 1 {name=l79 lab=VSS}
T {min size} 2500 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 520 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 550 0 1 {name=l80 lab=snb}
C {lab_pin.sym} 2920 520 0 0 {name=l81 lab=sn}
C {lab_pin.sym} 2960 490 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 2960 520 0 1 {name=l83 lab=VDD}
T {min size} 2920 565 0 0 0.2 0.2 {}
T {SR latch with clear} -40 660 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l84 lab=q}
C {lab_pin.sym} -20 780 0 0 {name=l85 lab=spb}
C {lab_pin.sym} 20 810 0 1 {name=l86 lab=q_n0}
C {lab_pin.sym} 20 780 0 1 {name=l87 lab=VSS}
T {two-high stack} -20 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 780 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l88 lab=q_n0}
C {lab_pin.sym} 400 780 0 0 {name=l89 lab=qb}
C {lab_pin.sym} 440 810 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 440 780 0 1 {name=l91 lab=VSS}
T {two-high stack} 400 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 780 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l92 lab=q}
C {lab_pin.sym} 820 780 0 0 {name=l93 lab=spb}
C {lab_pin.sym} 860 750 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 860 780 0 1 {name=l95 lab=VDD}
T {two-high stack} 820 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 780 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 810 0 1 {name=l96 lab=q}
C {lab_pin.sym} 1240 780 0 0 {name=l97 lab=qb}
C {lab_pin.sym} 1280 750 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 1280 780 0 1 {name=l99 lab=VDD}
T {two-high stack} 1240 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 780 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=l100 lab=qb}
C {lab_pin.sym} 1660 780 0 0 {name=l101 lab=snb}
C {lab_pin.sym} 1700 810 0 1 {name=l102 lab=qb_n0}
C {lab_pin.sym} 1700 780 0 1 {name=l103 lab=VSS}
T {three-high stack} 1660 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 780 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l104 lab=qb_n0}
C {lab_pin.sym} 2080 780 0 0 {name=l105 lab=q}
C {lab_pin.sym} 2120 810 0 1 {name=l106 lab=qb_n1}
C {lab_pin.sym} 2120 780 0 1 {name=l107 lab=VSS}
T {three-high stack} 2080 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 780 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 750 0 1 {name=l108 lab=qb_n1}
C {lab_pin.sym} 2500 780 0 0 {name=l109 lab=clrb}
C {lab_pin.sym} 2540 810 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 2540 780 0 1 {name=l111 lab=VSS}
T {three-high stack} 2500 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 780 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 810 0 1 {name=l112 lab=qb}
C {lab_pin.sym} 2920 780 0 0 {name=l113 lab=snb}
C {lab_pin.sym} 2960 750 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 2960 780 0 1 {name=l115 lab=VDD}
T {three-high stack} 2920 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 780 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 810 0 1 {name=l116 lab=qb}
C {lab_pin.sym} 3340 780 0 0 {name=l117 lab=q}
C {lab_pin.sym} 3380 750 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 3380 780 0 1 {name=l119 lab=VDD}
T {three-high stack} 3340 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3780 780 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3800 810 0 1 {name=l120 lab=qb}
C {lab_pin.sym} 3760 780 0 0 {name=l121 lab=clrb}
C {lab_pin.sym} 3800 750 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 3800 780 0 1 {name=l123 lab=VDD}
T {three-high stack} 3760 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 780 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 750 0 1 {name=l124 lab=clrb}
C {lab_pin.sym} 4180 780 0 0 {name=l125 lab=CLR}
C {lab_pin.sym} 4220 810 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 4220 780 0 1 {name=l127 lab=VSS}
T {min size} 4180 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4620 780 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4640 810 0 1 {name=l128 lab=clrb}
C {lab_pin.sym} 4600 780 0 0 {name=l129 lab=CLR}
C {lab_pin.sym} 4640 750 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 4640 780 0 1 {name=l131 lab=VDD}
T {min size} 4600 825 0 0 0.2 0.2 {}
T {BS buffer} -40 920 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l132 lab=bsn}
C {lab_pin.sym} -20 1040 0 0 {name=l133 lab=q}
C {lab_pin.sym} 20 1070 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=l135 lab=VSS}
T {min size} -20 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1040 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1070 0 1 {name=l136 lab=bsn}
C {lab_pin.sym} 400 1040 0 0 {name=l137 lab=q}
C {lab_pin.sym} 440 1010 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 440 1040 0 1 {name=l139 lab=VDD}
T {min size} 400 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l140 lab=BS}
C {lab_pin.sym} 820 1040 0 0 {name=l141 lab=bsn}
C {lab_pin.sym} 860 1070 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 860 1040 0 1 {name=l143 lab=VSS}
T {50 fF under 1 ns} 820 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1040 0 0 {name=M35 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 1 {name=l144 lab=BS}
C {lab_pin.sym} 1240 1040 0 0 {name=l145 lab=bsn}
C {lab_pin.sym} 1280 1010 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} 1280 1040 0 1 {name=l147 lab=VDD}
T {50 fF under 1 ns} 1240 1085 0 0 0.2 0.2 {}
C {capa.sym} 1680 1040 0 0 {name=C1 m=1 value=20f}
C {lab_pin.sym} 1680 1010 0 1 {name=l148 lab=BS}
C {lab_pin.sym} 1680 1070 0 1 {name=l149 lab=VSS}
T {wire estimate} 1660 1085 0 0 0.2 0.2 {}
