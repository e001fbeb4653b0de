# step_2mhz at ss_cold: OTA1 has not settled when phase 2 ends

The stretch row step_2mhz reads +1.67% at ss_cold in CI's run of 80be9d7 (the 9.00 pF pair),
against +0.54% for the same pair at 1 MHz, and `make crossings` on a clean clone of 5fa89ee,
with the same circuits, read +1.06% at ss, 0 C, 1.62 V with res and cap low. The 9.04 pF conversion of that run was run again
once outside CI, at 1 and 2 MHz, from the run's own decks with SNS, VCMF, Y1, EXC, REF, ZD, the
phases, DRV and CLK saved, and SNS - VCMF was read 1 ns before each rising CLK edge.

| Clock | SNS - VCMF at the end of phase 2, d = 1 | the same, d = 0 | Y1's move in the last 20 ns, d = 1 and d = 0 |
|---|---|---|---|
| 1 MHz | -0.013 mV | +0.012 mV | -0.015 and 0.000 mV |
| 2 MHz | -0.005 mV | +0.219 mV | +2.08 and +0.35 mV |

At 2 MHz OTA1 has not brought SNS back to VCMF by the end of phase 2 in the cycles with d = 0
(38 of 98 cycles). In phase 1 OTA1 then pulls SNS to VCMF while Cint floats, so the charge of
that last 0.22 mV on the roughly 20 pF at SNS (4.3 fC, 1.4% of Cref VDD) never reaches Cint.
A loss in the d = 0 cycles alone acts as a feedback charge that is smaller by that share in
those cycles, and it adds about half of it, +0.7%, to the step's gain. That is most of the 1.1
points by which the 2 MHz error exceeds the 1 MHz one. The rest was not traced. REF and EXC
cross mid-supply 16 to 19 ns after the falling edge at both clocks, so the drive is not late.

The loss depends on the bit's direction, which points at OTA1's slew, where its sourcing current
is the weaker (ota1_source_ua and ota1_sink_ua in the model bench). More output current in
OTA1, or a longer phase 2 than half of a 2 MHz period, would close it. Neither was tried, and
the row stays in `signoff/pending` as step_2mhz_ss_cold.
