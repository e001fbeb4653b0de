# calib: the search counted two bits on every clock

The first start-up search runs ended at codes 15 and 224 for 2.0 and 9.0 pF, and their trials
lasted 8 cycles instead of 17. The bench's adc_bridge had separate low and high thresholds, so a
falling CLK passed through the unknown state, and Verilog took both 1 to x and x to 0 as a
negedge. Every register of ilocap_cal advanced twice per cycle and INT_RST fell at the same edge
that started a trial.

The bridge into d_cosim now has a single threshold at VDD / 2, so each CLK edge is one event.
A run of the search logic alone then held INT_RST for exactly one cycle and spaced the trials
17 cycles apart.
