capdac bit capacitances and code steps
* Every copy has its own VDD source. With ZD high a set bit's bottom plates sit on VDD through
* the drive inverter, so the AC current into that source from SNS is cfix plus the set bits.

vsns sns 0 dc {vcm} ac 1
vzd zd 0 {vdd}
vhi hi 0 {vdd}

* code 0, then one bit at a time
vdd0 vdd0 0 {vdd}
xfix vdd0 0 sns zd 0 0 0 0 0 0 0 0 capdac
vdd1 vdd1 0 {vdd}
xbit0 vdd1 0 sns zd hi 0 0 0 0 0 0 0 capdac
vdd2 vdd2 0 {vdd}
xbit1 vdd2 0 sns zd 0 hi 0 0 0 0 0 0 capdac
vdd3 vdd3 0 {vdd}
xbit2 vdd3 0 sns zd 0 0 hi 0 0 0 0 0 capdac
vdd4 vdd4 0 {vdd}
xbit3 vdd4 0 sns zd 0 0 0 hi 0 0 0 0 capdac
vdd5 vdd5 0 {vdd}
xbit4 vdd5 0 sns zd 0 0 0 0 hi 0 0 0 capdac
vdd6 vdd6 0 {vdd}
xbit5 vdd6 0 sns zd 0 0 0 0 0 hi 0 0 capdac
vdd7 vdd7 0 {vdd}
xbit6 vdd7 0 sns zd 0 0 0 0 0 0 hi 0 capdac
vdd8 vdd8 0 {vdd}
xbit7 vdd8 0 sns zd 0 0 0 0 0 0 0 hi capdac

.control
set num_threads=1
ac lin 1 100k 100k

* capacitance in fF seen by each copy's supply
* start from values the range check rejects, so a failed line cannot pass
let cfix_ff = -1
let cbit = vector(8) * 0 - 1
let w = 2 * pi * real(frequency)
let cfix_ff = imag(i(vdd0)) / w * 1e15
let cbit[0] = imag(i(vdd1)) / w * 1e15 - cfix_ff
let cbit[1] = imag(i(vdd2)) / w * 1e15 - cfix_ff
let cbit[2] = imag(i(vdd3)) / w * 1e15 - cfix_ff
let cbit[3] = imag(i(vdd4)) / w * 1e15 - cfix_ff
let cbit[4] = imag(i(vdd5)) / w * 1e15 - cfix_ff
let cbit[5] = imag(i(vdd6)) / w * 1e15 - cfix_ff
let cbit[6] = imag(i(vdd7)) / w * 1e15 - cfix_ff
let cbit[7] = imag(i(vdd8)) / w * 1e15 - cfix_ff
let lsb_ff = cbit[0]
let cbit_min = vecmin(cbit)

* code c to c+1 clears bits below j and sets bit j
let step = vector(8)
let below = 0
let j = 0
while j < 8
  let step[j] = cbit[j] - below
  let below = below + cbit[j]
  let j = j + 1
end
let max_step_ff = vecmax(step)
let min_step_ff = vecmin(step)

* a unit is 30 to 45 fF over the cap corners, anything else is a broken run
if (lsb_ff < 25) or (lsb_ff > 55) or (cfix_ff < 1000) or (cfix_ff > 2200) or (min_step_ff < 25) or (cbit_min < 25)
  echo "capdac: measured capacitances out of range"
  print cbit cfix_ff
  quit 1
end
let step_ratio = max_step_ff / min_step_ff

let bit0_ff = cbit[0]
let bit1_ff = cbit[1]
let bit2_ff = cbit[2]
let bit3_ff = cbit[3]
let bit4_ff = cbit[4]
let bit5_ff = cbit[5]
let bit6_ff = cbit[6]
let bit7_ff = cbit[7]
print bit0_ff bit1_ff bit2_ff bit3_ff bit4_ff bit5_ff bit6_ff bit7_ff
print cfix_ff
print lsb_ff
print max_step_ff
print min_step_ff
print step_ratio
.endc
.end
