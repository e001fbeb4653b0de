v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -200 120 0 0 {name=p4 lab=VBP}
C {opin.sym} -200 160 0 0 {name=p5 lab=VBPC}
C {opin.sym} -200 200 0 0 {name=p6 lab=VBN}
C {opin.sym} -200 240 0 0 {name=p7 lab=VBNC}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MREF L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=VDD}
T {reference diode, 10 uA from the pin} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 0 0 0 {name=RBP W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -30 0 1 {name=l5 lab=IBIAS}
C {lab_pin.sym} 560 30 0 1 {name=l6 lab=VBP}
C {lab_pin.sym} 540 0 0 0 {name=l7 lab=VSS}
T {20 k, keeps pin noise off VBP} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 0 0 0 {name=CBP model=cap_mim_m3_1 W=14.85 L=14.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l8 lab=VBP}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=VDD}
T {0.45 pF to VDD} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MLEGN L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 30 0 1 {name=l10 lab=VBN}
C {lab_pin.sym} 1060 0 0 0 {name=l11 lab=IBIAS}
C {lab_pin.sym} 1100 -30 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 1100 0 0 1 {name=l13 lab=VDD}
T {10 uA into the VBN diode} 1120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 0 0 0 {name=MDN L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 -30 0 1 {name=l14 lab=VBN}
C {lab_pin.sym} 1320 0 0 0 {name=l15 lab=VBN}
C {lab_pin.sym} 1360 30 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 1360 0 0 1 {name=l17 lab=VSS}
T {NMOS reference density, 10 uA} 1380 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MLEGNC L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=VBNC}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=IBIAS}
C {lab_pin.sym} 1620 -30 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l21 lab=VDD}
T {10 uA into the VBNC diode} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 0 0 0 {name=MDNC L=4.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 -30 0 1 {name=l22 lab=VBNC}
C {lab_pin.sym} 1840 0 0 0 {name=l23 lab=VBNC}
C {lab_pin.sym} 1880 30 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 1880 0 0 1 {name=l25 lab=VSS}
T {long, sets sinks 150 mV past VDSAT} 1900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 0 0 0 {name=MLEGPC L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 -30 0 1 {name=l26 lab=VBPC}
C {lab_pin.sym} 2100 0 0 0 {name=l27 lab=VBN}
C {lab_pin.sym} 2140 30 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 2140 0 0 1 {name=l29 lab=VSS}
T {10 uA out of the VBPC diode} 2160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 220 0 0 {name=MDPC L=2.2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 250 0 1 {name=l30 lab=VBPC}
C {lab_pin.sym} 280 220 0 0 {name=l31 lab=VBPC}
C {lab_pin.sym} 320 190 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 320 220 0 1 {name=l33 lab=VDD}
T {sets LVT mirror 150 mV past VDSAT} 340 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 220 0 0 {name=CBN model=cap_mim_m3_1 W=14.85 L=14.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 190 0 1 {name=l34 lab=VBN}
C {lab_pin.sym} 560 250 0 1 {name=l35 lab=VSS}
T {0.45 pF decoupling} 600 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 220 0 0 {name=CBNC model=cap_mim_m3_1 W=14.85 L=14.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 190 0 1 {name=l36 lab=VBNC}
C {lab_pin.sym} 820 250 0 1 {name=l37 lab=VSS}
T {0.45 pF decoupling} 860 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 220 0 0 {name=CBPC model=cap_mim_m3_1 W=14.85 L=14.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 190 0 1 {name=l38 lab=VBPC}
C {lab_pin.sym} 1080 250 0 1 {name=l39 lab=VDD}
T {0.45 pF decoupling} 1120 260 0 0 0.2 0.2 {}
