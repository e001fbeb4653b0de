v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=VCM}
C {iopin.sym} -200 120 0 0 {name=p4 lab=SNS}
C {ipin.sym} -200 160 0 0 {name=p5 lab=REF}
C {opin.sym} -200 200 0 0 {name=p6 lab=Y1}
C {ipin.sym} -200 240 0 0 {name=p7 lab=P1}
C {ipin.sym} -200 280 0 0 {name=p8 lab=P1B}
C {ipin.sym} -200 320 0 0 {name=p9 lab=P2}
C {ipin.sym} -200 360 0 0 {name=p10 lab=P2B}
C {ipin.sym} -200 400 0 0 {name=p11 lab=RSTI}
C {ipin.sym} -200 440 0 0 {name=p12 lab=RSTIB}
C {ipin.sym} -200 480 0 0 {name=p13 lab=VBP}
C {ipin.sym} -200 520 0 0 {name=p14 lab=VBPC}
C {ipin.sym} -200 560 0 0 {name=p15 lab=VBN}
C {ipin.sym} -200 600 0 0 {name=p16 lab=VBNC}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RF0 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 1 {name=l1 lab=VCM}
C {lab_pin.sym} 300 30 0 1 {name=l2 lab=VF1}
C {lab_pin.sym} 280 0 0 0 {name=l3 lab=VSS}
T {100 k segment} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 0 0 0 {name=RF1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -30 0 1 {name=l4 lab=VF1}
C {lab_pin.sym} 560 30 0 1 {name=l5 lab=VF2}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=VSS}
T {100 k segment} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 0 0 0 {name=RF2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 820 -30 0 1 {name=l7 lab=VF2}
C {lab_pin.sym} 820 30 0 1 {name=l8 lab=VF3}
C {lab_pin.sym} 800 0 0 0 {name=l9 lab=VSS}
T {100 k segment} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 0 0 0 {name=RF3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -30 0 1 {name=l10 lab=VF3}
C {lab_pin.sym} 1080 30 0 1 {name=l11 lab=VF4}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=VSS}
T {100 k segment} 1120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1340 0 0 0 {name=RF4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1340 -30 0 1 {name=l13 lab=VF4}
C {lab_pin.sym} 1340 30 0 1 {name=l14 lab=VF5}
C {lab_pin.sym} 1320 0 0 0 {name=l15 lab=VSS}
T {100 k segment} 1380 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RF5 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l16 lab=VF5}
C {lab_pin.sym} 1600 30 0 1 {name=l17 lab=VF6}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=VSS}
T {100 k segment} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1860 0 0 0 {name=RF6 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1860 -30 0 1 {name=l19 lab=VF6}
C {lab_pin.sym} 1860 30 0 1 {name=l20 lab=VF7}
C {lab_pin.sym} 1840 0 0 0 {name=l21 lab=VSS}
T {100 k segment} 1900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2120 0 0 0 {name=RF7 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2120 -30 0 1 {name=l22 lab=VF7}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=VF8}
C {lab_pin.sym} 2100 0 0 0 {name=l24 lab=VSS}
T {100 k segment} 2160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 220 0 0 {name=RF8 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 190 0 1 {name=l25 lab=VF8}
C {lab_pin.sym} 300 250 0 1 {name=l26 lab=VF9}
C {lab_pin.sym} 280 220 0 0 {name=l27 lab=VSS}
T {100 k segment} 340 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 220 0 0 {name=RF9 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 190 0 1 {name=l28 lab=VF9}
C {lab_pin.sym} 560 250 0 1 {name=l29 lab=VF10}
C {lab_pin.sym} 540 220 0 0 {name=l30 lab=VSS}
T {100 k segment} 600 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 220 0 0 {name=RF10 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 820 190 0 1 {name=l31 lab=VF10}
C {lab_pin.sym} 820 250 0 1 {name=l32 lab=VF11}
C {lab_pin.sym} 800 220 0 0 {name=l33 lab=VSS}
T {100 k segment} 860 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 220 0 0 {name=RF11 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 190 0 1 {name=l34 lab=VF11}
C {lab_pin.sym} 1080 250 0 1 {name=l35 lab=VF12}
C {lab_pin.sym} 1060 220 0 0 {name=l36 lab=VSS}
T {100 k segment} 1120 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1340 220 0 0 {name=RF12 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1340 190 0 1 {name=l37 lab=VF12}
C {lab_pin.sym} 1340 250 0 1 {name=l38 lab=VF13}
C {lab_pin.sym} 1320 220 0 0 {name=l39 lab=VSS}
T {100 k segment} 1380 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 220 0 0 {name=RF13 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 190 0 1 {name=l40 lab=VF13}
C {lab_pin.sym} 1600 250 0 1 {name=l41 lab=VCMF}
C {lab_pin.sym} 1580 220 0 0 {name=l42 lab=VSS}
T {100 k segment} 1640 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 220 0 0 {name=CF model=cap_mim_m3_1 W=49.85 L=49.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1860 190 0 1 {name=l43 lab=VCMF}
C {lab_pin.sym} 1860 250 0 1 {name=l44 lab=VSS}
T {5 pF, tau 7 us with 1.4 M} 1900 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 220 0 0 {name=MLEG L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 190 0 1 {name=l45 lab=TB}
C {lab_pin.sym} 2100 220 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 2140 250 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2140 220 0 1 {name=l48 lab=VSS}
T {tail bias leg, 10 uA} 2160 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 440 0 0 {name=MTD L=1 W=17 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 470 0 1 {name=l49 lab=TB}
C {lab_pin.sym} 280 440 0 0 {name=l50 lab=TB}
C {lab_pin.sym} 320 410 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 320 440 0 1 {name=l52 lab=VDD}
T {tail mirror diode, low Vov for headroom} 340 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 440 0 0 {name=MTAIL L=1 W=170 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 470 0 1 {name=l53 lab=TAIL}
C {lab_pin.sym} 540 440 0 0 {name=l54 lab=TB}
C {lab_pin.sym} 580 410 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 580 440 0 1 {name=l56 lab=VDD}
T {95 uA, Vov near 0.12 V} 600 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 440 0 0 {name=MINA L=1 W=240 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 470 0 1 {name=l57 lab=FA}
C {lab_pin.sym} 800 440 0 0 {name=l58 lab=VCMF}
C {lab_pin.sym} 840 410 0 1 {name=l59 lab=TAIL}
C {lab_pin.sym} 840 440 0 1 {name=l60 lab=TAIL}
T {near weak inversion for gm, L 1 for ro} 860 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 440 0 0 {name=MINB L=1 W=240 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 470 0 1 {name=l61 lab=FB}
C {lab_pin.sym} 1060 440 0 0 {name=l62 lab=SNS}
C {lab_pin.sym} 1100 410 0 1 {name=l63 lab=TAIL}
C {lab_pin.sym} 1100 440 0 1 {name=l64 lab=TAIL}
T {near weak inversion for gm, L 1 for ro} 1120 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 440 0 0 {name=MNLEG L=1 W=8.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 470 0 1 {name=l65 lab=NB}
C {lab_pin.sym} 1320 440 0 0 {name=l66 lab=TB}
C {lab_pin.sym} 1360 410 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1360 440 0 1 {name=l68 lab=VDD}
T {sink bias leg, 5 uA} 1380 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=MND L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 410 0 1 {name=l69 lab=NB}
C {lab_pin.sym} 1580 440 0 0 {name=l70 lab=NB}
C {lab_pin.sym} 1620 470 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 440 0 1 {name=l72 lab=VSS}
T {low Vov, sinks get ro at the VBNC level} 1640 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 440 0 0 {name=MSINKA L=2 W=54 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 410 0 1 {name=l73 lab=FA}
C {lab_pin.sym} 1840 440 0 0 {name=l74 lab=NB}
C {lab_pin.sym} 1880 470 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1880 440 0 1 {name=l76 lab=VSS}
T {75 uA, long for ro} 1900 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 440 0 0 {name=MSINKB L=2 W=54 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 410 0 1 {name=l77 lab=FB}
C {lab_pin.sym} 2100 440 0 0 {name=l78 lab=NB}
C {lab_pin.sym} 2140 470 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2140 440 0 1 {name=l80 lab=VSS}
T {75 uA, long for ro} 2160 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 660 0 0 {name=MNCA L=3 W=33 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 630 0 1 {name=l81 lab=MIR}
C {lab_pin.sym} 280 660 0 0 {name=l82 lab=VBNC}
C {lab_pin.sym} 320 690 0 1 {name=l83 lab=FA}
C {lab_pin.sym} 320 660 0 1 {name=l84 lab=VSS}
T {27 uA branch, long for gain} 340 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 660 0 0 {name=MNCB L=3 W=33 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 630 0 1 {name=l85 lab=Y1}
C {lab_pin.sym} 540 660 0 0 {name=l86 lab=VBNC}
C {lab_pin.sym} 580 690 0 1 {name=l87 lab=FB}
C {lab_pin.sym} 580 660 0 1 {name=l88 lab=VSS}
T {27 uA branch, long for gain} 600 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 660 0 0 {name=MPCA L=2 W=72 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 690 0 1 {name=l89 lab=MIR}
C {lab_pin.sym} 800 660 0 0 {name=l90 lab=VBPC}
C {lab_pin.sym} 840 630 0 1 {name=l91 lab=PA}
C {lab_pin.sym} 840 660 0 1 {name=l92 lab=VDD}
T {27 uA branch, long for gain} 860 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 660 0 0 {name=MPCB L=2 W=72 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 690 0 1 {name=l93 lab=Y1}
C {lab_pin.sym} 1060 660 0 0 {name=l94 lab=VBPC}
C {lab_pin.sym} 1100 630 0 1 {name=l95 lab=PB}
C {lab_pin.sym} 1100 660 0 1 {name=l96 lab=VDD}
T {27 uA branch, long for gain} 1120 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 660 0 0 {name=MTOPA L=2 W=56 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 690 0 1 {name=l97 lab=PA}
C {lab_pin.sym} 1320 660 0 0 {name=l98 lab=MIR}
C {lab_pin.sym} 1360 630 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1360 660 0 1 {name=l100 lab=VDD}
T {LVT mirror for swing at 1.62 V} 1380 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 660 0 0 {name=MTOPB L=2 W=56 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 690 0 1 {name=l101 lab=PB}
C {lab_pin.sym} 1580 660 0 0 {name=l102 lab=MIR}
C {lab_pin.sym} 1620 630 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1620 660 0 1 {name=l104 lab=VDD}
T {LVT mirror for swing at 1.62 V} 1640 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 660 0 0 {name=CINT model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 1860 630 0 1 {name=l105 lab=SNS}
C {lab_pin.sym} 1860 690 0 1 {name=l106 lab=CI}
T {Cint 2 pF, top plate on SNS} 1900 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 660 0 0 {name=CREF model=cap_mim_m3_1 W=8.794 L=8.794 MF=1 spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l107 lab=SNS}
C {lab_pin.sym} 2120 690 0 1 {name=l108 lab=REF}
T {Cref 160 fF, top plate on SNS} 2160 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 880 0 0 {name=S1N L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 850 0 1 {name=l109 lab=Y1}
C {lab_pin.sym} 280 880 0 0 {name=l110 lab=P1}
C {lab_pin.sym} 320 910 0 1 {name=l111 lab=SNS}
C {lab_pin.sym} 320 880 0 1 {name=l112 lab=VSS}
T {phase 1 unity gain, 150 ohm into 22 pF} 340 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 880 0 0 {name=S1P L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 910 0 1 {name=l113 lab=Y1}
C {lab_pin.sym} 540 880 0 0 {name=l114 lab=P1B}
C {lab_pin.sym} 580 850 0 1 {name=l115 lab=SNS}
C {lab_pin.sym} 580 880 0 1 {name=l116 lab=VDD}
T {phase 1 unity gain, 150 ohm into 22 pF} 600 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 880 0 0 {name=S2N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 850 0 1 {name=l117 lab=CI}
C {lab_pin.sym} 800 880 0 0 {name=l118 lab=P2}
C {lab_pin.sym} 840 910 0 1 {name=l119 lab=Y1}
C {lab_pin.sym} 840 880 0 1 {name=l120 lab=VSS}
T {phase 2 integration} 860 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 880 0 0 {name=S2P L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 910 0 1 {name=l121 lab=CI}
C {lab_pin.sym} 1060 880 0 0 {name=l122 lab=P2B}
C {lab_pin.sym} 1100 850 0 1 {name=l123 lab=Y1}
C {lab_pin.sym} 1100 880 0 1 {name=l124 lab=VDD}
T {phase 2 integration} 1120 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 880 0 0 {name=SRN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 850 0 1 {name=l125 lab=CI}
C {lab_pin.sym} 1320 880 0 0 {name=l126 lab=RSTI}
C {lab_pin.sym} 1360 910 0 1 {name=l127 lab=SNS}
C {lab_pin.sym} 1360 880 0 1 {name=l128 lab=VSS}
T {reset, a whole cycle to clear 2 pF} 1380 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 880 0 0 {name=SRP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 910 0 1 {name=l129 lab=CI}
C {lab_pin.sym} 1580 880 0 0 {name=l130 lab=RSTIB}
C {lab_pin.sym} 1620 850 0 1 {name=l131 lab=SNS}
C {lab_pin.sym} 1620 880 0 1 {name=l132 lab=VDD}
T {reset, a whole cycle to clear 2 pF} 1640 920 0 0 0.2 0.2 {}
C {capa.sym} 1860 880 0 0 {name=CW1 m=1 value=50f footprint=1206 device="wire"}
C {lab_pin.sym} 1860 850 0 1 {name=l133 lab=Y1}
C {lab_pin.sym} 1860 910 0 1 {name=l134 lab=VSS}
T {wire estimate} 1900 920 0 0 0.2 0.2 {}
C {capa.sym} 2120 880 0 0 {name=CW2 m=1 value=50f footprint=1206 device="wire"}
C {lab_pin.sym} 2120 850 0 1 {name=l135 lab=SNS}
C {lab_pin.sym} 2120 910 0 1 {name=l136 lab=VSS}
T {wire estimate} 2160 920 0 0 0.2 0.2 {}
C {capa.sym} 300 1100 0 0 {name=CW3 m=1 value=10f footprint=1206 device="wire"}
C {lab_pin.sym} 300 1070 0 1 {name=l137 lab=P1}
C {lab_pin.sym} 300 1130 0 1 {name=l138 lab=VSS}
T {wire estimate} 340 1140 0 0 0.2 0.2 {}
C {capa.sym} 560 1100 0 0 {name=CW4 m=1 value=10f footprint=1206 device="wire"}
C {lab_pin.sym} 560 1070 0 1 {name=l139 lab=P1B}
C {lab_pin.sym} 560 1130 0 1 {name=l140 lab=VSS}
T {wire estimate} 600 1140 0 0 0.2 0.2 {}
C {capa.sym} 820 1100 0 0 {name=CW5 m=1 value=10f footprint=1206 device="wire"}
C {lab_pin.sym} 820 1070 0 1 {name=l141 lab=P2}
C {lab_pin.sym} 820 1130 0 1 {name=l142 lab=VSS}
T {wire estimate} 860 1140 0 0 0.2 0.2 {}
C {capa.sym} 1080 1100 0 0 {name=CW6 m=1 value=10f footprint=1206 device="wire"}
C {lab_pin.sym} 1080 1070 0 1 {name=l143 lab=P2B}
C {lab_pin.sym} 1080 1130 0 1 {name=l144 lab=VSS}
T {wire estimate} 1120 1140 0 0 0.2 0.2 {}
C {capa.sym} 1340 1100 0 0 {name=CW7 m=1 value=10f footprint=1206 device="wire"}
C {lab_pin.sym} 1340 1070 0 1 {name=l145 lab=RSTI}
C {lab_pin.sym} 1340 1130 0 1 {name=l146 lab=VSS}
T {wire estimate} 1380 1140 0 0 0.2 0.2 {}
C {capa.sym} 1600 1100 0 0 {name=CW8 m=1 value=10f footprint=1206 device="wire"}
C {lab_pin.sym} 1600 1070 0 1 {name=l147 lab=RSTIB}
C {lab_pin.sym} 1600 1130 0 1 {name=l148 lab=VSS}
T {wire estimate} 1640 1140 0 0 0.2 0.2 {}
