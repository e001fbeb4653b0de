Design review
=============

The architecture was reviewed before any circuit was designed, by reading the plan and by
behavioural runs of the loop and of the kit's MIM equations. A second reading of the plan later
found one more case (row 6). The first whole circuit was reviewed once it converted at every
corner, from its netlists, a plotted conversion at ss_cold and static-phase .noise runs of int1
(rows 7 to 11). The drawn core and the model were reviewed once the whole specification was
built, from the model, the search's testbench, the noise bench and the layout script, with
operating points of the extracted int1 and Icarus runs of the model (rows 12 to 16). The landing
with the CapDAC drawn was reviewed from a clean-clone CI run, held-out 256-cycle conversions, a
rerun of the crossing that failed with clkgen's and the quantizer's inner nodes saved, short block
runs of clkgen, driver, int2 and quant, and the quant bench with four mismatch samples (rows 17
to 21). The table keeps each failing case with its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The first bit after reset was undefined, and a decimator that starts one bit late reads
       the 40 fF step at 9.00 pF about 2% high at every corner. With the latch left alone by
       reset, the second conversion starts from the first one's last bit and the step reads
       -16%. The search rounds to -34 or +2 fF instead of the half-LSB point.
     - fatal
     - RST clears the SR latch and holds the strobe off. d_0 is the bit that steers REF in the
       first phase 2 after release, so it is always 0. The decimator weights d_0 to d_(N-1) by
       N down to 1 over N (N + 1) / 2, and the search counts d_0 to d_15 (136 in all).
     - ``tests/test_decimator.py`` (window shifted one cycle each way reads 1.5 to 3% off);
       the step bench fails when d_0 is not 0; rows step_tt, step and residual; the logic
       bench (``benches/cal_tb.sv``, row logic_bench)
   * - 2
     - One MIM device per CapDAC bit is not binary at the cap corners. At ff_hot (cap low) and
       CX = 5.509 pF the step from code 127 to 128 is 1.67 LSB, and the search leaves 42 fF.
     - serious
     - The CapDAC is built from 295 unit devices of 4.15 um square, 40 fixed and 2^k for bit
       k, each its own instance.
     - ``benches/capdac.sp`` prints the largest over the smallest code step at every corner,
       held by the project's row capdac_steps; the model's 2 to 9 pF sweep in rows
       residual_model (10 mismatch samples) and residual_model_corners (ss_cold and ff_hot)
   * - 3
     - SNS follows VCM in both phases, so VCM noise from the bench's 10 kOhm source lands on
       Cint with the full 22 pF of SNS, 52 to 80 aF per conversion against 50 aF.
     - serious
     - int1 feeds OTA1's VCM input through a poly resistor into a MIM capacitor, with a time
       constant of at least 5 us. Every bench feeds VCM through 10 kOhm.
     - Every deck and command bench (``ilocap/bench.py``); the model's rows noise and
       vcm_noise, and vcm_noise_bypassed, which computes VCM's share with the filter bypassed
   * - 4
     - At ss_cold (1.62 V, VCM = 0.81 V) a pfet_01v8_lvt input pair with its body at VDD needs
       about 1.58 V against 1.57 V available.
     - serious
     - OTA1's input pair sits in its own n-well tied to its common source.
     - Rows ota1_gain, ota1_pm and step at ss_cold
   * - 5
     - The 16-cycle decision errs by up to 2.7 fF at cap high, OTA leakage at 70 dB moves the
       step by up to 65 aF, and LSB over Cref moves 2.3% across cap corners.
     - minor
     - Budgets corrected. Both still close (residual 29 fF of 40, step 295 aF of 400).
     - Rows residual and step at every corner
   * - 6
     - With RST released at a falling CLK edge, the phase 2 that starts there belongs to d_0,
       so a search counting from the next edge reads d_1 with weight 16. The keep threshold
       moves from -0.116 to -0.214 Cref, about -40 fF at cap high.
     - serious
     - clkgen registers RST on the rising CLK edge and holds the strobe off at the edge that
       releases it. The logic drops INT_RST at a falling edge and reads BS at the rising
       edges after that, d_0 at the second one, with weight 16 (row 11 moved the reading from
       the falling edges to the rising ones).
     - The step bench (d_0 must read 0 at the end of its phase 2); rows residual and
       residual_mismatch; the logic bench (row logic_bench)
   * - 7
     - Static-phase .noise of int1 with its real loads, folded at 1 MHz with the CoI weights and
       the phase-1/phase-2 correlation kept, gave 51 to 62 aF at tt and 67 aF at ss_cold for
       CX = 9 pF, against 50 aF. OTA1's sinks had more gm than its input pair, so its excess
       factor was about 9. They gave about 75% of the thermal noise and 95% of the flicker left
       after the offset-compensated sampling.
     - serious
     - OTA1 now puts 112 uA into its input pair and 10 uA into each folding branch. The sinks
       are W 96 L 2 (row 8), each degenerated by 2.1 kOhm of poly, with a replica bias leg.
       TB and NB reach their devices through 55 kOhm into 8 pF MOS capacitors. Cint went to
       4 pF (row 8).
     - ``benches/noise.py`` prints the per-conversion estimate for CX = 2 and 9 pF at every
       corner, held to 50 aF by the project's row noise_bench; ``tests/test_noise.py``; the
       model's row noise, which draws each cycle's noise from the same computation
   * - 8
     - loop1 held Y1 at VCM, the one level where OTA1's gain is best. In a 9.04 pF conversion
       at ss_cold Y1 ended phase 2 up to 0.32 V below and 0.44 V above VCMF, and there the gain
       fell to 43 dB because VBNC put the folding node at 0.43 V.
     - serious
     - Cint went from 2 to 4 pF, which halves Y1's swing. int2's sampling and summing
       capacitors doubled with it, so the loop's coefficients are unchanged. In bias the VBNC
       diode went from L 4.5 to L 2.5 and the VBPC diode from L 2.2 to L 1.5, which hold the
       gain at both ends of the swing. At ss, 70 C, 1.62 V that still left 68.2 dB, so the
       sinks went from W 32 to W 96 for a lower Vdsat and the VBNC diode to L 2.2.
     - ``benches/loop1.py 2`` steps Y1 from 0.13 VDD below to 0.125 VDD above VCMF and
       reports the lowest gain as ota1_gain. The step bench prints Y1's lowest and highest
       level at the end of phase 2 (y1_low_v, y1_high_v). At ss, 70 C, 1.62 V the gain is
       73.8 dB on the extracted int1 (``doc/crossings.rst``).
   * - 9
     - The loop benches ran CX = 9 pF at code 0 with 0.3 pF on Y1. The least phase margin is
       at CX = 2 pF with its code and int2 on Y1, 74.7 deg at ss_cold against the 83.9 deg
       reported. OTA2 had no bench in its hold phase (67.2 deg at ff_hot).
     - minor
     - Both baselines run at their own codes, with the driver, the CapDAC, int2 and the latch as
       the real neighbours. OTA2 runs in both of its loop states.
     - ``benches/loop1.py`` (rows ota1_gain, ota1_pm, ota1_pm_phase1) and ``benches/loop2.py``
       (ota2_pm), each printing the worst case
   * - 10
     - Every schematic was a grid of symbols joined only by net labels, so int1.sch showed 48
       devices in rows and no folded cascode.
     - serious
     - Every cell is drawn as its circuit, with supply on top, ground below, signal left to
       right, wires inside each stage and labels between stages. The CapDAC's units are vector
       instances, one per group.
     - netgen compared each redrawn netlist with the one before: driver, clkgen and capdac
       "Circuits match uniquely" with no property error. int2 and bias match in devices and
       nets, with only the sizes changed in row 8 and for the crossings differing. int1 was
       redesigned (rows 7 and 8), and its drawing matched the netlist it was sized from. quant
       was redesigned (row 11).
   * - 11
     - After a near-zero decision at ss_cold, BS moved 2.7 ns after a falling CLK edge, about
       500 ns after its strobe. The driver steered REF with the new bit while the bench read the
       old one, so a 256-cycle conversion read 0.63 fF off and a 40 fF step -1.9%.
     - serious
     - The plain inverters between the latch and the SR stage switched above the latch's
       balance point at ss_cold, so a half-made decision reached both SR inputs and the
       precharge released them together. Each side now has a full-low detector that switches
       below the balance point at every corner, and a NAND that sets the SR latch only when its
       own side is low and the other still high. A balanced decision leaves BS as it was. The
       step bench reads each bit 10 ns before the phase 2 that it steered ends, and ilocap_cal
       reads it at the rising CLK edge that ends that phase 2, where the driver has used it.
     - ``benches/quant.py`` at every corner, inputs of 1 mV, 100 uV, 10 uV, 1 uV and zero about
       the trip point in both signs: rows quant_resolve, quant_late_moves and quant_wrong_bits.
       Every conversion and every search fails if BS moves between 20 ns after a rising CLK
       edge and the next one (``late_moves`` in ``ilocap/measure.py``, with its tests). The
       256-cycle conversion of the failing case was not run again, and the old quant cell
       also passed the quant bench, so the bench did not reproduce the failure. The later moves
       at falling edges (CI's 2 MHz run at ff_hot, and the crossing at ff, 70 C, 1.98 V) were
       not the latch's: in the crossing's rerun with the inner nodes saved, clkgen's RST
       register flipped in the solver and CLR cleared BS (row 17). The case above was never
       rerun with those nodes saved, so it may have been the same.
   * - 12
     - OTA1's gain missed 70 dB hot at low supply: loop1 read 68.2 dB at ss, 70 C, 1.62 V and
       70.8 dB at ff, 70 C, 1.62 V, inside the operating range. At Y1's lowest level there
       (about 0.60 V) the sinks had 41 mV to spare, so lowering VBNC only moved the shortage
       from the output cascode to the sinks.
     - serious
     - The sinks went from W 32 to W 96 at L 2 and the same current, which brings their Vdsat
       to about 0.12 V, and the VBNC diode from L 2.5 to L 2.2. int1 was drawn again from
       ``layout/int1.tcl``. OTA2 shares VBNC, and its gain fell by about 1.7 dB, which no row
       holds.
     - loop1 at every crossing in ``doc/crossings.rst``: 73.8 dB at ss, 70 C, 1.62 V and at
       least 74.8 dB at the other four, on the extracted int1. Rows ota1_gain and
       int1_ota_gain at every corner.
   * - 13
     - The model took OTA1's slew current from the 113 uA tail. The extracted int1 sources
       only +22.4 uA and sinks -29.8 uA into a held Y1 at tt with SNS 0.3 V either side of VCMF,
       so the model slewed about five times too fast one way. No figure moved at 1 MHz, but the
       2 MHz runs and the search's first trials were misjudged.
     - minor
     - A phase-2 operating point of int1 with its real neighbours, Y1 held at VCM and SNS
       forced 0.3 V below and then above VCMF, gives both output currents. The model slews at
       the smaller one over Y1's load plus Cint in series with SNS.
     - The model bench prints ota1_source_ua and ota1_sink_ua, and ``tests/test_model.py``
       covers ``slew_current``. The agreement bench was not run at 2 MHz.
   * - 14
     - ``benches/cal_tb.sv`` derived its keep threshold (61) as ``rtl/ilocap_cal.sv`` does and
       never compared the final code with CX, so a threshold wrong in both passed.
     - serious
     - The bench works out the threshold from the model's own LSB and Cref, and checks at DONE
       that abs(CX - CZ) is at most half an LSB plus one count of the 16-cycle decision
       (2 Cref / 136) for every baseline inside the CapDAC's span, 18.49 + 2.47 = 20.96 fF at
       tt.
     - Row logic_bench, and the planted fault cal_keep_threshold (10 failures). With the
       threshold wrong in both logic and bench, the new check alone fails at 59, 63 and 66. At
       62, one count off, the final code stays within the bound and only the keep-rule check
       catches it.
   * - 15
     - The model's noise row used 200 conversions with one seed, a 5% standard error. Seeds 1
       to 4 read 29.4, 30.8, 31.1 and 28.3 aF at tt against the 31.5 aF drawn.
     - minor
     - 1250 conversions at each baseline, a 2% standard error, printed with its own uncertainty
       (noise_sigma_af). The model's loop solves Y1 until it settles instead of a fixed 40
       passes, which makes it about ten times faster, and mismatch samples compute only the
       residual that their row judges.
     - Rows noise and noise_25af, and the tests of ``rms_uncertainty``
   * - 16
     - ota1_pm_phase1 and noise_bench said schematic, though int1 was extracted in every bench.
     - minor
     - Both rows, and capdac_steps, name the extracted cells they simulate, int1 and capdac.
     - The row text of the sign-off report
   * - 17
     - clkgen's registers flipped in the solver. At ff, 70 C, 1.98 V with res and cap high the
       RST register lost its slave node 1.5 ns after a falling CLK edge with RST low, so RSTI
       and CLR fired and cleared BS in the 9.04 pF conversion. In a held-out 256-cycle
       conversion at ff_hot CLR cleared BS 4.4 ns after a rising edge and reset the integrators
       for a cycle, inside the decision time that the window check allows, and the 40 fF step
       read -1.21% with every check passed.
     - serious
     - Every conversion and search saves RST, RSTI and CLR and fails when RSTI or CLR leaves
       the level that RST registered at the rising edges demands. An A/B of trapezoidal and gear
       integration at three corners and the crossing then caught flips under both: trap in the
       crossing's conversion and the search at ff_hot and 2.0 pF, gear in mismatch sample 1 of
       the search at tt. Each flip jumped a whole latch loop in one time step, with its input
       and clock unchanged, so the time step control never saw it. The storage nodes of the RST
       and enable registers and of the driver's D latch now carry 10 fF of MIM each. The decks
       keep trapezoidal integration, and the search runs at trtol 7 as the conversions do.
     - ``reset_faults`` in every conversion and search, with its tests in
       ``tests/test_reset_check.py``. With the capacitors, the crossing's step, the search at
       ff_hot and 2.0 pF and the search's mismatch samples at tt held every register under both
       methods (``doc/failures/clkgen-register-flip.md``). Rows step, calib and agreement at
       every corner in CI, and ``make crossings`` on commit 40b8967, where every figure was
       met at all five crossings.
   * - 18
     - The quantizer's input was reset while it was still deciding. At ss_cold the strobe
       rises 4.4 ns after the rising edge, P1 closed SUM's reset switches at 8.9 to 9.2 ns and
       P1D tied C1B and C2B to VCM at 12.3 ns, while small inputs were still regenerating
       (quant_resolve 13.8 ns). The quant bench read its trip point at 14.7, 17.1 and 4.3 mV
       (tt, ss_cold, ff_hot) from a clkgen that drove nothing else.
     - minor
     - clkgen makes P1S and P1DS, which rise when fb1 ends the strobe and fall with P1 and P1D,
       and int2 resets SUM and both plates on them. The quant bench's clkgen carries the top's
       switch gates and wire on every phase.
     - Rows quant_resolve, quant_late_moves and quant_wrong_bits at every corner. The trip
       point hardly moved (+15.1, +16.9 and +8.2 mV in CI's run of 40b8967), because the
       reset was not what set it: the input pair's channel charge kicks SUM, which floats
       during the decision, while VCM recovers through its source (row 21).
   * - 19
     - Nothing held OTA2's gain over the swing that Y2 visits. At ss_cold OTA2 read 64.4 dB at
       VCM, 58.0 dB at +0.30 V and 33.6 dB at -0.45 V, and a conversion at x = 0.45 took Y2
       from -0.281 to +0.083 V.
     - minor
     - The step bench prints Y2's span as it prints Y1's. loop2 steps Y2 over +-0.22 VDD in
       the integrating phase, which takes in that conversion with 15 mV of latch offset, and the
       project row ota2_gain holds the lowest gain there to 40 dB.
     - Rows ota2_gain and ota2_pm at every corner: 59.2, 53.1 and 62.3 dB and at least 69.0
       deg in CI's run of 80be9d7, where the step runs kept Y2 within -0.253 to +0.089 V
       (-0.253 to +0.054 V in CI's run of 40b8967, with the latch's trip point at +8 to
       +17 mV).
   * - 20
     - REF followed BS as soon as a new bit landed, while DRV still held its phase-2 state, so
       it moved 3.1 ns after P2 opened at ff_hot and 6.5 ns at ss_cold, straddling P1's closing.
     - minor
     - The driver takes D through a latch that is open while DRV is low and holds while DRV is
       high, so REF moves only on DRV's edges and, after DRV has fallen, when a late bit lands.
     - A 12-cycle conversion at 2.0 and 9.0 pF at each corner with REF, P1, P2 and DRV saved,
       run once outside CI: REF moved 13.5 to 13.9 ns after a clock edge at tt, 19.3 to 20.4 ns
       at ss_cold and 10.3 to 10.8 ns at ff_hot, always with P1 or P2 closed. Rows step and
       step_2mhz.
   * - 21
     - The latch's offset under mismatch was untested. Four fixed-seed samples at tt put the
       trip point at +31.9, +7.7, -10.7 and +14.2 mV, and sample 4 gave a wrong bit. At 3.2 mV of
       Y2 for each millivolt at SUM, a 3-sigma offset moved Y2 to where OTA2 read about 34 dB.
     - minor
     - A larger input pair only raised the trip point, since the kick grows with the gate
       area: 15.0 mV at W 0.42 and 39.2 mV at W 1.68 at tt. A static preamp now sits ahead of
       the latch (an nfet_01v8_lvt pair of W 16.8 L 0.5 with poly loads, about 6 uA, gain 9).
       Its bias does not change at the strobe, so SUM keeps its charge, and the latch's kick
       lands on two outputs of equal impedance. Pelgrom's law gives about 3.4 mV sigma. quant
       is drawn with the preamp pair in common centroid and the latch mirrored about one axis,
       and every bench simulates it extracted.
     - Rows quant_trip (+0.15, +0.28 and +0.03 mV at tt, ss_cold and ff_hot), quant_resolve,
       quant_late_moves and quant_wrong_bits at every corner, the last three also in four
       fixed-seed samples at tt (trip points -8.2 to +4.3 mV, no late move or wrong bit), and
       quant_trip_3sigma over the model's ten samples at tt (mean +- 3 sigma -13.4 to
       +11.9 mV referred to int2's weighted sum, within the 15 mV that row 19's span allows),
       in CI's run of 80be9d7 (``doc/failures/quant-offset-kick.md``).
