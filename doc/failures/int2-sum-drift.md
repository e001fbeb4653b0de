# int2: SUM moved after phase 2 ended and flipped decisions

With C1 tied straight to Y1, SUM followed Y1 into the non-overlap gap. Once the phase-2 switch
of int1 opens, OTA1 runs open loop and Y1 drifts a few mV before the strobe, which moved SUM
by 2 to 3 mV and flipped about 2% of the decisions near zero.

Both summing capacitors now have switched bottom plates, taken to Y1 and Y2 on P2 and to VCM
on P1D, with SUM reset on P1. SUM is frozen from the moment P2 falls, and the latch stand-in
then agreed with the sign of SUM in every cycle.
