# capdac layout: bottom-plate lines coupled to the SNS straps

The first drawing of capdac passed DRC and LVS but missed its own row. At tt the largest code
step over the smallest was 1.1195 against a limit of 1.1, with the MSB step at 42.2 fF and the
smallest at 37.7 fF (`signoff sim signoff/capdac.toml capdac --corner tt`). The units
themselves were fine. An extraction with every unit's via2 left out, so that each bit's lines,
bus and gate formed a net of their own, put the same 2.13 to 2.16 fF between SNS and every
bottom plate. The lines were the problem. Each column carries its nine bottom-plate lines in
m2 slots under the plates, and the slots of the fixed part and of bit 7 lie next to the SNS
straps in the column gaps. Bit 7's lines took 8.97 fF from the straps, while the lines of bits
0 to 6 took 5.93 fF together. A step in which bit 7 turns on and the lower bits turn off
therefore gained about 3 fF. Moving the slots 0.3 um inward changed almost nothing, because
the plates shield the lines from the straps' fringe only in part.

Two changes fixed it. Every column now has a VSS guard line in m2 along each edge, between
the straps and the outer slots. The bottom plates also reach 0.9 um above and below their capm
instead of 0.2 um, the most that the 1.34 um from the next row's capm (capm.11) allows, so a
line lies open to the straps for only 0.45 um of each row gap. Bit 7's lines now take 0.52 fF
and those of bits 0 to 6 take 1.02 fF together. The ratio is 1.0109 at tt, 1.0094 at ss_cold
and 1.0127 at ff_hot (`signoff run signoff/capdac.toml`). The guards add about 9 fF between
SNS and VSS.
