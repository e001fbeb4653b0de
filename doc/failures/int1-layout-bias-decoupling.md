# int1 layout: the redesigned OTA1 on the first try

Two faults came in with the noise redesign of OTA1 (4 pF Cint, degenerated sinks, filtered
and decoupled NB and TB).

The larger Cint raised the m4 bar that joins its top plates to the height of the m4 wire that
carries VCMF from the filter's last bar to its trunk. LVS found VCMF merged into SNS. The
filter's wire now runs at least 3 um above the Cint bar.

The two MOS decoupling capacitors (W=60, L=15, four fingers each) were first drawn as 2 x 2
units inside one tap ring. The inner corners of the units were about 16 um from the ring, and
Magic's full rules flagged them (LU.2 for the nfet, LU.3 for the pfet, 15 um at most). Each
capacitor is now one row of four units, which keeps every point of diffusion within about
9 um of the ring.
