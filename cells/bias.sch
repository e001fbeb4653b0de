v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -40 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -40 300 0 0 {name=p2 lab=VSS}
C {iopin.sym} -40 100 0 0 {name=p3 lab=IBIAS}
C {opin.sym} 380 -60 0 1 {name=p4 lab=VBP}
C {opin.sym} 1280 40 0 1 {name=p7 lab=VBPC}
C {opin.sym} 680 -40 0 1 {name=p5 lab=VBN}
C {opin.sym} 980 -40 0 1 {name=p6 lab=VBNC}
N -40 -300 1300 -300 {}
N -40 300 1300 300 {}
C {sky130_fd_pr/pfet3_01v8.sym} 100 -200 0 0 {name=MREF L=1 W=2 nf=2 body=VDD mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 120 -230 120 -300 {}
N 80 -200 60 -200 {}
N 60 -200 60 -140 {}
N 60 -140 120 -140 {}
N 120 -170 120 100 {}
N -40 100 120 100 {}
T {reference diode,} 140 -280 0 0 0.2 0.2 {}
T {10 uA from the pin} 140 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 -60 3 0 {name=RBP W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
N 120 -60 190 -60 {}
C {lab_pin.sym} 220 -40 3 1 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -130 2 0 {name=CBP model=cap_mim_m3_1 W=14.85 L=14.85 MF=1 spiceprefix=X}
N 300 -160 300 -300 {}
N 250 -60 300 -60 {}
N 300 -60 380 -60 {}
N 300 -100 300 -60 {}
T {20 k into 0.45 pF keeps} 150 0 0 0 0.2 0.2 {}
T {pin noise off VBP} 150 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 500 -200 0 0 {name=MLEGN L=1 W=2 nf=2 body=VDD mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 520 -230 520 -300 {}
C {lab_pin.sym} 480 -200 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/nfet3_01v8.sym} 500 200 0 0 {name=MDN L=1 W=1 nf=1 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 520 -170 520 170 {}
N 480 200 460 200 {}
N 460 200 460 140 {}
N 460 140 520 140 {}
N 520 230 520 300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=CBN model=cap_mim_m3_1 W=14.85 L=14.85 MF=1 spiceprefix=X}
N 520 40 600 40 {}
N 600 40 600 70 {}
N 600 130 600 300 {}
N 520 -40 680 -40 {}
T {NMOS reference density,} 540 240 0 0 0.2 0.2 {}
T {10 uA} 540 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 800 -200 0 0 {name=MLEGNC L=1 W=2 nf=2 body=VDD mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 820 -230 820 -300 {}
C {lab_pin.sym} 780 -200 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/nfet3_01v8.sym} 800 200 0 0 {name=MDNC L=2.2 W=1 nf=1 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 820 -170 820 170 {}
N 780 200 760 200 {}
N 760 200 760 140 {}
N 760 140 820 140 {}
N 820 230 820 300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=CBNC model=cap_mim_m3_1 W=14.85 L=14.85 MF=1 spiceprefix=X}
N 820 40 900 40 {}
N 900 40 900 70 {}
N 900 130 900 300 {}
N 820 -40 980 -40 {}
T {L 2.2 sets int1's folding nodes} 840 230 0 0 0.2 0.2 {}
T {for Y1's lower swing when hot} 840 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 200 0 0 {name=MLEGPC L=1 W=1 nf=1 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 200 0 0 {name=l4 sig_type=std_logic lab=VBN}
N 1120 230 1120 300 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1100 -200 0 0 {name=MDPC L=1.5 W=2 nf=1 body=VDD mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1120 -230 1120 -300 {}
N 1080 -200 1060 -200 {}
N 1060 -200 1060 -140 {}
N 1060 -140 1120 -140 {}
N 1120 -170 1120 170 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -100 2 0 {name=CBPC model=cap_mim_m3_1 W=14.85 L=14.85 MF=1 spiceprefix=X}
N 1200 -130 1200 -300 {}
N 1120 -40 1200 -40 {}
N 1200 -40 1200 -70 {}
N 1120 40 1280 40 {}
T {L 1.5 lifts VBPC for} 1140 -280 0 0 0.2 0.2 {}
T {Y1's upper swing at low supply} 1140 -260 0 0 0.2 0.2 {}
T {10 uA out of the diode} 1140 240 0 0 0.2 0.2 {}
T {0.45 pF decoupling on each line} 600 -100 0 0 0.2 0.2 {}
