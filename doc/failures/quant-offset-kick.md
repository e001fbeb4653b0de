# quant: a larger input pair only moved the trip point further

Four mismatch samples of the earlier cell put the trip point between -10.7 and +31.9 mV, about
15 to 18 mV sigma, which is what Pelgrom's law gives for the StrongARM pair (nfet_01v8_lvt
W 0.42 L 0.3, 15.4 mV per device from the kit's 5.456 mV um). The plan was to make the pair
about twenty times larger. That does not work, because SUM floats during the decision. Once
phase 2 ends both plates of int2's sum are open, so SUM sees only about 40 fF to ground. When
the tail turns on, the pair's channel forms and draws its charge from the gates, and SUM keeps
the step while VCM recovers through its source. The trip point is therefore set by the kick,
and the kick grows with the gate area.

The design review found SUM reset while the latch was still deciding. SUM and its plates are now
reset on P1S and P1DS, from the strobe's end, and the quant bench's clkgen carries the top's
phase loads, yet CI's run of 40b8967 still read the trip point at +15.1, +16.9 and +8.2 mV (tt,
ss_cold, ff_hot) without mismatch. An exploration deck under `build/` with the same circuit read
15.0 mV for the old pair and 39.2 mV for one four times wider (W 1.68), so the pair size needed
for 5 mV sigma would have put the trip point far outside the bench's 40 mV bracket.

The cell now has a static preamp in front of the StrongARM latch. It is an nfet_01v8_lvt pair
(W 16.8 L 0.5 each, eight units) with 140 um high-resistance poly loads and a 60 um poly tail,
and it draws about 6 uA at tt. Its bias does not change at the strobe, so its gates take no
charge from SUM. The StrongARM's kick now lands on the preamp outputs, which have equal
impedance on both sides. The StrongARM pair (W 1.68 L 0.3) and the cross-coupled nfets (W 2)
sit behind a preamp gain of 9. The trip point contributions at tt, from gate offsets of each
device in turn, are listed below.

| Device | Area | Sigma of one device | Sigma at the input, pair |
|---|---|---|---|
| preamp pair M48, M49 | 8.4 um2 | 1.88 mV | 3.0 mV |
| StrongARM pair M2, M3 | 0.50 um2 | 7.7 mV | 1.4 mV |
| cross-coupled nfets M4, M5 | 0.30 um2 | 6.1 mV | 0.6 mV |
| cross-coupled pfets M6, M7 | 0.15 um2 | 15.1 mV | 0.1 mV |

Together they give 3.4 mV sigma. Tried in the quant bench on the schematic, before the cell was
drawn, the trip point read +0.14, +1.36 and -1.23 mV at tt, ss_cold and ff_hot.

With the cell drawn and extracted in every bench, CI's run of 80be9d7 read the trip point at
+0.15, +0.28 and +0.03 mV, with decisions complete within 6.9, 12.6 and 5.2 ns. Its four
mismatch samples at tt read +4.29, -8.21, +1.56 and +2.19 mV, with no wrong bit or late move
and every decision complete within 7.2 ns. The model's own trip search over ten samples gave
4.2 mV sigma referred to int2's weighted sum (row quant_trip_3sigma), somewhat above the 3.4 mV
of the table. The whole circuit converted at every corner with the new cell (rows step,
residual and agreement), and Y2 stayed within -0.253 to +0.089 V of VCM in the step runs.
