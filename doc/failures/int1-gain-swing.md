# int1: OTA1's gain falls at the low end of Y1's swing

In a conversion at ss_cold, Y1 ended phase 2 as far as 0.32 V below VCMF, where the output
cascode left saturation and the gain fell to 43 dB. The folding nodes sat at 0.46 V because the
VBNC diode in bias (W=1 L=4.5) was long.

Cint went from 2 to 4 pF, which halves the swing (int2's sampling and summing capacitors doubled
with it, so the loop's coefficients are unchanged), and the VBNC diode went to L=3, which puts
the folding nodes at 0.38 V at ss_cold. OTA1's gain is now at least 71.7 dB for Y1 within
0.15 VDD of VCMF at all three corners.

The crossing runs later moved the VBNC diode to L=2.5 and the VBPC diode to L=1.5, and then
the VBNC diode to L=2.2 with sinks three times wider (int1-gain-crossing.md).
