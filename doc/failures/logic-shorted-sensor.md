# logic: the search ran the wrong way with a shorted sensor

In the logic bench at typical parameters, the shorted-sensor case (CX = 100 pF) ended the search
at code 0 with RANGE set, where a baseline above the CapDAC's span must end at 255. The bench's
own count of the model's bits agreed with ilocap_cal in every trial, so the logic kept its rule.
Every bit that the model gave was 0.

The model takes OTA1's crossover from a straight line in the capacitance on SNS through its two
points (15.6 pF at 5.86 MHz and 22.6 pF at 4.15 MHz in the typical parameter file), and beyond the
second point it extrapolates. The line reaches zero at 39.6 pF on SNS, which is a CX of about
26 pF, and is negative at 100 pF. The settling loss then exceeds 1 and each phase-2 packet changes
sign, so the modulator sees CX far below the CapDAC.

The model now holds the crossover at its end values outside its two points. The 100 pF search
then ends at 255 with RANGE, and `benches/logic.py` reports no failure in either run.
