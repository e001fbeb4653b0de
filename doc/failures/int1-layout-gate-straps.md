# int1 layout: gates left open by the first script

The first extraction of int1 found 140 nets against 26 in the schematic. Every finger's gate
was a net of its own, because the script called the kit's MOSFET generator with `viagate 0`.
That leaves the poly contacts on li only, so the m1 straps drawn along the contact rows
touched nothing. The generator now keeps its gate mcon (`viagate 100`) and the straps land on
the contact pads.

The next run still missed P1 and P1B. The phase-1 switches share a row with the narrower
phase-2 switches, and the row's gate bus sat on the contact row of the narrowest device, above
S1N and S1P's own pads. Each gate bus now runs on the contact row of the widest device in the
row, and narrower devices reach it with an m1 stub. `signoff extract` then matched.
