# int1: regular PMOS mirror and tail run out of headroom at ss_cold

The first OTA1 used pfet_01v8 devices at the VBP density (W=2 L=1 per 10 uA) for the tail and
the top mirror. At ss_cold that device needs VSG = 1.40 V and a VDSAT of 0.34 V, so the mirror
diode sat at 0.22 V and the left branch collapsed, and the tail was left with 0.2 V across it.

We moved the top mirror and the PMOS cascodes to pfet_01v8_lvt and fed the tail from a local
low-Vov diode (pfet_01v8 W=17 L=1 at 10 uA, VDSAT 0.13 V). VBPC is now set for the LVT mirror
density (W=8 L=1 per 10 uA), not for a VBP-density source, so the output reaches about VDD - 0.5 V
at ss_cold.
