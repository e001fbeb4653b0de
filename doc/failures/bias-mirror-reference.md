# bias_mirror: leg currents read 0.6% apart between schematic and layout

The bench reads each leg's current with a copy of the leg's diode whose drain follows the line.
The copies were first written like the schematic's devices except for nrd and nrs, which Magic
does not write into an extracted netlist. The references for the row were then taken from the
copies on the schematic at tt. The extracted cell read 0.64% below them at tt, although the
drawn diodes carry the same currents as the schematic's (9.9654 against 9.9651 uA for VBN).
The schematic's diodes have nrd and nrs of 0.29 squares and the copies had none, so in the
schematic the copies read about 0.6% high.

The copies still carry no nrd or nrs, because the row is judged on the extracted cell, where
they now read the diodes exactly. The references are the schematic's diode currents at tt,
read with @m probes in a run with `--schematic`. The schematic's figures keep the 0.6% error of
the copies. OTA1's tail reference current is read in the replica of its own leg and needs no
copy. It still falls 0.63% from schematic to layout at tt, because VBN drops by 1 mV when the
diode loses its nrs.
