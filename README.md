# Ilocap

Ilocap is a capacitance-to-digital converter IP for SKY130 at 1.8 V. It reads a capacitive
pressure sensor with a 2 to 9 pF baseline and is specified to resolve 50 aF rms in a 256-cycle
conversion. The converter is a second-order switched-capacitor incremental sigma-delta
modulator with charge balancing. A zoom-in CapDAC on the first integrator's virtual ground is driven in antiphase to
the sensor, so only CX minus CZ reaches the 160 fF reference capacitor Cref. One driver swings
the sensor, the CapDAC and Cref between the same rails, so the supply cancels from the result
x = (CX - CZ) / Cref. At start-up a successive search in SystemVerilog finds the CapDAC code that
cancels the baseline.

```
 sensor               +------------------ int1 -------------------+
 EXC o--1k--||--+-----| SNS (virtual ground)       Cint 4 pF      |     int2          quant
  (bench)   CX  |     | Cref 160 fF <-- REF        OTA1           |-Y1-> OTA2 -Y2-> SUM -> StrongARM -> SR -> BS
               2p =   | VCM -> RC filter -> VCMF                  |                              |
                |     +-------------------------------------------+                              D
             capdac: 1.48 pF fixed + 8 bits of 37 fF units,          clkgen: P1, P2, delayed copies, DRV, STRB, CLR, RSTI
             top plates on SNS, bottom plates from ZD and CODE       driver: EXC, ZD, REF (steered by D)
             bias: mirror of IBIAS                                   ilocap_cal (logic): CODE, INT_RST, DONE, RANGE
```

RESULTS_SECTION

## Use

```
make convert    # the 40 fF step at both ends of the range at typical, and its 2 MHz run
make layout     # int1's layout, build/layout/int1.gds, from layout/int1.tcl
make crossings  # each block's shortest bench at the crossings, into doc/crossings.rst
make test       # the check that CI runs: the tests, then signoff run on each signoff/*.toml
```

`make test` needs `signoff`, the project's sign-off tool, on the PATH. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in `signoff/pending`.

Other tools used: xschem, Magic, ngspice (45, with d_cosim and Icarus' ivlng), Icarus Verilog and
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
| `layout/` | Magic Tcl script that draws int1, and the script of its picture |
| `spice/ilocap.spice` | top level |
| `rtl/ilocap_cal.sv` | start-up search |
| `ilocap/` | decimator, behavioural loop and the measurements of the command benches |
| `benches/` | ngspice decks and command benches |
| `signoff/` | sign-off configurations (the whole IP, and int1 as drawn), the locked limits and the pending list |
| `tests/` | tests of the measurements, and the planted faults under `tests/faults/` |
| `doc/` | design review, crossings, notes on design failures and int1's layout picture |

SIMTIME_SECTION
