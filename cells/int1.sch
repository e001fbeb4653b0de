v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -40 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -40 200 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 380 0 0 {name=p16 lab=VCM}
C {iopin.sym} 2660 -310 0 1 {name=p7 lab=SNS}
C {ipin.sym} 2520 -40 0 1 {name=p9 lab=REF}
C {opin.sym} 2660 280 0 1 {name=p8 lab=Y1}
C {ipin.sym} 2800 -20 0 0 {name=p10 lab=P1}
C {ipin.sym} 2800 30 0 0 {name=p11 lab=P1B}
C {ipin.sym} 2800 80 0 0 {name=p12 lab=P2}
C {ipin.sym} 2800 130 0 0 {name=p13 lab=P2B}
C {ipin.sym} 2800 180 0 0 {name=p14 lab=RSTI}
C {ipin.sym} 2800 230 0 0 {name=p15 lab=RSTIB}
C {ipin.sym} -40 -340 0 0 {name=p5 lab=VBP}
C {ipin.sym} -40 -440 0 0 {name=p3 lab=VBPC}
C {ipin.sym} 100 100 0 0 {name=p6 lab=VBN}
C {ipin.sym} -40 -390 0 0 {name=p4 lab=VBNC}
N -40 -600 1700 -600 {}
N -40 200 1700 200 {}
T {VBP is not used here} -200 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -500 0 0 {name=MTD L=1 W=25.5 nf=2 body=VDD mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 220 -530 220 -600 {}
N 180 -500 160 -500 {}
N 160 -500 160 -440 {}
N 160 -440 220 -440 {}
C {sky130_fd_pr/nfet3_01v8.sym} 200 100 0 0 {name=MLEG L=1 W=1 nf=1 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 220 -470 220 70 {}
N 220 130 220 200 {}
N 100 100 180 100 {}
C {lab_wire.sym} 220 -250 0 0 {name=l1 lab=TB}
T {low Vov for the tail} 40 -570 0 0 0.2 0.2 {}
T {at ss_cold} 40 -550 0 0 0.2 0.2 {}
T {10 uA from VBN} 240 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -380 3 0 {name=RFTB W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 220 -380 270 -380 {}
C {lab_pin.sym} 300 -360 3 1 {name=l2 sig_type=std_logic lab=VSS}
N 330 -380 460 -380 {}
C {sky130_fd_pr/pfet3_01v8.sym} 380 -500 0 0 {name=MCTB L=15 W=60 nf=4 body=VDD mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 400 -530 400 -600 {}
N 400 -470 430 -470 {}
N 430 -470 430 -530 {}
N 430 -530 400 -530 {}
N 360 -500 350 -500 {}
N 350 -500 350 -380 {}
T {55 k into 8 pF keeps the} 250 -330 0 0 0.2 0.2 {}
T {leg's flicker off the tail} 250 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 540 -500 0 0 {name=MNLEG L=1 W=15.3 nf=1 body=VDD mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 560 -530 560 -600 {}
N 460 -380 460 -500 {}
N 460 -500 520 -500 {}
N 460 -380 520 -380 {}
C {lab_pin.sym} 520 -380 0 1 {name=l3 sig_type=std_logic lab=TBF}
T {6 uA} 600 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 540 -100 0 0 {name=MND L=2 W=6.8 nf=1 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 560 -470 560 -130 {}
N 520 -100 500 -100 {}
N 500 -100 500 -160 {}
N 500 -160 560 -160 {}
C {lab_wire.sym} 560 -430 0 0 {name=l4 lab=NBD}
C {sky130_fd_pr/res_high_po.sym} 560 20 0 0 {name=RND W=1.41 L=96 model=res_high_po spiceprefix=X mult=1}
N 560 -70 560 -10 {}
C {lab_pin.sym} 540 20 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 560 50 560 200 {}
C {lab_wire.sym} 560 -40 0 0 {name=l6 lab=NS}
T {sink replica, 96 um of poly:} 600 -60 0 0 0.2 0.2 {}
T {W 6.8 sets 9 uA per cascode} 600 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 -260 3 0 {name=RFNB W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 560 -260 610 -260 {}
C {lab_pin.sym} 640 -240 3 1 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 760 80 0 0 {name=MCNB L=15 W=60 nf=4 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 670 -260 740 -260 {}
N 740 -260 740 80 {}
N 740 80 740 80 {}
N 780 50 810 50 {}
N 810 50 810 110 {}
N 810 110 780 110 {}
N 780 110 780 200 {}
N 740 -260 820 -260 {}
C {lab_pin.sym} 820 -260 0 1 {name=l8 sig_type=std_logic lab=NB}
T {55 k into 8 pF} 600 -330 0 0 0.2 0.2 {}
T {MOS capacitor} 830 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1000 -500 0 1 {name=MTOPA L=2 W=28 nf=2 body=VDD mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1000 -380 0 1 {name=MPCA L=2 W=72 nf=6 body=VDD mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 -240 0 1 {name=MNCA L=3 W=33 nf=3 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 -60 0 1 {name=MSINKA L=2 W=96 nf=12 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 980 60 0 0 {name=RSA W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
N 980 -600 980 -530 {}
N 980 -470 980 -410 {}
N 980 -350 980 -270 {}
N 980 -210 980 -90 {}
N 980 -30 980 30 {}
N 980 90 980 200 {}
C {lab_pin.sym} 960 60 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -380 0 1 {name=l10 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1020 -240 0 1 {name=l11 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1020 -60 0 1 {name=l12 sig_type=std_logic lab=NB}
C {lab_wire.sym} 980 -430 0 0 {name=l13 lab=PA}
C {lab_wire.sym} 980 -120 0 0 {name=l14 lab=FA}
C {lab_wire.sym} 980 5 0 0 {name=l15 lab=SA}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1600 -500 0 0 {name=MTOPB L=2 W=28 nf=2 body=VDD mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1600 -380 0 0 {name=MPCB L=2 W=72 nf=6 body=VDD mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 -240 0 0 {name=MNCB L=3 W=33 nf=3 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 -60 0 0 {name=MSINKB L=2 W=96 nf=12 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 1620 60 0 0 {name=RSB W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
N 1620 -600 1620 -530 {}
N 1620 -470 1620 -410 {}
N 1620 -350 1620 -270 {}
N 1620 -210 1620 -90 {}
N 1620 -30 1620 30 {}
N 1620 90 1620 200 {}
C {lab_pin.sym} 1600 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 -380 0 0 {name=l17 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1580 -240 0 0 {name=l18 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1580 -60 0 0 {name=l19 sig_type=std_logic lab=NB}
C {lab_wire.sym} 1620 -430 0 0 {name=l20 lab=PB}
C {lab_wire.sym} 1620 -120 0 0 {name=l21 lab=FB}
C {lab_wire.sym} 1620 5 0 0 {name=l22 lab=SB}
N 1020 -500 1100 -500 {}
N 1100 -500 1580 -500 {}
N 1100 -500 1100 -310 {}
N 1100 -310 980 -310 {}
C {lab_wire.sym} 1060 -310 0 0 {name=l23 lab=MIR}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 -420 0 0 {name=MTAIL L=1 W=306 nf=18 body=VDD mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 -450 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -420 0 0 {name=l25 sig_type=std_logic lab=TBF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -260 0 0 {name=MINA L=1 W=240 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -260 0 1 {name=MINB L=1 W=240 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1220 -290 1380 -290 {}
N 1300 -390 1300 -290 {}
N 1220 -260 1250 -260 {}
N 1250 -260 1250 -290 {}
N 1380 -260 1350 -260 {}
N 1350 -260 1350 -290 {}
C {lab_wire.sym} 1300 -330 0 0 {name=l26 lab=TAIL}
C {lab_pin.sym} 1180 -260 0 0 {name=l27 sig_type=std_logic lab=VCMF}
C {lab_pin.sym} 1420 -260 0 1 {name=l28 sig_type=std_logic lab=SNS}
N 1220 -230 1220 -150 {}
N 1220 -150 980 -150 {}
N 1380 -230 1380 -150 {}
N 1380 -150 1620 -150 {}
T {mirror: low gm at 10 uA,} 1720 -540 0 0 0.2 0.2 {}
T {pole near 100 MHz} 1720 -520 0 0 0.2 0.2 {}
T {cascodes: 9 uA, long for ro} 1120 -110 0 0 0.2 0.2 {}
T {sinks 65 uA, degenerated:} 1120 30 0 0 0.2 0.2 {}
T {2.1 k carries 0.14 V, so the} 1120 50 0 0 0.2 0.2 {}
T {sink noise is 4kT I/V, no flicker} 1120 70 0 0 0.2 0.2 {}
T {wide for a low Vdsat, so the} 1120 90 0 0 0.2 0.2 {}
T {folding node can sit low hot} 1120 110 0 0 0.2 0.2 {}
T {112 uA, 60 mV past} 1330 -470 0 0 0.2 0.2 {}
T {Vdsat at ss_cold} 1330 -450 0 0 0.2 0.2 {}
T {weak inversion for gm,} 1120 -200 0 0 0.2 0.2 {}
T {the pair sets the noise} 1120 -180 0 0 0.2 0.2 {}
N 1620 -310 1760 -310 {}
C {lab_wire.sym} 1700 -310 0 0 {name=l29 lab=Y1}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 -330 1 0 {name=S2N L=0.15 W=4 nf=1 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1900 -150 3 0 {name=S2P L=0.15 W=8 nf=1 body=VDD mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1760 -310 1870 -310 {}
N 1870 -310 1870 -170 {}
N 1930 -310 1930 -170 {}
C {lab_pin.sym} 1900 -350 0 1 {name=l30 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1900 -130 0 1 {name=l31 sig_type=std_logic lab=P2B}
T {phase 2: Cint in the loop} 1950 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2190 -310 1 0 {name=CINT model=cap_mim_m3_1 W=44.5 L=44.5 MF=1 spiceprefix=X}
N 1930 -310 2160 -310 {}
C {lab_wire.sym} 2060 -310 0 0 {name=l32 lab=CI}
T {Cint 4 pF: halves the swing of Y1} 2080 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2190 -560 1 0 {name=SRN L=0.15 W=1 nf=1 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2190 -420 3 0 {name=SRP L=0.15 W=2 nf=1 body=VDD mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2160 -540 2160 -440 {}
N 2160 -440 2160 -310 {}
N 2220 -540 2220 -440 {}
N 2220 -440 2220 -310 {}
C {lab_pin.sym} 2190 -580 0 1 {name=l33 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 2190 -400 0 1 {name=l34 sig_type=std_logic lab=RSTIB}
T {reset, a whole cycle to clear Cint} 2260 -470 0 0 0.2 0.2 {}
N 2220 -310 2400 -310 {}
N 2400 -310 2660 -310 {}
N 1760 -310 1760 -20 {}
N 1760 -20 1760 280 {}
N 1760 280 2660 280 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 -40 1 0 {name=S1N L=0.15 W=6 nf=1 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 140 3 0 {name=S1P L=0.15 W=12 nf=1 body=VDD mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1760 -20 1970 -20 {}
N 1970 -20 1970 120 {}
N 2030 -20 2030 120 {}
N 2030 -20 2400 -20 {}
N 2400 -20 2400 -310 {}
C {lab_pin.sym} 2000 -60 0 1 {name=l35 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2000 160 0 1 {name=l36 sig_type=std_logic lab=P1B}
T {phase 1: unity gain,} 2060 50 0 0 0.2 0.2 {}
T {150 ohm into 22 pF} 2060 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 -130 0 0 {name=CREF model=cap_mim_m3_1 W=8.794 L=8.794 MF=1 spiceprefix=X}
N 2400 -200 2520 -200 {}
N 2520 -200 2520 -160 {}
N 2520 -100 2520 -40 {}
T {Cref 160 fF} 2560 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 380 3 0 {name=RF0 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
N 0 380 70 380 {}
C {lab_pin.sym} 100 400 3 1 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 380 3 0 {name=RF1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
N 130 380 170 380 {}
C {lab_pin.sym} 200 400 3 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 380 3 0 {name=RF2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
N 230 380 270 380 {}
C {lab_pin.sym} 300 400 3 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 380 3 0 {name=RF3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
N 330 380 370 380 {}
C {lab_pin.sym} 400 400 3 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 380 3 0 {name=RF4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
N 430 380 470 380 {}
C {lab_pin.sym} 500 400 3 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 380 3 0 {name=RF5 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
N 530 380 570 380 {}
C {lab_pin.sym} 600 400 3 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 380 3 0 {name=RF6 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
N 630 380 670 380 {}
C {lab_pin.sym} 700 400 3 1 {name=l51 sig_type=std_logic lab=VSS}
N 730 380 760 380 {}
N 760 380 760 500 {}
C {sky130_fd_pr/res_high_po.sym} 700 500 1 0 {name=RF7 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
N 760 500 730 500 {}
C {lab_pin.sym} 700 480 1 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 500 1 0 {name=RF8 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
N 670 500 630 500 {}
C {lab_pin.sym} 600 480 1 1 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 500 1 0 {name=RF9 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
N 570 500 530 500 {}
C {lab_pin.sym} 500 480 1 1 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 500 1 0 {name=RF10 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
N 470 500 430 500 {}
C {lab_pin.sym} 400 480 1 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 500 1 0 {name=RF11 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
N 370 500 330 500 {}
C {lab_pin.sym} 300 480 1 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 500 1 0 {name=RF12 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
N 270 500 230 500 {}
C {lab_pin.sym} 200 480 1 1 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 500 1 0 {name=RF13 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
N 170 500 130 500 {}
C {lab_pin.sym} 100 480 1 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 560 0 0 {name=CF model=cap_mim_m3_1 W=49.85 L=49.85 MF=1 spiceprefix=X}
N 70 500 20 500 {}
N 20 500 20 530 {}
N 20 500 -60 500 {}
C {lab_pin.sym} -60 500 0 0 {name=l59 sig_type=std_logic lab=VCMF}
C {lab_pin.sym} 20 590 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {VCM filter: 14 segments of 100 k into 5 pF, tau 7 us} 120 300 0 0 0.2 0.2 {}
