# quant: the trip point is set by the input pair's kick, not by SUM's reset

The design review found SUM reset while the latch was still deciding, and the quant bench read
its trip point at 14.7, 17.1 and 4.3 mV (tt, ss_cold, ff_hot). SUM and its plates are now reset
on P1S and P1DS, from the strobe's end, and the quant bench's clkgen carries the top's phase
loads. The trip point hardly moved: CI's run of 40b8967 read +15.1, +16.9 and +8.2 mV.

SUM floats during the decision, with both plates open and about 40 fF to ground. When the
latch's tail turns on, the input pair's channels form and draw their charge from the gates. SUM
keeps that step, while INP recovers through VCM's source. The kick therefore sets the trip point,
and it grows with the pair's gate area. A deck with the pair four times wider (W 1.68) read
39.2 mV at tt against 15.0 mV for W 0.42, so the larger pair that the mismatch needs (about
15 mV sigma now, 5 mV wanted) cannot be had by sizing alone.

The fix being worked on is a static preamp ahead of the StrongARM, whose bias does not change at
the strobe, so that the latch's kick lands on two outputs of equal impedance. It read +0.14,
+1.36 and -1.23 mV in the quant bench and about 4 mV sigma over three mismatch samples, but it
has not run in the whole circuit, so the cell in this tree is still the StrongARM alone. The item
is open in `signoff/pending` as quant_offset_mismatch.
