v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -860 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 -820 0 0 {name=p5 lab=VSS}
C {ipin.sym} 0 40 0 0 {name=p2 lab=VCM}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=Y1}
C {opin.sym} 2700 -450 0 1 {name=p3 lab=SUM}
C {ipin.sym} 2900 -800 0 0 {name=p10 lab=P1}
C {ipin.sym} 2900 -750 0 0 {name=p11 lab=P1B}
C {ipin.sym} 2900 -700 0 0 {name=p12 lab=P1D}
C {ipin.sym} 2900 -650 0 0 {name=p13 lab=P1DB}
C {ipin.sym} 2900 -600 0 0 {name=p14 lab=P2}
C {ipin.sym} 2900 -550 0 0 {name=p15 lab=P2B}
C {ipin.sym} 2900 -500 0 0 {name=p16 lab=P2D}
C {ipin.sym} 2900 -450 0 0 {name=p17 lab=P2DB}
C {ipin.sym} 2900 -400 0 0 {name=p18 lab=RSTI}
C {ipin.sym} 2900 -350 0 0 {name=p19 lab=RSTIB}
C {ipin.sym} 2900 -300 0 0 {name=p20 lab=P1S}
C {ipin.sym} 2900 -250 0 0 {name=p21 lab=P1SB}
C {ipin.sym} 2900 -200 0 0 {name=p22 lab=P1DS}
C {ipin.sym} 2900 -150 0 0 {name=p23 lab=P1DSB}
C {ipin.sym} 0 -700 0 0 {name=p6 lab=VBP}
C {ipin.sym} 0 -660 0 0 {name=p7 lab=VBPC}
C {ipin.sym} 0 -620 0 0 {name=p8 lab=VBN}
C {ipin.sym} 0 -580 0 0 {name=p9 lab=VBNC}
C {sky130_fd_pr/nfet3_01v8.sym} 100 -320 1 0 {name=SSAN L=0.15 W=1 nf=1 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 100 -200 3 0 {name=SSAP L=0.15 W=2 nf=1 body=VDD mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 70 -300 70 -220 {}
N 130 -300 130 -220 {}
C {lab_pin.sym} 100 -340 0 1 {name=l1 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 100 -180 0 1 {name=l2 sig_type=std_logic lab=P2DB}
N 0 -300 70 -300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -300 1 0 {name=CS model=cap_mim_m3_1 W=13.93 L=13.93 MF=1 spiceprefix=X}
N 130 -300 230 -300 {}
C {sky130_fd_pr/nfet3_01v8.sym} 460 -320 1 0 {name=SSDN L=0.15 W=1 nf=1 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 460 -200 3 0 {name=SSDP L=0.15 W=2 nf=1 body=VDD mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 430 -300 430 -220 {}
N 490 -300 490 -220 {}
C {lab_pin.sym} 460 -340 0 1 {name=l3 sig_type=std_logic lab=P1}
C {lab_pin.sym} 460 -180 0 1 {name=l4 sig_type=std_logic lab=P1B}
N 290 -300 430 -300 {}
N 490 -300 560 -300 {}
C {lab_pin.sym} 560 -300 0 1 {name=l5 sig_type=std_logic lab=VG}
C {sky130_fd_pr/nfet3_01v8.sym} 170 -80 0 0 {name=SSCN L=0.15 W=1 nf=1 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 210 -80 0 1 {name=SSCP L=0.15 W=2 nf=1 body=VDD mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 150 -80 0 0 {name=l6 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 230 -80 0 1 {name=l7 sig_type=std_logic lab=P1DB}
N 190 -300 190 -110 {}
N 190 -50 190 40 {}
C {sky130_fd_pr/nfet3_01v8.sym} 340 -80 0 0 {name=SSBN L=0.15 W=1 nf=1 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 380 -80 0 1 {name=SSBP L=0.15 W=2 nf=1 body=VDD mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -80 0 0 {name=l8 sig_type=std_logic lab=P2}
C {lab_pin.sym} 400 -80 0 1 {name=l9 sig_type=std_logic lab=P2B}
N 360 -300 360 -110 {}
N 360 -50 360 40 {}
N 0 40 360 40 {}
C {lab_wire.sym} 140 -300 0 0 {name=l10 lab=CSL}
C {lab_wire.sym} 330 -300 0 0 {name=l11 lab=CSR}
T {Cs 400 fF, scaled with Cint} 160 -380 0 0 0.2 0.2 {}
T {samples y1, bottom plate opens first} 20 -170 0 0 0.2 0.2 {}
N 620 -780 1520 -780 {}
C {lab_pin.sym} 620 -780 0 0 {name=l12 sig_type=std_logic lab=VDD}
N 620 0 1600 0 {}
C {lab_pin.sym} 620 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 660 -680 0 0 {name=MTD L=1 W=8.5 nf=1 body=VDD mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 680 -710 680 -780 {}
N 640 -680 620 -680 {}
N 620 -680 620 -620 {}
N 620 -620 680 -620 {}
C {sky130_fd_pr/nfet3_01v8.sym} 660 -120 0 0 {name=MLEG L=2 W=1 nf=1 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 680 -650 680 -150 {}
N 680 -90 680 0 {}
C {lab_pin.sym} 640 -120 0 0 {name=l14 sig_type=std_logic lab=VBN}
N 680 -420 720 -420 {}
C {lab_pin.sym} 720 -420 0 1 {name=l15 sig_type=std_logic lab=TB}
T {tail diode, low Vov} 560 -760 0 0 0.2 0.2 {}
T {5 uA} 700 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 860 -680 0 1 {name=MTOPA L=2 W=12 nf=2 body=VDD mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 860 -560 0 1 {name=MPCA L=2 W=16 nf=2 body=VDD mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 860 -400 0 1 {name=MNCA L=2 W=6 nf=2 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 860 -200 0 1 {name=MSINKA L=2 W=2.6 nf=1 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1420 -680 0 0 {name=MTOPB L=2 W=12 nf=2 body=VDD mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1420 -560 0 0 {name=MPCB L=2 W=16 nf=2 body=VDD mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1420 -400 0 0 {name=MNCB L=2 W=6 nf=2 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1420 -200 0 0 {name=MSINKB L=2 W=2.6 nf=1 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 840 -780 840 -710 {}
N 840 -650 840 -590 {}
N 840 -530 840 -430 {}
N 840 -370 840 -230 {}
N 840 -170 840 0 {}
C {lab_pin.sym} 880 -560 0 1 {name=l16 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 880 -400 0 1 {name=l17 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 880 -200 0 1 {name=l18 sig_type=std_logic lab=VBN}
N 1440 -780 1440 -710 {}
N 1440 -650 1440 -590 {}
N 1440 -530 1440 -430 {}
N 1440 -370 1440 -230 {}
N 1440 -170 1440 0 {}
C {lab_pin.sym} 1400 -560 0 0 {name=l19 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1400 -400 0 0 {name=l20 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1400 -200 0 0 {name=l21 sig_type=std_logic lab=VBN}
N 880 -680 960 -680 {}
N 960 -680 1400 -680 {}
N 960 -680 960 -480 {}
N 960 -480 840 -480 {}
C {lab_wire.sym} 900 -480 0 0 {name=l22 lab=MIR}
C {lab_wire.sym} 840 -290 0 0 {name=l23 lab=FA}
C {lab_wire.sym} 1440 -290 0 0 {name=l24 lab=FB}
C {sky130_fd_pr/pfet3_01v8.sym} 1120 -620 0 0 {name=MTAIL L=1 W=34 nf=2 body=VDD mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 -650 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 -620 0 0 {name=l26 sig_type=std_logic lab=TB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -440 0 0 {name=MINA L=1 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -440 0 1 {name=MINB L=1 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1060 -470 1200 -470 {}
N 1140 -590 1140 -470 {}
N 1060 -440 1080 -440 {}
N 1080 -440 1080 -470 {}
N 1200 -440 1180 -440 {}
N 1180 -440 1180 -470 {}
C {lab_wire.sym} 1140 -520 0 0 {name=l27 lab=TAIL}
C {lab_pin.sym} 1020 -440 0 0 {name=l28 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1240 -440 0 1 {name=l29 sig_type=std_logic lab=VG}
N 1060 -410 1060 -300 {}
N 1060 -300 840 -300 {}
N 1200 -410 1200 -300 {}
N 1200 -300 1440 -300 {}
T {20 uA} 1170 -650 0 0 0.2 0.2 {}
T {10 uA each, own well} 990 -360 0 0 0.2 0.2 {}
T {sinks 17 uA, long for ro} 940 -150 0 0 0.2 0.2 {}
T {7 uA branches, LVT mirror for swing} 940 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -300 0 0 {name=CC model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
N 1440 -480 1560 -480 {}
N 1560 -480 1560 -330 {}
N 1560 -270 1560 0 {}
N 1560 -480 1640 -480 {}
C {lab_pin.sym} 1640 -480 0 1 {name=l30 sig_type=std_logic lab=Y2}
T {1 pF, loop UGF near 20 MHz} 1600 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 -640 3 0 {name=CI model=cap_mim_m3_1 W=13.99 L=13.99 MF=1 spiceprefix=X}
N 1780 -640 1850 -640 {}
C {lab_pin.sym} 1780 -640 0 0 {name=l32 sig_type=std_logic lab=VG}
N 1910 -640 1980 -640 {}
C {lab_pin.sym} 1980 -640 0 1 {name=l33 sig_type=std_logic lab=Y2}
C {sky130_fd_pr/nfet3_01v8.sym} 1880 -540 1 0 {name=SRN L=0.15 W=1 nf=1 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1880 -420 3 0 {name=SRP L=0.15 W=2 nf=1 body=VDD mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1850 -520 1850 -440 {}
N 1910 -520 1910 -440 {}
C {lab_pin.sym} 1880 -560 0 1 {name=l34 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 1880 -400 0 1 {name=l35 sig_type=std_logic lab=RSTIB}
N 1850 -520 1850 -640 {}
N 1910 -520 1910 -640 {}
T {Ci 400 fF, y2 within 0.25 V} 1800 -720 0 0 0.2 0.2 {}
T {reset} 1950 -500 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 -600 0 0 {name=l36 sig_type=std_logic lab=Y1}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 -620 1 0 {name=SSEN L=0.15 W=1 nf=1 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2200 -500 3 0 {name=SSEP L=0.15 W=2 nf=1 body=VDD mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2170 -600 2170 -520 {}
N 2230 -600 2230 -520 {}
C {lab_pin.sym} 2200 -640 0 1 {name=l37 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2200 -480 0 1 {name=l38 sig_type=std_logic lab=P2B}
N 2100 -600 2170 -600 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 -600 1 0 {name=C1 model=cap_mim_m3_1 W=13.93 L=13.93 MF=1 spiceprefix=X}
N 2230 -600 2330 -600 {}
N 2390 -600 2520 -600 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2270 -730 0 0 {name=SSFN L=0.15 W=1 nf=1 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2310 -730 0 1 {name=SSFP L=0.15 W=2 nf=1 body=VDD mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2250 -730 0 0 {name=l39 sig_type=std_logic lab=P1DS}
C {lab_pin.sym} 2330 -730 0 1 {name=l40 sig_type=std_logic lab=P1DSB}
N 2290 -700 2290 -600 {}
N 2290 -760 2290 -820 {}
N 2290 -820 2200 -820 {}
C {lab_pin.sym} 2200 -820 0 0 {name=l41 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2100 -300 0 0 {name=l42 sig_type=std_logic lab=Y2}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 -320 1 0 {name=SSGN L=0.15 W=1 nf=1 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2200 -200 3 0 {name=SSGP L=0.15 W=2 nf=1 body=VDD mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2170 -300 2170 -220 {}
N 2230 -300 2230 -220 {}
C {lab_pin.sym} 2200 -340 0 1 {name=l43 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2200 -180 0 1 {name=l44 sig_type=std_logic lab=P2B}
N 2100 -300 2170 -300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 -300 1 0 {name=C2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
N 2230 -300 2330 -300 {}
N 2390 -300 2520 -300 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2280 -120 0 0 {name=SSHN L=0.15 W=1 nf=1 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2320 -120 0 1 {name=SSHP L=0.15 W=2 nf=1 body=VDD mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 -120 0 0 {name=l45 sig_type=std_logic lab=P1DS}
C {lab_pin.sym} 2340 -120 0 1 {name=l46 sig_type=std_logic lab=P1DSB}
N 2300 -300 2300 -150 {}
N 2300 -90 2300 40 {}
N 2520 -600 2520 -300 {}
N 2520 -300 2520 -150 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 -120 0 0 {name=SSIN L=0.15 W=1 nf=1 body=VSS mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2540 -120 0 1 {name=SSIP L=0.15 W=2 nf=1 body=VDD mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2480 -120 0 0 {name=l47 sig_type=std_logic lab=P1S}
C {lab_pin.sym} 2560 -120 0 1 {name=l48 sig_type=std_logic lab=P1SB}
N 2520 -90 2520 40 {}
N 2200 40 2520 40 {}
C {lab_pin.sym} 2200 40 0 0 {name=l49 sig_type=std_logic lab=VCM}
N 2520 -450 2700 -450 {}
C {lab_wire.sym} 2250 -600 0 0 {name=l51 lab=C1B}
C {lab_wire.sym} 2250 -300 0 0 {name=l52 lab=C2B}
T {C1 400 fF, c = C1 Ci / (C2 Cs) = 2} 2260 -680 0 0 0.2 0.2 {}
T {C2 200 fF} 2330 -250 0 0 0.2 0.2 {}
T {SSE and SSG freeze SUM when phase 2 ends} 2120 -880 0 0 0.2 0.2 {}
T {SSI resets SUM once the latch has decided, and opens first} 2560 -60 0 0 0.2 0.2 {}
T {VBP is not used here} -160 -720 0 0 0.2 0.2 {}
