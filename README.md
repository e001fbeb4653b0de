# Ilocap

Ilocap is a capacitance-to-digital converter IP for SKY130 at 1.8 V. It reads a capacitive
pressure sensor with a 2 to 9 pF baseline and is specified to resolve 50 aF rms in a 256-cycle
conversion. The converter is a second-order switched-capacitor incremental sigma-delta
modulator with charge balancing. A zoom-in CapDAC on the first integrator's virtual ground is
driven in antiphase to the sensor, so only CX minus CZ reaches the 160 fF reference capacitor
Cref. One driver swings the sensor, the CapDAC and Cref between the same rails, so the supply
cancels from the result x = (CX - CZ) / Cref. At start-up a successive search in SystemVerilog finds the CapDAC code that
cancels the baseline.

```
 sensor               +------------------ int1 -------------------+
 EXC o--1k--||--+-----| SNS (virtual ground)       Cint 4 pF      |     int2          quant
  (bench)   CX  |     | Cref 160 fF <-- REF        OTA1           |-Y1-> OTA2 -Y2-> SUM -> preamp -> StrongARM -> SR -> BS
               2p =   | VCM -> RC filter -> VCMF                  |                                        |
                |     +-------------------------------------------+                                        D
             capdac: 1.48 pF fixed + 8 bits of 37 fF units,          clkgen: P1, P2, delayed copies, DRV, STRB, CLR, RSTI
             top plates on SNS, bottom plates from ZD and CODE       driver: EXC, ZD, REF (steered by D)
             bias: mirror of IBIAS                                   ilocap_cal (logic): CODE, INT_RST, DONE, RANGE
```

## Results

The figures below come from `make test`, run by `.ci/run` on a clean clone of commit 80be9d7
with an empty HOME, at the corner of each column. In those runs int1, capdac, int2, bias and
quant are their extracted layouts (capacitance only) and clkgen and driver their schematics,
with junction areas and estimated wire loads. All six configurations ended with SIGNOFF PASS.

| Row | Limit | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| step, worse of 2 and 9 pF | within 1% | extracted int1, capdac, int2, bias, quant | +0.087% | +0.54% | +0.039% |
| step_2mhz (stretch) | within 1% | extracted int1, capdac, int2, bias, quant | -0.25% | +1.67% | -0.11% |
| ota1_gain, lowest over Y1's span | at least 70 dB | extracted int1, capdac, int2, bias, quant | 78.4 dB | 77.0 dB | 78.4 dB |
| ota1_pm, phase-2 loop, worst baseline | at least 55 deg | extracted int1, capdac, int2, bias, quant | 80.6 deg | 73.0 deg | 79.0 deg |
| ota1_pm_phase1, unity-gain loop | at least 55 deg | extracted int1, capdac, int2, bias, quant | 78.2 deg | 78.2 deg | 75.1 deg |
| ota2_pm, both loop states | at least 55 deg | extracted int1, capdac, int2, bias, quant | 79.8 deg | 80.3 deg | 69.0 deg |
| ota2_gain, lowest over +-0.22 VDD of Y2 | at least 40 dB | extracted int1, capdac, int2, bias, quant | 59.2 dB | 53.1 dB | 62.3 dB |
| residual at 2.0 pF | within 40 fF | extracted int1, capdac, int2, bias, quant | -7.1 fF | +0.3 fF | +2.9 fF |
| residual at 9.0 pF | within 40 fF | extracted int1, capdac, int2, bias, quant | -11.5 fF | +1.7 fF | -2.9 fF |
| residual_mismatch, 4 samples at 2.0 and 9.0 pF | within 40 fF | extracted int1, capdac, int2, bias, quant | -12.6 to -6.2 fF | | |
| idd, supply current | at most 360 uA | extracted int1, capdac, int2, bias, quant | 267.1 uA | | |
| noise_bench, per 256-cycle conversion, estimate from .noise | at most 50 aF | extracted int1, capdac, int2, bias, quant | 32.5 aF | 33.6 aF | 32.7 aF |
| quant_resolve, 1 mV down to zero | at most 20 ns | extracted quant | 6.9 ns | 12.6 ns | 5.2 ns |
| quant_late_moves | 0 | extracted quant | 0 | 0 | 0 |
| quant_wrong_bits | 0 | extracted quant | 0 | 0 | 0 |
| quant_trip, no mismatch, at the bench's plates | within 3 mV | extracted quant | +0.15 mV | +0.28 mV | +0.03 mV |
| quant_resolve_mismatch, 4 samples | at most 20 ns | extracted quant | 6.7 to 7.2 ns | | |
| quant_late_moves_mismatch and quant_wrong_bits_mismatch, 4 samples | 0 | extracted quant | 0 and 0 | | |
| capdac_steps, largest over smallest code step | at most 1.1 | extracted capdac | 1.0109 | 1.0094 | 1.0127 |
| noise, per 256-cycle conversion | at most 50 aF | model | 31.9 aF | 32.7 aF | 31.7 aF |
| noise_25af (stretch) | at most 25 aF | model | 31.9 aF | 32.7 aF | 31.7 aF |
| inl, over +-80 fF, endpoint-corrected | at most 0.2 fF | model | 0.0089 fF | 0.0101 fF | 0.0067 fF |
| residual_model, 2 to 9 pF, 10 mismatch samples at tt | within 40 fF | model | 19.6 to 21.5 fF | | |
| residual_model_corners, 2 to 9 pF | at most 30 fF | model | | 24.4 fF | 17.4 fF |
| quant_trip_3sigma, mean +- 3 sigma of 10 samples, referred to int2's weighted sum | within 15 mV | model | -13.4 to +11.9 mV | | |
| vcm_noise, VCM's share at 9 pF | at most 10 aF | model | 9.12 aF | 8.95 aF | 9.73 aF |
| vcm_noise_bypassed, VCM filter bypassed | at least 30 aF | model | 44.4 aF | 49.6 aF | 40.3 aF |
| agreement, model against transistors on the step | at most 0.5 fF | model, extracted int1, capdac, int2, bias, quant | 0.067 fF | 0.226 fF | 0.000 fF |
| logic_bench and logic_reset | 0 | logic, Icarus | 0 and 0 | | |
| flow_violations | 0 | stock OpenROAD flow | 0 | | |
| flow_setup and flow_hold, slow and fast, 5% derate | at least 0 ns | stock OpenROAD flow | 146.8 and 0.104 ns | | |
| int1_ota_gain, int1 alone (`signoff/int1.toml`) | at least 70 dB | extracted int1 | 80.2 dB | 79.4 dB | 80.2 dB |
| int1_ota_pm, int1 alone | at least 55 deg | extracted int1 | 84.2 deg | 71.4 deg | 84.5 deg |
| capdac_drawn_steps, capdac alone (`signoff/capdac.toml`) | at most 1.1 | extracted capdac | 1.0109 | 1.0094 | 1.0127 |
| int2_ota_pm, OTA2's phase-1 loop, int2 alone (`signoff/int2.toml`) | at least 55 deg | extracted int2 | 99.8 deg | 83.2 deg | 85.0 deg |
| bias_mirror_currents, worst deviation from tt, bias alone (`signoff/bias.toml`) | at most 5% | extracted bias | 0.63% | 4.49% | 3.17% |
| quant_alone_resolve, strobe edge to a decision, 1 mV and 100 uV either way, quant alone (`signoff/quant.toml`) | at most 20 ns | extracted quant | 3.3 ns | 5.5 ns | 2.4 ns |

The step is the worse of two pairs of 100-cycle conversions, 2.00 to 2.04 pF and 9.00 to
9.04 pF, each at the code nearest its lower baseline. OTA1's gain is its lowest over Y1 from
0.13 VDD below to 0.125 VDD above VCMF, both baselines with their codes, with int2 and the latch
as its load. OTA2's gain is its lowest over Y2 from 0.22 VDD below to 0.22 VDD above VCM. In the
step runs Y2 stayed within -0.253 to +0.089 V of VCM, lowest at ss_cold and 2 MHz and highest
at tt and 2 MHz. The noise is
an estimate from .noise, since ngspice has no periodic noise analysis. The model draws each
cycle's noise from that estimate and reads the rms of 1250 conversions at each baseline, which
has a standard error of 2% (noise_sigma_af, 0.64 aF at tt). Rows quant_*, noise_bench,
capdac_steps, ota1_pm_phase1, ota2_gain, residual_model_corners and vcm_noise* are the
project's own. The configurations of the drawn cells also passed DRC (the kit's KLayout deck
and Magic's full rules, zero errors) and LVS. All four planted faults were caught: the bias
cell's VBNC diode drawn at L 1 in schematic and layout (ota1_gain), a CapDAC bit built of half
its units in schematic and layout (residual_model_corners), the search's keep threshold
(logic_bench) and int1's layout (LVS).

Every conversion and search also checks that RSTI and CLR follow RST as clkgen registers it, so
a register that flips in the solver fails the run (`doc/failures/clkgen-register-flip.md`).
None did in this run. The quantizer's static preamp puts its trip point at +0.15, +0.28 and
+0.03 mV at tt, ss_cold and ff_hot, against +15.1, +16.9 and +8.2 mV for the StrongARM latch
alone in CI's run of 40b8967, whose input pair kicked the floating SUM
(`doc/failures/quant-offset-kick.md`). In the model's ten mismatch samples at tt the trip point,
referred to int2's weighted sum, lies between -8.1 and +4.4 mV with a sigma of 4.2 mV, so its
mean +- 3 sigma (-13.4 to +11.9 mV) stays inside the 15 mV that ota2_gain's span allows for.
In the quant bench's four samples at tt it lies between -8.2 and +4.3 mV at the bench's plates.

Two stretch rows are missed: noise_25af at every corner, and step_2mhz at ss_cold (+1.67%),
where OTA1 has not settled by the end of phase 2 in the cycles with d = 0
(`doc/failures/step-2mhz-ss-cold-settling.md`).
vcm_noise at ff_hot (9.73 aF) is close to its limit of 10 aF.

`make crossings`, on a clean clone of 5fa89ee with the same circuits, met 74 of its 75
figures at the five crossings, among them quant_trip at every crossing (-0.08 to +0.55 mV). It
missed the stretch row step_2mhz at ss, 0 C, 1.62 V with res and cap low (+1.06%), the same
settling as at ss_cold. The closest of the others to its limit is ota2_gain at ss, 70 C,
1.62 V, 41.5 dB against 40. `make powerup` on the same clone ended on the same code from both
starts at every corner (189, 158 and 226).

`doc/datasheet.rst` gives the electrical characteristics from the same run, with its plots.
`signoff/pending` lists the open items. `doc/crossings.rst` has each block's figures at the
crossings of the ranges and `doc/powerup.rst` the power-up run, both written by `make crossings`
and `make powerup` on the clean clone of 5fa89ee. `doc/model_sweeps.rst`, the model's long
sweeps, comes from a fresh clone of commit bcbb242 and was not run again.

## Use

Each target builds what it simulates first: the netlists from `cells/`, and the layouts of the
drawn cells, which every whole-circuit bench simulates extracted. `make test`'s time is that of
the clean-clone `.ci/run` of 80be9d7, and `make powerup` and `make crossings` ran side by side
on a clean clone of 5fa89ee (the same circuits, with crossings held to nominal devices) after
it, so their wall times include each other's load. The other times come from
a fresh clone of commit bcbb242, whose convert, logic, flow and model runs had fewer drawn cells,
and were not taken again.

| Command | What it runs | Time |
|---|---|---|
| `make layout` | every drawn cell's layout, `build/layout/*.gds`, from `layout/*.tcl` | 4 s |
| `make convert` | the step bench at tt: the 40 fF step at 2.00 and 9.00 pF, at 1 and 2 MHz, eight 100-cycle conversions | 17 min, 21 CPU-min |
| `make logic` | ilocap_cal's testbench around the model, and its reset test, in Icarus | 2 s |
| `make flow` | ilocap_cal through the stock OpenROAD flow, timed at slow and fast | 4 min, 3 CPU-min |
| `make model-sweeps` | the model's block runs at tt, then its long sweeps, into `doc/model_sweeps.rst` | 5 min, 3 CPU-min |
| `make powerup` | the search after a power-up ramp against a settled one at every corner, into `doc/powerup.rst` | 9 min, 35 CPU-min |
| `make crossings` | each block's shortest bench at the five crossings, with nominal devices, into `doc/crossings.rst` | 34 min, 162 CPU-min |
| `make test` | the check that CI runs: the tests, then `signoff run` on each `signoff/*.toml` | 39 min, 256 CPU-min |
| `make datasheet RUN='...'` | the datasheet's table and plots from the last `make test`, which it needs | 3 s |

`make test` needs `signoff`, the project's sign-off tool, on the PATH. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in `signoff/pending`.

Other tools used: xschem, Magic, ngspice (45, with d_cosim and Icarus' ivlng), Icarus Verilog,
Yosys, OpenROAD and its flow scripts (`$FLOW_HOME`), KLayout, and Python 3 with pytest and
matplotlib. The kit is sky130A under `$PDK_ROOT`.

## Operation

Each clock cycle has two phases. In phase 1 (CLK high) OTA1 is in unity gain and Cint floats.
In phase 2 (CLK low) Cint closes the loop, EXC rises, ZD falls and REF moves one rail, so the
charge VDD (CX - CZ -/+ Cref) lands on Cint. SNS sits at the same potential in both phases, so
OTA1's offset and the 22 pF on SNS produce no charge. int2 samples Y1 at the end of phase 2 and
integrates it in phase 1, and the latch decides on a passive sum of Y1 and Y2 at the rising CLK
edge. In the loop's normalised units the sum weights the first integrator by
c = 2. BS = 1 makes REF fall in the next phase 2.

The summing node and its two plates are reset to VCM on P1S and P1DS, which clkgen raises only
when the strobe ends and drops with P1 and P1D, so the latch's input stands still while it
decides. The driver takes BS through a latch that is open while DRV is low and holds while DRV
is high. REF therefore moves on DRV's edges, or in phase 1 when a late bit lands after DRV has
fallen, and never in the gap between P2 opening and P1 closing.

RST is registered on the rising CLK edge. While it is high, both integrators are reset and the
SR latch is cleared. The latch does not fire at the edge that releases the reset, so the first
bit of a conversion, d_0, is always 0. BS holds each bit from 20 ns after the rising edge that
decides it until the next rising edge. d_n steers REF in the phase 2 of cycle n, and it is read
at the end of that phase 2, where the driver has used it: the benches read it 10 ns before the
rising edge, and ilocap_cal at the rising edge. The decimator computes
x = sum (N - n) d_n / (N (N + 1) / 2) with d_n = +-1.

The start-up search (`rtl/ilocap_cal.sv`) sets each CapDAC bit from the MSB, resets the
integrators for one cycle and counts d_0 to d_15 in two cascaded counters. It keeps the bit when
the weighted count shows CX - CZ above minus half an LSB, so the final code is the nearest one.
After 136 cycles it raises DONE, and RANGE when the code ends at 0 or 255.

## Layout of int1

![int1 layout](doc/int1_layout.png)

int1 (OTA1, Cint, Cref, the phase switches and the VCM filter) is drawn by `layout/int1.tcl`,
a Magic script that places the kit's device generators from a table of the schematic's
devices and draws every wire itself. The input pair is a two-row common centroid with dummies
in its own n-well tied to TAIL. The sinks, cascodes and mirror are interdigitated, and each
group has its own guard ring. Cint and the filter capacitor are 2 x 2 arrays of MIM squares,
because the kit's generator stops at 30 um a side. VCMF keeps a label so that the benches can
probe it.

`signoff/int1.toml` checks the drawn cell on its own: DRC in the kit's KLayout deck and in
Magic's full rules, LVS against `cells/int1.sch`, extraction (capacitance only) and OTA1's loop
on the extracted netlist at the three corners. `signoff/ilocap.toml` simulates the same
extracted netlist in every bench of the whole circuit.

## Layout of capdac

![capdac layout](doc/capdac_layout.png)

capdac is drawn by `layout/capdac.tcl`. Its 295 units are painted from the MIM layers, because
the kit's generator puts a bottom-plate contact on m4 where the SNS wiring has to run. They
fill a 23 by 13 array less its four corners, with bit 0 in the centre. Every unit has a twin of
the same bit mirrored through the centre, so each bit and the fixed part have their centroid
there. The pairs are dealt out in order of distance from the centre, which spreads every bit
from the middle to the edge. A ring of 76 dummies and the four corner places close the array.
Their plates are tied to VSS, so LVS drops them as shorted devices.

SNS runs on m4 alone. A strap runs in every column gap, each top plate has a stub to the straps
on both sides, and the straps meet a trunk above the top dummy row, which lies over a grounded
m3 shield with an m4 guard beyond it. The bottom plates drop through via2 onto m2 lines in nine
fixed slots under each column, and the lines run down to one m1 bus per bit. A VSS guard line
runs along each edge of every column, between the straps and the outer slots (see
`doc/failures/capdac-layout-line-coupling.md`). The nine drive gates, each a NAND of CODE and
ZD into an inverter, sit in one row below the buses at the edge away from SNS.

`signoff/capdac.toml` checks the cell as `signoff/int1.toml` checks int1 and holds the ratio of
the largest to the smallest code step to 1.1 on the extracted netlist. The figures below come
from `signoff run signoff/capdac.toml` and from `signoff sim signoff/capdac.toml capdac
--corner tt,ss_cold,ff_hot` with and without `--schematic`, run on commit 6c8bcc2. The run
passed DRC in both decks and LVS, and ended with SIGNOFF PASS.

| Figure | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| largest over smallest code step | extracted | 1.0109 | 1.0094 | 1.0127 |
| code 0 (fixed part) | extracted | 1574 fF | 1818 fF | 1354 fF |
| | schematic | 1479 fF | 1723 fF | 1259 fF |
| code 255 | extracted | 11609 fF | 13407 fF | 9984 fF |
| | schematic | 10909 fF | 12707 fF | 9285 fF |

The extracted units come out 6.4% above the schematic's (39.36 fF against 36.98 fF at tt).
Most of that is m4 over m3 under each top plate, which Magic counts on top of the device model
and gives the kit's own generator cell as well (1.86 fF a unit). Our stubs and taller plates add
about 0.5 fF a unit. The fixed part still stays below 2.0 pF at ss_cold and code 255 above
9.0 pF at ff_hot. The wiring puts another 167 fF between SNS and VSS, mostly from the straps,
the trunk over its shield and the guards. The cell is 152.75 by 123.70 um (18,895 um2). Its
extracted netlist has 433 subcircuit devices (295 units, 80 shorted dummies, 58 transistors)
and 201 capacitors on 39 nodes.

## Layout of int2

![int2 layout](doc/int2_layout.png)

int2 (OTA2, Cs, CI, the load capacitor on Y2, the summing plates C1 and C2 and their switches)
is drawn by `layout/int2.tcl` in the same way as int1. From west to east it holds the
capacitors as single MIM squares, a routing channel, a column of switches, the OTA's channel and
the OTA. OTA2's input pair is a two-row common centroid (dABBAd over dBAABd) in its own n-well
tied to TAIL, the tail is ABA, the mirror and both cascode pairs are ABBA and the sinks AB, each
group in its own guard ring. The switches of Cs and CI sit at the top of their column and those
of C1, C2 and SUM at the bottom beside the plates. VG runs with VSS on both sides in each
channel, because beside Y2 it added 14 fF across CI and put int2's gain 3% low
(`doc/failures/int2-layout-trunk-order.md`). Y2, VG and the plates' nets keep their labels, so
the benches can probe them and the model can find each MIM by the nets it joins.

`signoff/int2.toml` checks the cell on its own, with OTA2's phase-1 loop on the extracted
netlist, Cs into CI with the latch's input device on SUM. The cell is 86.20 by 116.95 um
(10,081 um2). Extraction puts 46.8 fF on SUM (32.6 fF of it to the plates' own bottom nets) and
128 fF on Y2, against the 20 fF that the schematic estimated for each.

## Layout of bias

![bias layout](doc/bias_layout.png)

bias is drawn by `layout/bias.tcl`. The four 14.85 um MIM squares that decouple VBP, VBPC, VBN
and VBNC run along the top, over a channel of one m3 track a net with every pin at its west
end. Below it sit the NMOS diodes with dummies (dNPdKd) in one ring, the mirror in another
(dBCAACBd, with MREF and its two PMOS legs split into two fingers each so that all three have
their centroid in the middle), VBPC's diode in its own, and the VBP filter resistor as four
poly bars. `signoff/bias.toml` holds every mirrored current on the extracted cell, read through
copies of the devices that take it in OTA1, to 5% of the schematic at tt. The cell is 66.65 by
32.16 um (2,144 um2).

## Layout of quant

![quant layout](doc/quant_layout.png)

quant (the static preamp, the StrongARM latch, its full-low detectors, the SR latch and the BS
buffer) is drawn by `layout/quant.tcl`. The latch is two rows, NMOS below and PMOS above, each
in its own guard ring. Every unit of the left half has its partner mirrored about one vertical
axis, net and wire alike: a net and its partner share one track, the tail is split into two
units on either side of the axis, and outp and outn change tracks in mirror image with 0.9 um
of overlap. The SR latch, clear and buffer follow at the east end. The preamp pair sits below
the latch as two rows of eight units in common centroid (ABBAABBA over BAABBAAB) with a dummy at
each end, in its own ring, and its load and tail resistors are one block of poly bars below
that. The first wiring gave the extracted latch 1.2 mV of offset, which the mirrored tail and
track order removed (`doc/failures/quant-layout-symmetry.md`).

`signoff/quant.toml` checks the cell on its own, with the latch's resolve time on the extracted
netlist for 1 mV and 100 uV either way at the three corners. The cell is 73.38 by 55.21 um
(signoff's area figure: 4,047 um2).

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
| `layout/` | Magic Tcl scripts that draw int1, capdac, int2, bias and quant, their shared procedures, and the script of their pictures |
| `spice/ilocap.spice` | top level |
| `rtl/ilocap_cal.sv` | start-up search |
| `model/` | real-number SystemVerilog model of the modulator, and its Icarus drivers |
| `flow/` | OpenROAD flow configuration and constraints of `ilocap_cal` |
| `ilocap/` | decimator, behavioural loop, model parameters and the measurements of the command benches |
| `benches/` | ngspice decks, command benches and the logic's testbenches |
| `signoff/` | sign-off configurations (the whole IP, and each drawn cell on its own), the locked limits and the pending list |
| `tests/` | tests of the measurements, and the planted faults under `tests/faults/` |
| `doc/` | datasheet and its plots, design review, crossings, model sweeps, power-up run, notes on design failures |

## Simulation time

CI must finish within 120 minutes, and a later machine may have only two cores, so `.ci/run`
is held to 180 CPU-minutes of user time. It is over. On a clean clone of commit 80be9d7 with an
empty HOME, on this 8-core machine with nothing else running, `time .ci/run` gave 39 minutes of
wall time and 256 CPU-minutes of user time, with SIGNOFF PASS on every configuration. A second
clean-clone run, of commit 8ec29c0 (the same circuits and benches, with documents, row texts and
the datasheet and crossings scripts changed), took 40 minutes and 262 CPU-minutes on the idle
machine, with SIGNOFF PASS on every configuration and the same figure in every row. signoff
runs every corner and sample of a bench side by side on every core, and each bench runs its own
simulations one after another, so no more than eight run at once. The figures per run are
ngspice's own analysis time (the model bench's own count for the model, and the time from the
first deck to the last for the quantizer bench, which runs on one thread).

| Run | CPU per run | Runs in CI | CPU in CI |
|---|---|---|---|
| 100-cycle conversion at 1 MHz | 160 to 185 s | 12 in step, 6 in agree | 34 min in step, 17 min in agree |
| 100-cycle conversion at 2 MHz | 129 to 147 s | 12 in step | 27 min |
| 136-cycle search (calib) | 248 to 266 s | 14 | 60 min |
| model bench, corner and mismatch sample | 142 to 159 s and 93 to 105 s | 3 and 10, and 2 for a fault | 24 min, and the fault's |
| quantizer bench, nine decks at reltol 1e-6 | 10.5 to 10.7 min | 3 corners and 4 samples | 75 min |

Against CI's run of 40b8967 (202 CPU-minutes), the quantizer bench's four mismatch samples add
about 43 CPU-minutes, and each of its runs takes 10.5 to 10.7 minutes against about 9 for the
latch alone on its schematic. Conversions and searches cost less than there (205 to 236 s and
290 to 328 s), with the preamp in place of the latch's kick on SUM. The two runs' circuits differ
in the quantizer alone, and the cause of the saving was not measured apart. The plan allows one thread 2 minutes for a
conversion and 4 for the search, so both still miss it. Every deck keeps trapezoidal
integration: gear held the registers no better and cost about half as much again
(`doc/failures/clkgen-register-flip.md`). The story of each earlier lever, with its A/B runs,
is in `doc/failures/ci-cpu-time.md`. The seven cells hold 350 transistors, 154 of them in
clkgen, whose delay chains are the next lever.
