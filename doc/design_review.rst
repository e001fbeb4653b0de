Design review
=============

The architecture was reviewed before any circuit was designed, by reading the plan and by
behavioural runs of the loop and of the kit's MIM equations. A second reading of the plan later
found one more case (row 6). The table keeps each failing case with its fix and the test or run
that covers it. Rows whose cover is not built yet are listed in ``signoff/pending``.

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
       bench (pending)
   * - 2
     - One MIM device per CapDAC bit is not binary at the cap corners. At ff_hot (cap low) and
       CX = 5.509 pF the step from code 127 to 128 is 1.67 LSB, and the search leaves 42 fF.
     - serious
     - The CapDAC is built from 295 unit devices of 4.15 um square, 40 fixed and 2^k for bit
       k, each its own instance.
     - ``benches/capdac.sp`` prints the largest over the smallest code step at every corner,
       held by the project's row capdac_steps; residual_model and the model's 2 to 9 pF sweep
       at ss_cold and ff_hot (pending)
   * - 3
     - SNS follows VCM in both phases, so VCM noise from the bench's 10 kOhm source lands on
       Cint with the full 22 pF of SNS, 52 to 80 aF per conversion against 50 aF.
     - serious
     - int1 feeds OTA1's VCM input through a poly resistor into a MIM capacitor, with a time
       constant of at least 5 us. Every bench feeds VCM through 10 kOhm.
     - Every deck and command bench (``ilocap/bench.py``, ``benches/loop1.sp``,
       ``benches/loop2.sp``); the noise row and a model run with the filter bypassed (pending)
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
       releases it. The logic drops INT_RST at a falling edge and counts BS from the second
       falling edge after that, which is d_0, with weight 16.
     - The step bench (d_0 must read 0 at the falling edge after release); rows residual and
       residual_mismatch; the logic bench (pending)
