* bias_mirror: the bias cell's leg currents with OTA1's devices on its lines

Vdd vdd 0 {vdd}

* IBIAS is sunk by the bench with a finite output resistance, as in the whole circuit
Ibias ib 0 {ibias}
Ribias ib 0 10meg
xbias vdd 0 ib vbp vbpc vbn vbnc bias

* VBN: OTA1's tail reference leg, MLEG into a copy of its diode MTD
XMTD tbs tbs vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=25.5 nf=2 ad=3.6975 as=7.395 pd=26.08 ps=52.16
Vtb tbs tb 0
XMLEG tb vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBNC and VBPC: OTA1's cascodes, with MIR, Y1, the folding nodes and the mirror's sources
* held where OTA1 puts them at tt
Vmir mir 0 {vdd - 0.63}
Vy1 y1 0 {vcm}
Vfold fold 0 0.33
Vtop top 0 {vdd - 0.35}
XMNCA mir vbnc fold 0 sky130_fd_pr__nfet_01v8 L=3 W=33 nf=3 ad=6.38 as=6.38 pd=45.16 ps=45.16
XMNCB y1 vbnc fold 0 sky130_fd_pr__nfet_01v8 L=3 W=33 nf=3 ad=6.38 as=6.38 pd=45.16 ps=45.16
XMPCA mir vbpc top vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=72 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32
XMPCB y1 vbpc top vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=72 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32

* No device in OTA1 or OTA2 takes VBP, so it carries only its own filter.

* Leg currents are read by a copy of each diode whose drain follows its line through a
* unity-gain source. A copy sees its diode's terminal voltages and loads the line with a gate
* alone. The copies and the replicas above are written as Magic extracts a device, without
* nrd and nrs, so the copies read the drawn diodes exactly and the schematic's about 0.6% high.
Esn sn 0 vbn 0 1
Vsn sn snd 0
XSN snd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Esnc snc 0 vbnc 0 1
Vsnc snc sncd 0
XSNC sncd vbnc 0 0 sky130_fd_pr__nfet_01v8 L=2.2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Espc spc 0 vbpc 0 1
Vspc spcd spc 0
XSPC spcd vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
op

let ileg_vbn_ua = i(vsn) * 1e6
let ileg_vbnc_ua = i(vsnc) * 1e6
let ileg_vbpc_ua = i(vspc) * 1e6
let itb_ua = i(vtb) * 1e6
let vbn = v(vbn)
let vbnc = v(vbnc)
let vbpc = v(vbpc)
let vibias = v(ib)
echo "ileg_vbn_ua = $&ileg_vbn_ua"
echo "ileg_vbnc_ua = $&ileg_vbnc_ua"
echo "ileg_vbpc_ua = $&ileg_vbpc_ua"
echo "itb_ua = $&itb_ua"
echo "vbn_v = $&vbn"
echo "vbnc_v = $&vbnc"
echo "vbpc_v = $&vbpc"
echo "vibias_v = $&vibias"

* Worst deviation from the schematic at tt. The legs' references are the schematic's own
* diode currents, read with @m probes.
let dev_vbn = abs(ileg_vbn_ua / 9.9651 - 1)
let dev_vbnc = abs(ileg_vbnc_ua / 9.9255 - 1)
let dev_vbpc = abs(ileg_vbpc_ua / 9.9144 - 1)
let dev_tb = abs(itb_ua / 9.8792 - 1)
let worst = dev_vbn
let worst = (dev_vbnc gt worst) * dev_vbnc + (dev_vbnc le worst) * worst
let worst = (dev_vbpc gt worst) * dev_vbpc + (dev_vbpc le worst) * worst
let worst = (dev_tb gt worst) * dev_tb + (dev_tb le worst) * worst
let mirror_dev_pct = 100 * worst
echo "mirror_dev_pct = $&mirror_dev_pct"
.endc
.end
