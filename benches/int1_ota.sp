* int1_ota: OTA1 of the drawn int1 in its phase-2 loop, 22 pF on SNS

* supply
Vdd vdd 0 {vdd}

* bias has its own configuration, so this deck takes its schematic from the build. IBIAS is
* sunk by the bench with a finite output resistance, as in the whole circuit.
.include $ROOT/build/xschem/bias.spice
Ibias ib 0 {ibias}
Ribias ib 0 10meg
xbias vdd 0 ib vbp vbpc vbn vbnc bias

* VCM from the bench carries the AC stimulus
Vcm vcmsrc 0 dc {vcm} ac 1
Rvcm vcmsrc vcm 10k

* phase 2 closed, phase 1 and reset open
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0
Vrst rsti 0 0
Vrstb rstib 0 {vdd}
Vref ref 0 0

* sensor at 9 pF, the whole CapDAC with its plates at VSS, and the board's 2 pF
Vexc exc 0 {vdd}
Rexc exc sx 1k
Cx sx sns 9p
Cdac sns 0 10.9p
Csns sns 0 2p

* int2's sampling and summing capacitors on Y1
Cy1 y1 0 0.5p

* 100 Gohm from Y1 gives the loop a DC path, with its zero near 0.8 Hz
Rdc y1 sns 1e11

x1 vdd 0 vcm sns ref y1 p1 p1b p2 p2b rsti rstib vbp vbpc vbn vbnc int1

.control
set num_threads=1
op
let y1op = v(y1)
let snsop = v(sns)
echo "y1op = $&y1op"
if abs(y1op - snsop) > 0.2
  echo "ERROR: operating point off, Y1 $&y1op V, SNS $&snsop V"
  quit 1
end

ac dec 40 1 1g
let verr = v(x1.vcmf) - v(sns)
let aota = v(y1) / verr
let tloop = v(sns) / verr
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
