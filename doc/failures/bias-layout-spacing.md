# bias layout: well and via spacing in the first drawing

The first drawing of bias passed LVS and failed DRC in both decks with two faults.

The mirror's ring and the ring of the VBPC diode stood 1.5 um apart. Each ring's n-well reaches
0.2 um beyond it, so the wells were 1.1 um apart against the 1.27 um of nwell.2a. The rings of
the device row now stand 2.0 um apart.

The mirror ring's VDD tie and the drop from CBPC's bottom plate landed 0.52 um apart on the VDD
track. Their via2 pads are 0.4 um wide against the track's 0.3 um, which left a 0.12 um notch in
m3 between them (m3.2 asks 0.3 um). The script placed stubs at least 0.6 um apart, which is
enough on m2 but not for two pads on one track. It now keeps every pair of stubs that overlap
0.8 um apart, and the drops of the capacitors take the first places that meet that.
