# step: Cref read in phase 1 counted charge that the loop never integrates

With int1 extracted, the 40 fF step read +2.2% at 2 pF and +2.4% at 9 pF at tt, against
-0.05% and -0.20% with int1's schematic. The step bench took Cref from an AC run of int1 in
phase 1, with SNS held and Y1 tied to it through S1. The layout couples REF to Y1's side of
Cint, and in that run the charge reaches the source on SNS, so Cref read 171.8 fF. In a
conversion REF moves in phase 2, where OTA1 holds Y1 and takes that charge. The same AC run in
phase 2 with Y1 held reads 167.9 fF, and the two conversions of the step put the loop's own
Cref at 168.1 fF.

Cref is now read in phase 2 with SNS and Y1 held. The schematic has no such coupling, so its
reading does not move.
