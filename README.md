# Ilocap

Ilocap is a capacitance-to-digital converter IP for SKY130 at 1.8 V. It reads a capacitive
pressure sensor with a 2 to 9 pF baseline and is specified to resolve 50 aF rms in a 256-cycle
conversion. The
converter is a second-order switched-capacitor incremental sigma-delta modulator with charge
balancing. A zoom-in CapDAC on the first integrator's virtual ground is driven in antiphase to
the sensor, so only CX minus CZ reaches the 160 fF reference capacitor Cref. One driver swings
the sensor, the CapDAC and Cref between the same rails, so the supply cancels from the result
x = (CX - CZ) / Cref. At start-up a successive search in SystemVerilog finds the CapDAC code that
cancels the baseline.

```
 sensor               +------------------ int1 -------------------+
 EXC o--1k--||--+-----| SNS (virtual ground)       Cint 2 pF      |     int2          quant
  (bench)   CX  |     | Cref 160 fF <-- REF        OTA1           |-Y1-> OTA2 -Y2-> SUM -> StrongARM -> SR -> BS
               2p =   | VCM -> RC filter -> VCMF                  |                              |
                |     +-------------------------------------------+                              D
             capdac: 1.48 pF fixed + 8 bits of 37 fF units,          clkgen: P1, P2, delayed copies, DRV, STRB, CLR, RSTI
             top plates on SNS, bottom plates from ZD and CODE       driver: EXC, ZD, REF (steered by D)
             bias: mirror of IBIAS                                   ilocap_cal (logic): CODE, INT_RST, DONE, RANGE
```

## Results

Every figure below comes from CI's `signoff run signoff/ilocap.toml`, on the schematic with
junction areas and estimated wire loads, at the corner of its column. No layout has been drawn
yet, so the rows that the specification holds on an extracted core are met on the schematic only.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| step, 40 fF step at 9.00 pF, untrimmed | within 1% | +0.11% | -0.06% | +0.05% |
| step_2mhz (stretch) | within 1% | -0.68% | -0.42% | -0.50% |
| residual at 2.0 pF | within 40 fF | +3.1 fF | +18.6 fF | -14.3 fF |
| residual at 9.0 pF | within 40 fF | +13.9 fF | -2.6 fF | -1.6 fF |
| residual_mismatch, 4 samples at 2.0 and 9.0 pF | within 40 fF | +2.7 to +15.0 fF | | |
| idd, supply current | at most 360 uA | 274.5 uA | | |
| ota1_gain, phase-2 loop | at least 70 dB | 76.3 dB | 74.6 dB | 77.1 dB |
| ota1_pm, phase-2 loop | at least 55 deg | 91.1 deg | 83.9 deg | 90.2 deg |
| ota2_pm | at least 55 deg | 88.7 deg | 80.4 deg | 77.5 deg |
| ota1_pm_phase1, phase-1 unity-gain loop | at least 55 deg | 91.3 deg | 86.4 deg | 89.8 deg |
| capdac_steps, largest over smallest code step | at most 1.1 | 1.00001 | 1.00003 | 1.00000 |

The last two rows are the project's own. The search ends at codes 14 and 203 at tt, 6 and 169 at
ss_cold, and 24 and 246 at ff_hot, each the code nearest the baseline.

The noise, INL, model agreement, model residual, logic and flow rows are not built yet.
`signoff/pending` lists them, with every other part of the specification still to come.

## Use

```
make convert    # the 40 fF step at typical, and its 2 MHz stretch run, printed
make test       # the check that CI runs: the tests, then signoff run on signoff/ilocap.toml
```

`make test` needs `signoff`, the project's sign-off tool, on the PATH. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in `signoff/pending`.

Other tools used: xschem, ngspice (45, with d_cosim and Icarus' ivlng), Icarus Verilog and
Python 3 with pytest. The kit is sky130A under `$PDK_ROOT`.

## Operation

Each clock cycle has two phases. In phase 1 (CLK high) OTA1 is in unity gain and Cint floats.
In phase 2 (CLK low) Cint closes the loop, EXC rises, ZD falls and REF moves one rail, so the
charge VDD (CX - CZ -/+ Cref) lands on Cint. SNS sits at the same potential in both phases, so
OTA1's offset and the 22 pF on SNS produce no charge. int2 samples Y1 at the end of phase 2 and
integrates it in phase 1, and the latch decides on a passive sum of Y1 and Y2 at the rising CLK
edge. In the loop's normalised units the sum weights the first integrator by
c = 2. BS = 1 makes REF fall in the next phase 2.

RST is registered on the rising CLK edge. While it is high, both integrators are reset and the
SR latch is cleared. The latch does not fire at the edge that releases the reset, so the first
bit of a conversion, d_0, is always 0. d_n is sampled at the falling CLK edge of cycle n, and
the decimator computes x = sum (N - n) d_n / (N (N + 1) / 2) with d_n = +-1.

The start-up search (`rtl/ilocap_cal.sv`) sets each CapDAC bit from the MSB, resets the
integrators for one cycle and counts d_0 to d_15 in two cascaded counters. It keeps the bit when
the weighted count shows CX - CZ above minus half an LSB, so the final code is the nearest one.
After 136 cycles it raises DONE, and RANGE when the code ends at 0 or 255.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VCM | in | mid-supply reference |
| IBIAS | in | 10 uA, sunk by the bench |
| CLK | in | 1 MHz clock |
| RST | in | high for at least one cycle starts a conversion or a search step |
| CODE0 to CODE7 | in | CapDAC code |
| EXC | out | sensor driven plate |
| SNS | inout | sensor sense plate, the virtual ground |
| BS | out | bitstream, valid from 20 ns after the rising CLK edge |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem schematics of the seven cells |
| `spice/ilocap.spice` | top level |
| `rtl/ilocap_cal.sv` | start-up search |
| `ilocap/` | decimator, behavioural loop and the measurements of the command benches |
| `benches/` | ngspice decks and command benches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and notes on design failures |

## Simulation time

The plan allows one thread 2 minutes for a 100-cycle conversion and 4 minutes for the search.
Both runs are over. The figures are ngspice's own analysis time at tt, from the logs of
`signoff sim signoff/ilocap.toml step --corner tt` and
`signoff sim signoff/ilocap.toml calib --corner tt --samples 0`, started together, so four
conversions and two searches shared the 8 cores:

| Run | CPU seconds | Budget |
|---|---|---|
| step, one 100-cycle conversion | 166 to 171 | 120 |
| calib, one 136-cycle search | 441 to 454 | 240 |

In CI's whole run on a clean clone, with the 14 searches and 12 conversions sharing 8 cores, the
same runs took 137 to 139 s and 386 to 399 s. The whole CI run took 15 minutes.
The seven cells hold 310 transistors, 136 of them in clkgen.
