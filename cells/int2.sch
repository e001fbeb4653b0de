v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=VCM}
C {ipin.sym} -200 120 0 0 {name=p4 lab=Y1}
C {opin.sym} -200 160 0 0 {name=p5 lab=SUM}
C {ipin.sym} -200 200 0 0 {name=p6 lab=P1}
C {ipin.sym} -200 240 0 0 {name=p7 lab=P1B}
C {ipin.sym} -200 280 0 0 {name=p8 lab=P1D}
C {ipin.sym} -200 320 0 0 {name=p9 lab=P1DB}
C {ipin.sym} -200 360 0 0 {name=p10 lab=P2}
C {ipin.sym} -200 400 0 0 {name=p11 lab=P2B}
C {ipin.sym} -200 440 0 0 {name=p12 lab=P2D}
C {ipin.sym} -200 480 0 0 {name=p13 lab=P2DB}
C {ipin.sym} -200 520 0 0 {name=p14 lab=RSTI}
C {ipin.sym} -200 560 0 0 {name=p15 lab=RSTIB}
C {ipin.sym} -200 600 0 0 {name=p16 lab=VBP}
C {ipin.sym} -200 640 0 0 {name=p17 lab=VBPC}
C {ipin.sym} -200 680 0 0 {name=p18 lab=VBN}
C {ipin.sym} -200 720 0 0 {name=p19 lab=VBNC}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MLEG L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=TB}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=VSS}
T {tail bias leg, 5 uA} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=MTD L=1 W=8.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 30 0 1 {name=l5 lab=TB}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=TB}
C {lab_pin.sym} 580 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=VDD}
T {tail mirror diode, low Vov for headroom} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 0 0 0 {name=MTAIL L=1 W=34 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 30 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 800 0 0 0 {name=l10 lab=TB}
C {lab_pin.sym} 840 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 840 0 0 1 {name=l12 lab=VDD}
T {20 uA} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 0 0 0 {name=MINA L=1 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 30 0 1 {name=l13 lab=FA}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=VCM}
C {lab_pin.sym} 1100 -30 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=TAIL}
T {10 uA each, own well} 1120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 0 0 0 {name=MINB L=1 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 30 0 1 {name=l17 lab=FB}
C {lab_pin.sym} 1320 0 0 0 {name=l18 lab=VG}
C {lab_pin.sym} 1360 -30 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 1360 0 0 1 {name=l20 lab=TAIL}
T {10 uA each, own well} 1380 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MSINKA L=2 W=2.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=FA}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=VSS}
T {17 uA, long for ro} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 0 0 0 {name=MSINKB L=2 W=2.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 -30 0 1 {name=l25 lab=FB}
C {lab_pin.sym} 1840 0 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 1880 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1880 0 0 1 {name=l28 lab=VSS}
T {17 uA, long for ro} 1900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 0 0 0 {name=MNCA L=2 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 -30 0 1 {name=l29 lab=MIR}
C {lab_pin.sym} 2100 0 0 0 {name=l30 lab=VBNC}
C {lab_pin.sym} 2140 30 0 1 {name=l31 lab=FA}
C {lab_pin.sym} 2140 0 0 1 {name=l32 lab=VSS}
T {7 uA branch} 2160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=MNCB L=2 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 190 0 1 {name=l33 lab=Y2}
C {lab_pin.sym} 280 220 0 0 {name=l34 lab=VBNC}
C {lab_pin.sym} 320 250 0 1 {name=l35 lab=FB}
C {lab_pin.sym} 320 220 0 1 {name=l36 lab=VSS}
T {7 uA branch} 340 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 220 0 0 {name=MPCA L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 250 0 1 {name=l37 lab=MIR}
C {lab_pin.sym} 540 220 0 0 {name=l38 lab=VBPC}
C {lab_pin.sym} 580 190 0 1 {name=l39 lab=PA}
C {lab_pin.sym} 580 220 0 1 {name=l40 lab=VDD}
T {7 uA branch} 600 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 220 0 0 {name=MPCB L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 250 0 1 {name=l41 lab=Y2}
C {lab_pin.sym} 800 220 0 0 {name=l42 lab=VBPC}
C {lab_pin.sym} 840 190 0 1 {name=l43 lab=PB}
C {lab_pin.sym} 840 220 0 1 {name=l44 lab=VDD}
T {7 uA branch} 860 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 220 0 0 {name=MTOPA L=2 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 250 0 1 {name=l45 lab=PA}
C {lab_pin.sym} 1060 220 0 0 {name=l46 lab=MIR}
C {lab_pin.sym} 1100 190 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1100 220 0 1 {name=l48 lab=VDD}
T {LVT mirror for swing} 1120 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 220 0 0 {name=MTOPB L=2 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 250 0 1 {name=l49 lab=PB}
C {lab_pin.sym} 1320 220 0 0 {name=l50 lab=MIR}
C {lab_pin.sym} 1360 190 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1360 220 0 1 {name=l52 lab=VDD}
T {LVT mirror for swing} 1380 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 220 0 0 {name=CC model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 190 0 1 {name=l53 lab=Y2}
C {lab_pin.sym} 1600 250 0 1 {name=l54 lab=VSS}
T {1 pF, sets loop UGF near 20 MHz} 1640 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 220 0 0 {name=CS model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1860 190 0 1 {name=l55 lab=CSR}
C {lab_pin.sym} 1860 250 0 1 {name=l56 lab=CSL}
T {Cs 200 fF} 1900 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 220 0 0 {name=CI model=cap_mim_m3_1 W=13.99 L=13.99 MF=1 spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l57 lab=VG}
C {lab_pin.sym} 2120 250 0 1 {name=l58 lab=Y2}
T {Ci 400 fF, y2 within 0.25 V} 2160 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 440 0 0 {name=SSAN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 410 0 1 {name=l59 lab=CSL}
C {lab_pin.sym} 280 440 0 0 {name=l60 lab=P2D}
C {lab_pin.sym} 320 470 0 1 {name=l61 lab=Y1}
C {lab_pin.sym} 320 440 0 1 {name=l62 lab=VSS}
T {samples y1} 340 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 440 0 0 {name=SSAP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 470 0 1 {name=l63 lab=CSL}
C {lab_pin.sym} 540 440 0 0 {name=l64 lab=P2DB}
C {lab_pin.sym} 580 410 0 1 {name=l65 lab=Y1}
C {lab_pin.sym} 580 440 0 1 {name=l66 lab=VDD}
T {samples y1} 600 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 440 0 0 {name=SSBN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 410 0 1 {name=l67 lab=CSR}
C {lab_pin.sym} 800 440 0 0 {name=l68 lab=P2}
C {lab_pin.sym} 840 470 0 1 {name=l69 lab=VCM}
C {lab_pin.sym} 840 440 0 1 {name=l70 lab=VSS}
T {bottom plate, opens first} 860 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 440 0 0 {name=SSBP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 470 0 1 {name=l71 lab=CSR}
C {lab_pin.sym} 1060 440 0 0 {name=l72 lab=P2B}
C {lab_pin.sym} 1100 410 0 1 {name=l73 lab=VCM}
C {lab_pin.sym} 1100 440 0 1 {name=l74 lab=VDD}
T {bottom plate, opens first} 1120 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 440 0 0 {name=SSCN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 410 0 1 {name=l75 lab=CSL}
C {lab_pin.sym} 1320 440 0 0 {name=l76 lab=P1D}
C {lab_pin.sym} 1360 470 0 1 {name=l77 lab=VCM}
C {lab_pin.sym} 1360 440 0 1 {name=l78 lab=VSS}
T {small, 200 fF to VCM} 1380 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 440 0 0 {name=SSCP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 470 0 1 {name=l79 lab=CSL}
C {lab_pin.sym} 1580 440 0 0 {name=l80 lab=P1DB}
C {lab_pin.sym} 1620 410 0 1 {name=l81 lab=VCM}
C {lab_pin.sym} 1620 440 0 1 {name=l82 lab=VDD}
T {small, 200 fF to VCM} 1640 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 440 0 0 {name=SSDN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 410 0 1 {name=l83 lab=CSR}
C {lab_pin.sym} 1840 440 0 0 {name=l84 lab=P1}
C {lab_pin.sym} 1880 470 0 1 {name=l85 lab=VG}
C {lab_pin.sym} 1880 440 0 1 {name=l86 lab=VSS}
T {small, Cs into VG} 1900 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 440 0 0 {name=SSDP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 470 0 1 {name=l87 lab=CSR}
C {lab_pin.sym} 2100 440 0 0 {name=l88 lab=P1B}
C {lab_pin.sym} 2140 410 0 1 {name=l89 lab=VG}
C {lab_pin.sym} 2140 440 0 1 {name=l90 lab=VDD}
T {small, Cs into VG} 2160 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 660 0 0 {name=SRN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 630 0 1 {name=l91 lab=VG}
C {lab_pin.sym} 280 660 0 0 {name=l92 lab=RSTI}
C {lab_pin.sym} 320 690 0 1 {name=l93 lab=Y2}
C {lab_pin.sym} 320 660 0 1 {name=l94 lab=VSS}
T {reset} 340 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 660 0 0 {name=SRP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 690 0 1 {name=l95 lab=VG}
C {lab_pin.sym} 540 660 0 0 {name=l96 lab=RSTIB}
C {lab_pin.sym} 580 630 0 1 {name=l97 lab=Y2}
C {lab_pin.sym} 580 660 0 1 {name=l98 lab=VDD}
T {reset} 600 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 660 0 0 {name=C1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l99 lab=SUM}
C {lab_pin.sym} 820 690 0 1 {name=l100 lab=C1B}
T {200 fF, c = C1 Ci / (C2 Cs) = 2} 860 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 660 0 0 {name=C2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 630 0 1 {name=l101 lab=SUM}
C {lab_pin.sym} 1080 690 0 1 {name=l102 lab=C2B}
T {200 fF} 1120 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 660 0 0 {name=SSEN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 630 0 1 {name=l103 lab=C1B}
C {lab_pin.sym} 1320 660 0 0 {name=l104 lab=P2}
C {lab_pin.sym} 1360 690 0 1 {name=l105 lab=Y1}
C {lab_pin.sym} 1360 660 0 1 {name=l106 lab=VSS}
T {freezes SUM when phase 2 ends} 1380 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 660 0 0 {name=SSEP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 690 0 1 {name=l107 lab=C1B}
C {lab_pin.sym} 1580 660 0 0 {name=l108 lab=P2B}
C {lab_pin.sym} 1620 630 0 1 {name=l109 lab=Y1}
C {lab_pin.sym} 1620 660 0 1 {name=l110 lab=VDD}
T {freezes SUM when phase 2 ends} 1640 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 660 0 0 {name=SSFN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 630 0 1 {name=l111 lab=C1B}
C {lab_pin.sym} 1840 660 0 0 {name=l112 lab=P1D}
C {lab_pin.sym} 1880 690 0 1 {name=l113 lab=VCM}
C {lab_pin.sym} 1880 660 0 1 {name=l114 lab=VSS}
T {small, 200 fF to VCM} 1900 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 660 0 0 {name=SSFP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 690 0 1 {name=l115 lab=C1B}
C {lab_pin.sym} 2100 660 0 0 {name=l116 lab=P1DB}
C {lab_pin.sym} 2140 630 0 1 {name=l117 lab=VCM}
C {lab_pin.sym} 2140 660 0 1 {name=l118 lab=VDD}
T {small, 200 fF to VCM} 2160 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 880 0 0 {name=SSGN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 850 0 1 {name=l119 lab=C2B}
C {lab_pin.sym} 280 880 0 0 {name=l120 lab=P2}
C {lab_pin.sym} 320 910 0 1 {name=l121 lab=Y2}
C {lab_pin.sym} 320 880 0 1 {name=l122 lab=VSS}
T {small, C2 onto Y2} 340 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 880 0 0 {name=SSGP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 910 0 1 {name=l123 lab=C2B}
C {lab_pin.sym} 540 880 0 0 {name=l124 lab=P2B}
C {lab_pin.sym} 580 850 0 1 {name=l125 lab=Y2}
C {lab_pin.sym} 580 880 0 1 {name=l126 lab=VDD}
T {small, C2 onto Y2} 600 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 880 0 0 {name=SSHN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 850 0 1 {name=l127 lab=C2B}
C {lab_pin.sym} 800 880 0 0 {name=l128 lab=P1D}
C {lab_pin.sym} 840 910 0 1 {name=l129 lab=VCM}
C {lab_pin.sym} 840 880 0 1 {name=l130 lab=VSS}
T {small, 200 fF to VCM} 860 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 880 0 0 {name=SSHP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 910 0 1 {name=l131 lab=C2B}
C {lab_pin.sym} 1060 880 0 0 {name=l132 lab=P1DB}
C {lab_pin.sym} 1100 850 0 1 {name=l133 lab=VCM}
C {lab_pin.sym} 1100 880 0 1 {name=l134 lab=VDD}
T {small, 200 fF to VCM} 1120 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 880 0 0 {name=SSIN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 850 0 1 {name=l135 lab=SUM}
C {lab_pin.sym} 1320 880 0 0 {name=l136 lab=P1}
C {lab_pin.sym} 1360 910 0 1 {name=l137 lab=VCM}
C {lab_pin.sym} 1360 880 0 1 {name=l138 lab=VSS}
T {resets SUM, opens first} 1380 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 880 0 0 {name=SSIP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 910 0 1 {name=l139 lab=SUM}
C {lab_pin.sym} 1580 880 0 0 {name=l140 lab=P1B}
C {lab_pin.sym} 1620 850 0 1 {name=l141 lab=VCM}
C {lab_pin.sym} 1620 880 0 1 {name=l142 lab=VDD}
T {resets SUM, opens first} 1640 920 0 0 0.2 0.2 {}
C {capa.sym} 1860 880 0 0 {name=CW1 m=1 value=20f footprint=1206 device="wire"}
C {lab_pin.sym} 1860 850 0 1 {name=l143 lab=SUM}
C {lab_pin.sym} 1860 910 0 1 {name=l144 lab=VSS}
T {wire estimate} 1900 920 0 0 0.2 0.2 {}
C {capa.sym} 2120 880 0 0 {name=CW2 m=1 value=20f footprint=1206 device="wire"}
C {lab_pin.sym} 2120 850 0 1 {name=l145 lab=Y2}
C {lab_pin.sym} 2120 910 0 1 {name=l146 lab=VSS}
T {wire estimate} 2160 920 0 0 0.2 0.2 {}
C {capa.sym} 300 1100 0 0 {name=CW3 m=1 value=10f footprint=1206 device="wire"}
C {lab_pin.sym} 300 1070 0 1 {name=l147 lab=P1}
C {lab_pin.sym} 300 1130 0 1 {name=l148 lab=VSS}
T {wire estimate} 340 1140 0 0 0.2 0.2 {}
C {capa.sym} 560 1100 0 0 {name=CW4 m=1 value=10f footprint=1206 device="wire"}
C {lab_pin.sym} 560 1070 0 1 {name=l149 lab=P1B}
C {lab_pin.sym} 560 1130 0 1 {name=l150 lab=VSS}
T {wire estimate} 600 1140 0 0 0.2 0.2 {}
C {capa.sym} 820 1100 0 0 {name=CW5 m=1 value=10f footprint=1206 device="wire"}
C {lab_pin.sym} 820 1070 0 1 {name=l151 lab=P1D}
C {lab_pin.sym} 820 1130 0 1 {name=l152 lab=VSS}
T {wire estimate} 860 1140 0 0 0.2 0.2 {}
C {capa.sym} 1080 1100 0 0 {name=CW6 m=1 value=10f footprint=1206 device="wire"}
C {lab_pin.sym} 1080 1070 0 1 {name=l153 lab=P1DB}
C {lab_pin.sym} 1080 1130 0 1 {name=l154 lab=VSS}
T {wire estimate} 1120 1140 0 0 0.2 0.2 {}
C {capa.sym} 1340 1100 0 0 {name=CW7 m=1 value=10f footprint=1206 device="wire"}
C {lab_pin.sym} 1340 1070 0 1 {name=l155 lab=P2}
C {lab_pin.sym} 1340 1130 0 1 {name=l156 lab=VSS}
T {wire estimate} 1380 1140 0 0 0.2 0.2 {}
C {capa.sym} 1600 1100 0 0 {name=CW8 m=1 value=10f footprint=1206 device="wire"}
C {lab_pin.sym} 1600 1070 0 1 {name=l157 lab=P2B}
C {lab_pin.sym} 1600 1130 0 1 {name=l158 lab=VSS}
T {wire estimate} 1640 1140 0 0 0.2 0.2 {}
C {capa.sym} 1860 1100 0 0 {name=CW9 m=1 value=10f footprint=1206 device="wire"}
C {lab_pin.sym} 1860 1070 0 1 {name=l159 lab=P2D}
C {lab_pin.sym} 1860 1130 0 1 {name=l160 lab=VSS}
T {wire estimate} 1900 1140 0 0 0.2 0.2 {}
C {capa.sym} 2120 1100 0 0 {name=CW10 m=1 value=10f footprint=1206 device="wire"}
C {lab_pin.sym} 2120 1070 0 1 {name=l161 lab=P2DB}
C {lab_pin.sym} 2120 1130 0 1 {name=l162 lab=VSS}
T {wire estimate} 2160 1140 0 0 0.2 0.2 {}
C {capa.sym} 300 1320 0 0 {name=CW11 m=1 value=10f footprint=1206 device="wire"}
C {lab_pin.sym} 300 1290 0 1 {name=l163 lab=RSTI}
C {lab_pin.sym} 300 1350 0 1 {name=l164 lab=VSS}
T {wire estimate} 340 1360 0 0 0.2 0.2 {}
C {capa.sym} 560 1320 0 0 {name=CW12 m=1 value=10f footprint=1206 device="wire"}
C {lab_pin.sym} 560 1290 0 1 {name=l165 lab=RSTIB}
C {lab_pin.sym} 560 1350 0 1 {name=l166 lab=VSS}
T {wire estimate} 600 1360 0 0 0.2 0.2 {}
