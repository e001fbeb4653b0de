* loop2: OTA2 in its integrating-phase loop

* supplies and bias
Vdd vdd 0 {vdd}
Ibias ib 0 {ibias}
Ribias ib 0 10meg
xbias vdd 0 ib vbp vbpc vbn vbnc bias

* Second stimulus for the loop gain, in series with VBPC into int2. It enters OTA2 at its
* output branch, away from VG.
Vinj vbpc vbpc2 dc 0 ac 0

* VCM from the bench carries the first stimulus
Vcm vcmsrc 0 dc {vcm} ac 1
Rvcm vcmsrc vcm 10k

* phase 1 closed, phase 2 and reset open
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp1d p1d 0 {vdd}
Vp1db p1db 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
Vp2d p2d 0 0
Vp2db p2db 0 {vdd}
Vrst rsti 0 0
Vrstb rstib 0 {vdd}

* OTA1 holds Y1 at VCM in phase 1
Vy1 y1s 0 {vcm}
Ry1 y1s y1 1k

* StrongARM gate and kickback path on SUM
Csum sum 0 10f

x2 vdd 0 vcm y1 sum p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib vbp vbpc2 vbn vbnc int2

* VG only sees capacitors and open switches in this phase, so give the operating point
* 100 Gohm from Y2. Its zero lies near 4 Hz, far below the crossover.
Rdc x2.y2 x2.vg 1e11

.control
set num_threads=1
op
let y2op = v(x2.y2)
let vgop = v(x2.vg)
echo "y2op = $&y2op"
if abs(y2op - vgop) > 0.2
  echo "ERROR: operating point off, Y2 $&y2op V, VG $&vgop V"
  quit 1
end

* VCM drives both the OTA input and Cs, so the feedback factor is solved from two runs:
* vg = beta y2 + alpha vcm holds in each.
ac dec 40 1k 1g
alter vcm acmag=0
alter vinj acmag=1
ac dec 40 1k 1g
let det = ac1.v(x2.y2) * ac2.v(vcm) - ac2.v(x2.y2) * ac1.v(vcm)
let beta = (ac1.v(x2.vg) * ac2.v(vcm) - ac2.v(x2.vg) * ac1.v(vcm)) / det
let aota = ac1.v(x2.y2) / (ac1.v(vcm) - ac1.v(x2.vg))
let tloop = aota * beta
let tmag = db(tloop)
let tph = 180 / pi * cph(tloop)
let amag = db(aota)
let bmag = mag(beta)
let gain2_db = amag[0]

let fc = -1
let phc = -1000
meas ac fc when tmag=0 fall=last
if fc <= 0
  echo "ERROR: loop gain never crosses 0 dB"
  quit 1
end
meas ac phc find tph at=fc
meas ac betac find bmag at=fc
let pm_deg = 180 + phc
if pm_deg < -360 or pm_deg > 360
  echo "ERROR: no phase at crossover"
  quit 1
end
echo "fc = $&fc"
echo "gain2_db = $&gain2_db"
echo "pm_deg = $&pm_deg"
.endc
.end
