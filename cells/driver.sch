v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=DRV}
C {ipin.sym} -400 120 0 0 {name=p4 lab=D}
C {opin.sym} -400 160 0 0 {name=p5 lab=EXC}
C {opin.sym} -400 200 0 0 {name=p6 lab=ZD}
C {opin.sym} -400 240 0 0 {name=p7 lab=REF}
T {DRV buffer} -40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=drvb}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=DRV}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {small DRV load} 40 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=drvb}
C {lab_pin.sym} 20 -70 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 -100 0 0 {name=l7 lab=DRV}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -170 0 0 {name=l9 lab=drvt}
C {lab_pin.sym} 220 -230 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l11 lab=drvb}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=VDD}
T {true DRV for ZD and REF} 240 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l13 lab=drvt}
C {lab_pin.sym} 220 -70 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 180 -100 0 0 {name=l15 lab=drvb}
C {lab_pin.sym} 220 -100 0 0 {name=l16 lab=VSS}
T {EXC chain} 360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP3 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -170 0 0 {name=l17 lab=exc1}
C {lab_pin.sym} 420 -230 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l19 lab=drvb}
C {lab_pin.sym} 420 -200 0 0 {name=l20 lab=VDD}
T {taper about 4} 440 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l21 lab=exc1}
C {lab_pin.sym} 420 -70 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 380 -100 0 0 {name=l23 lab=drvb}
C {lab_pin.sym} 420 -100 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP4 L=0.15 W=12 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -170 0 0 {name=l25 lab=exc2}
C {lab_pin.sym} 620 -230 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l27 lab=exc1}
C {lab_pin.sym} 620 -200 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MN4 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l29 lab=exc2}
C {lab_pin.sym} 620 -70 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 580 -100 0 0 {name=l31 lab=exc1}
C {lab_pin.sym} 620 -100 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MP5 L=0.25 W=48 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -170 0 0 {name=l33 lab=EXC}
C {lab_pin.sym} 820 -230 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l35 lab=exc2}
C {lab_pin.sym} 820 -200 0 0 {name=l36 lab=VDD}
T {about 110 ohm, L 0.25 keeps ff hot leakage off the low level} 840 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MN5 L=0.25 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l37 lab=EXC}
C {lab_pin.sym} 820 -70 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 780 -100 0 0 {name=l39 lab=exc2}
C {lab_pin.sym} 820 -100 0 0 {name=l40 lab=VSS}
T {ZD} -40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP6 L=0.25 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l41 lab=ZD}
C {lab_pin.sym} 20 170 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l43 lab=drvt}
C {lab_pin.sym} 20 200 0 0 {name=l44 lab=VDD}
T {only capdac gate inputs} 40 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN6 L=0.25 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l45 lab=ZD}
C {lab_pin.sym} 20 330 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l47 lab=drvt}
C {lab_pin.sym} 20 300 0 0 {name=l48 lab=VSS}
T {REF, DRV high gives not D} 360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MP7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l49 lab=db}
C {lab_pin.sym} 420 170 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l51 lab=D}
C {lab_pin.sym} 420 200 0 0 {name=l52 lab=VDD}
T {minimum} 440 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l53 lab=db}
C {lab_pin.sym} 420 330 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l55 lab=D}
C {lab_pin.sym} 420 300 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MP8A L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l57 lab=n_aoi}
C {lab_pin.sym} 620 170 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l59 lab=drvt}
C {lab_pin.sym} 620 200 0 0 {name=l60 lab=VDD}
T {AOI22, one term live at a time} 640 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 200 0 0 {name=MP8B L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 230 0 0 {name=l61 lab=n_aoi}
C {lab_pin.sym} 760 170 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 720 200 0 0 {name=l63 lab=db}
C {lab_pin.sym} 760 200 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 880 200 0 0 {name=MP8C L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 230 0 0 {name=l65 lab=refb}
C {lab_pin.sym} 900 170 0 0 {name=l66 lab=n_aoi}
C {lab_pin.sym} 860 200 0 0 {name=l67 lab=drvb}
C {lab_pin.sym} 900 200 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1020 200 0 0 {name=MP8D L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 230 0 0 {name=l69 lab=refb}
C {lab_pin.sym} 1040 170 0 0 {name=l70 lab=n_aoi}
C {lab_pin.sym} 1000 200 0 0 {name=l71 lab=D}
C {lab_pin.sym} 1040 200 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MN8A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l73 lab=refb}
C {lab_pin.sym} 620 330 0 0 {name=l74 lab=n_aoi_a}
C {lab_pin.sym} 580 300 0 0 {name=l75 lab=drvt}
C {lab_pin.sym} 620 300 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 300 0 0 {name=MN8B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 270 0 0 {name=l77 lab=n_aoi_a}
C {lab_pin.sym} 760 330 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 720 300 0 0 {name=l79 lab=db}
C {lab_pin.sym} 760 300 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 300 0 0 {name=MN8C L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l81 lab=refb}
C {lab_pin.sym} 900 330 0 0 {name=l82 lab=n_aoi_c}
C {lab_pin.sym} 860 300 0 0 {name=l83 lab=drvb}
C {lab_pin.sym} 900 300 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 300 0 0 {name=MN8D L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 270 0 0 {name=l85 lab=n_aoi_c}
C {lab_pin.sym} 1040 330 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1000 300 0 0 {name=l87 lab=D}
C {lab_pin.sym} 1040 300 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MP9 L=0.25 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l89 lab=REF}
C {lab_pin.sym} 1320 170 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 1280 200 0 0 {name=l91 lab=refb}
C {lab_pin.sym} 1320 200 0 0 {name=l92 lab=VDD}
T {Cref 160f, tau under 1 ns} 1340 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MN9 L=0.25 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l93 lab=REF}
C {lab_pin.sym} 1320 330 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1280 300 0 0 {name=l95 lab=refb}
C {lab_pin.sym} 1320 300 0 0 {name=l96 lab=VSS}
C {capa.sym} 1000 -200 0 0 {name=CWEXC m=1 value=100f}
C {lab_pin.sym} 1000 -230 0 0 {name=l97 lab=EXC}
C {lab_pin.sym} 1000 -170 0 0 {name=l98 lab=VSS}
T {wire estimate} 1040 -190 0 0 0.2 0.2 {}
C {capa.sym} 200 200 0 0 {name=CWZD m=1 value=50f}
C {lab_pin.sym} 200 170 0 0 {name=l99 lab=ZD}
C {lab_pin.sym} 200 230 0 0 {name=l100 lab=VSS}
T {wire estimate} 240 210 0 0 0.2 0.2 {}
C {capa.sym} 1500 200 0 0 {name=CWREF m=1 value=30f}
C {lab_pin.sym} 1500 170 0 0 {name=l101 lab=REF}
C {lab_pin.sym} 1500 230 0 0 {name=l102 lab=VSS}
T {wire estimate} 1540 210 0 0 0.2 0.2 {}
