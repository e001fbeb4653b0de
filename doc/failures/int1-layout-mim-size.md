# int1 layout: MIM plates too large for the kit

The kit's MIM generator stops at 30 um a side and clamps anything larger with only a warning, so
Cint (31.47 um) and the VCM filter's capacitor (49.85 um) came out smaller than drawn in the
schematic. The kit's KLayout deck also flags any capm plate wider than 40 um in both
directions (capm.6). Both capacitors are now drawn as 2 x 2 squares of a quarter of the area
(15.735 um and 24.925 um), with the top plates joined on m4 and the bottom plates on m3.
Netgen adds parallel MIM devices by area, so the layout still matches the single device of the
schematic.

Two smaller DRC errors showed up on the same pass. The filter's guard ring with contacts on all
four sides put overlapping mcon at its corners (mcon.1, mcon.2), so its m1 contacts are now
on the bottom side only, where it meets the VSS rail. A trunk with one tap was a bare via pad
under the m3 minimum area (met3.6), so every trunk now runs 0.3 um past its last tap.
