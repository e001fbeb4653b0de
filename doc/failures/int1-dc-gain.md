# int1: OTA1 gain stuck near 61 dB

The first sizing gave 61 dB at tt. The input pair (LVT, L=0.5) had 22 uS of output conductance
and the VBN-density sinks sat only 0.12 V past VDSAT, so the folding nodes were near 25 kohm.

The pair went to W=240 L=1, the sinks got their own low-Vov bias (a 5 uA leg into an nfet
diode W=4 L=2), and the cascodes and mirror went to L=2 and L=3. The sinks still sit at the
VBNC level but now have 0.25 V of margin. Gain is 74.7 to 77.0 dB over the three corners.
