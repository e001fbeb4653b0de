# CapDAC bit readings skewed by drive leakage at ff_hot

With minimum-length (0.15 um) bottom-plate inverters, the capdac bench read a step ratio of
1.026 at ff_hot, against 1.0001 at tt. The 12 um PMOS of bit 7 leaks about 0.5 uA when it is off,
which lifts the low bottom plates by about 0.1 mV and, in the AC run, sends about 2e-4 of each low
group's current into VDD. That current appears in the fixed-part reading and is lost when the bit is
set, so bit 7 read 0.8 fF short and the MSB step came out 31.0 fF against a 31.5 fF unit.

Every bottom-plate inverter now uses L = 0.25 um. Leakage drops by orders of magnitude, the step
ratio is 1.0001 at all three corners, and the time constants stay near 2 ns.
