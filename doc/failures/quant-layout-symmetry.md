# quant layout: 1.2 mV of offset from the first wiring

The first drawing of the cell passed DRC and LVS, but its extracted netlist had an offset of
-1.24 mV at tt (-1.31 mV at ss_cold, -1.22 mV at ff_hot) against zero for the schematic. It was
measured with both inputs driven alike through 10 kohm and the trip point found by halving. A
copy of the extracted netlist without the capacitors on outp, outn, net1 and net2 read -0.04 mV,
so the latch's own wiring was the cause, not the devices.

The StrongARM latch reacts to very small differences there, because its outputs discharge by
several hundred millivolts before they regenerate. Three things differed between the two sides:

- The tail sat alone on the axis with its drain column on the right, so net2 saw 0.5 fF more of
  net3 than net1 did, and net1 saw 0.2 fF more of STRB. Both nets swing at the strobe.
- setq runs the whole length of the latch to the SR stage at the east end. It was placed on the
  track next to outp's and outn's, and gave outp 0.27 fF more than outn.
- Where outp and outn change tracks, outp ran on m3 over the tail's columns for 3.4 um with outn
  on m4 above it.

The tail is now two units mirrored about the axis (W 1 each, nf 2 in the schematic). net1 and
net2, net3 and STRB take the tracks above outp and outn before the other nets, so setq lies
farther out. Both rows leave the axis free, so no column runs under the crossing, and the
crossing now overlaps for 0.9 um. The extracted offset is now +0.13 mV at tt, +0.16 mV at
ss_cold and +0.11 mV at ff_hot, and outp and outn each carry 21.62 fF of wiring.
