# quant: a half-made decision could reach the SR latch

The design review records a 256-cycle conversion at ss_cold in which BS moved long after its
strobe, close to a falling CLK edge. In the cell, the stage between the StrongARM outputs and the
SR latch was a pair of plain inverters (W 0.42 over 0.84). They switch at 0.80 V at ss_cold,
0.88 V at tt and 0.96 V at ff_hot, while the latch outputs balance at 0.78, 0.93 and 1.10 V with
a zero input (DC runs of the cell with the strobe held high). At ss_cold the threshold lay above
the balance point, so while the outputs sat near balance both inverters passed them on and set
and reset were both half asserted. A decision still unmade when the strobe ended was then handed
to the SR latch by the precharge.

Each side now has a full-low detector with a weak long pull-up (nfet W 1, pfet W 0.42 L 1) that
switches at 0.61 V at ss_cold, 0.65 V at tt and 0.67 V at ff_hot, below the balance point at every
corner. A NAND after it asserts set only when its own side is low and the other output is still
high. A balanced or half-made decision asserts neither input of the SR latch, so the precharge has
nothing to release and BS keeps its previous value. Two inverters per side keep the SR latch's
state off the detectors.

The failure was not reproduced in a block run. The quant bench passes at ss_cold with the old cell
as well as the new one. So does a run with the two cells side by side on one clock generator, each
with both latch inputs tied to VCM: the solver's own asymmetry resolves even a tied latch inside
the strobe, the old cell by 9.1 ns and the new one by 15.9 ns after the rising CLK edge (the strobe
ends near 18 ns). The new detectors need the deeper swing, which is why they are slower there. The
conversion that failed has not been rerun.
