# int2 layout: VG beside Y2 in the routing channels

The first trunk order put VG next to Y2 in both channels. Extraction then gave 34.5 fF from VG
to Y2. About 20 fF of that is the fringe that Magic finds around every 14 um square (CS reads
20.4 fF from plate to plate on top of its device), and the other 14 fF sat in parallel with CI.
That lowered int2's gain Cs/CI by about 3% against the ratio of the squares' areas.

A second order put VCM between VG and Y2, which only moved the coupling. Y2 then had 16 fF to
VCM, which is OTA2's non-inverting input.

VG now runs between VDD and VSS in the OTA's channel and between VCM and VSS in the switches'
channel, so VSS lies between VG and Y2 in both. VCM's m4 bridge lies between those of VG and
Y2. VG to Y2 reads 26.0 fF (gain about 1% low) and Y2 to VCM 4.0 fF.
