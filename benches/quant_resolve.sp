* quant alone: strobe edge to a complete decision for inputs of 1 mV and 100 uV, both signs

* kit inverter for the clock drivers and the BS load
.subckt inv a y vdd vss wn=0.65 wp=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends

* a clock phase from a pulse through 1 kohm and two inverters
.subckt phase drive out vdd vss wn=0.65 wp=1
r1 drive in 1k
x1 in mid vdd vss inv wn={wn} wp={wp}
x2 mid out vdd vss inv wn={wn} wp={wp}
.ends

.subckt switch one other gate gateb vdd vss
xn one gate other vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp one gateb other vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

vdd vdd 0 {vdd}
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 10k

* One decision every 200 ns. The strobe lasts 10 ns, SUM and the plates are reset from its
* end, and the plates sample the input for the next decision from 110 to 195 ns. Each switch
* phase and its complement come from pulses of their own through equal chains, so that the
* two halves of a switch turn off together.
vstrb strb_drive 0 pulse(0 {vdd} 0 0.5n 0.5n 10n 200n)
xstrb strb_drive strb vdd 0 phase wn=2 wp=4
vp1s p1s_drive 0 pulse(0 {vdd} 12n 0.5n 0.5n 88n 200n)
xp1s p1s_drive p1s vdd 0 phase
vp1sb p1sb_drive 0 pulse({vdd} 0 12n 0.5n 0.5n 88n 200n)
xp1sb p1sb_drive p1sb vdd 0 phase
vp1ds p1ds_drive 0 pulse(0 {vdd} 13n 0.5n 0.5n 89n 200n)
xp1ds p1ds_drive p1ds vdd 0 phase
vp1dsb p1dsb_drive 0 pulse({vdd} 0 13n 0.5n 0.5n 89n 200n)
xp1dsb p1dsb_drive p1dsb vdd 0 phase
vp2 p2_drive 0 pulse(0 {vdd} 110n 0.5n 0.5n 85n 200n)
xp2 p2_drive p2 vdd 0 phase
vp2b p2b_drive 0 pulse({vdd} 0 110n 0.5n 0.5n 85n 200n)
xp2b p2b_drive p2b vdd 0 phase
vclr clr_drive 0 pwl(0 {vdd} 50n {vdd} 51n 0)
xclr clr_drive clr vdd 0 phase

* The plates' source about the trip point that the search below finds. With spread at zero
* every decision sees centre alone; with spread at one a 20 mV step sets BS against each small
* input, which is decided at 400, 800, 1200 and 1600 ns.
.param centre=0 spread=0
vin vin_source 0 pwl(0 {vcm+centre}
+ 104n {vcm+centre} 105n {vcm+centre-spread*0.02}
+ 304n {vcm+centre-spread*0.02} 305n {vcm+centre+spread*0.001}
+ 504n {vcm+centre+spread*0.001} 505n {vcm+centre+spread*0.02}
+ 704n {vcm+centre+spread*0.02} 705n {vcm+centre-spread*0.001}
+ 904n {vcm+centre-spread*0.001} 905n {vcm+centre-spread*0.02}
+ 1104n {vcm+centre-spread*0.02} 1105n {vcm+centre+spread*0.0001}
+ 1304n {vcm+centre+spread*0.0001} 1305n {vcm+centre+spread*0.02}
+ 1504n {vcm+centre+spread*0.02} 1505n {vcm+centre-spread*0.0001})
rin vin_source vin 2k
xc1 sum c1b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mf=1
xc2 sum c2b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mf=1
* int2's wire on SUM
csum sum 0 20f
xsum sum vcm p1s p1sb vdd 0 switch
xc1in c1b vin p2 p2b vdd 0 switch
xc1vcm c1b vcm p1ds p1dsb vdd 0 switch
xc2in c2b vin p2 p2b vdd 0 switch
xc2vcm c2b vcm p1ds p1dsb vdd 0 switch

xquant vdd 0 vcm sum strb clr bs quant

* BS load: a kit inverter and 20 fF of wire
xload bs bs_load vdd 0 inv
cbs bs 0 20f

.options reltol=1e-5 vntol=1e-9 abstol=1e-14

.control
set num_threads=1
save v(strb) v(bs) v(xquant.outp) v(xquant.outn) v(vdd)

* Trip point: BS after the first decision, which CLR leaves at zero, halving a 60 mV bracket
set low = -0.03
set high = 0.03
repeat 14
  let middle = ($low + $high) / 2
  set middle = $&middle
  alterparam centre = $middle
  reset
  tran 0.05n 250n 0 0.5n
  let half = v(vdd)[0] / 2
  meas tran level find v(bs) at=245e-9
  if level gt half
    set low = $middle
  else
    set high = $middle
  end
end
let trip_mv = ($low + $high) / 2 * 1e3
print trip_mv

alterparam centre = $middle
alterparam spread = 1
reset
tran 0.05n 1.75u 0 0.5n
let half = v(vdd)[0] / 2
let apart = 0.9 * v(vdd)[0]
let parted = v(xquant.outp) - v(xquant.outn)
let reversed = v(xquant.outn) - v(xquant.outp)
let resolve = 0

* A decision is complete once BS has crossed half the supply or, if BS keeps its level,
* once the latch outputs lie 90% of the supply apart.
foreach decision 2 4 6 8
  let edge = $decision * 200e-9
  let early = edge - 2e-9
  let late = edge + 150e-9
  let shut = edge + 12e-9
  let strobe = 0
  meas tran strobe when v(strb)=$&half rise=1 from=$&early to=$&late
  let bs$decision = 0
  meas tran bs$decision when v(bs)=$&half cross=1 from=$&strobe to=$&late
  let done = bs$decision
  if done eq 0
    let up$decision = 1
    let down$decision = 1
    meas tran up$decision when parted=$&apart rise=1 from=$&strobe to=$&shut
    meas tran down$decision when reversed=$&apart rise=1 from=$&strobe to=$&shut
    let done = up$decision
    if down$decision lt done
      let done = down$decision
    end
  end
  if done - strobe gt resolve
    let resolve = done - strobe
  end
end
let resolve_ns = resolve * 1e9
print resolve_ns
.endc
.end
