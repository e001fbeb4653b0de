* int2_ota: OTA2 of the drawn int2 in its phase-1 loop, integrating Cs into CI

* supply
Vdd vdd 0 {vdd}

* bias has its own configuration, so this deck takes its schematic from the build. IBIAS is
* sunk by the bench with a finite output resistance, as in the whole circuit.
.include $ROOT/build/xschem/bias.spice
Ibias ib 0 {ibias}
Ribias ib 0 10meg
xbias vdd 0 ib vbp vbpc vbn vbnc bias

* VCM carries the first stimulus, a source in series with VBPC the second
Vvcm vcmsrc 0 dc {vcm} ac 1
Rvcm vcmsrc vcm 10k
Vinj vbpc vbpc2 dc 0 ac 0

* phase 1 once the latch has decided: P1, P1D, P1S and P1DS closed, phase 2 and reset open
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp1d p1d 0 {vdd}
Vp1db p1db 0 0
Vp1s p1s 0 {vdd}
Vp1sb p1sb 0 0
Vp1ds p1ds 0 {vdd}
Vp1dsb p1dsb 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
Vp2d p2d 0 0
Vp2db p2db 0 {vdd}
Vrst rsti 0 0
Vrstb rstib 0 {vdd}

* int1's output from a source through 10 kohm. Both of Y1's switches are open in phase 1,
* so only their junctions see it.
Vy1 y1src 0 {vcm}
Ry1 y1src y1 10k

* the latch's input device on SUM, as in quant, idle with its drain precharged
Xlatch vdd sum 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.3 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

x1 vdd 0 vcm y1 sum p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib p1s p1sb p1ds p1dsb
+ vbp vbpc2 vbn vbnc int2

* 100 Gohm from Y2 to VG gives the loop a DC path, with its zero near 4 Hz
Rdc x1.y2 x1.vg 1e11

.control
set num_threads=1
op
let y2op = v(x1.y2)
let vcmop = v(vcm)
echo "y2op = $&y2op"
if abs(y2op - vcmop) > 0.2
  echo "ERROR: operating point off, Y2 $&y2op V, VCM $&vcmop V"
  quit 1
end

* VCM drives both OTA2's input and Cs, so the feedback factor comes from two runs in which
* vg = beta y2 + alpha vcm holds.
ac dec 40 1 1g
alter vvcm acmag=0
alter vinj acmag=1
ac dec 40 1 1g
let det = ac1.v(x1.y2) * ac2.v(vcm) - ac2.v(x1.y2) * ac1.v(vcm)
let beta = (ac1.v(x1.vg) * ac2.v(vcm) - ac2.v(x1.vg) * ac1.v(vcm)) / det
let aota = ac1.v(x1.y2) / (ac1.v(vcm) - ac1.v(x1.vg))
let tloop = aota * beta
let tmag = db(tloop)
let tph = 180 / pi * cph(tloop)
let amag = db(aota)

let gain_db = amag[0]
let fc = -1
let phc = -1000
let pm_deg = -1000
meas ac fc when tmag=0 fall=last
if fc <= 0
  echo "ERROR: loop gain never crosses 0 dB"
  quit 1
end
meas ac phc find tph at=fc
let pm_deg = 180 + phc
if pm_deg < -360 or pm_deg > 360
  echo "ERROR: no phase at crossover"
  quit 1
end
echo "fc = $&fc"
echo "gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"
.endc
.end
