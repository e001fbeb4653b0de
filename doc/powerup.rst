Power-up
========

Written by ``benches/powerup.py`` (``make powerup``) from
``signoff sim benches/powerup.toml powerup --corner tt,ss_cold,ff_hot``. Each corner runs the start-up search at
CX = 9.0 pF twice: once from a settled start, as the calib bench does, and
once with VDD, VCM and IBIAS ramped from zero over 10 us and RST_N held
low for 90 us more. The VCMF error is VCMF - VCM one cycle before
START.
The drawn cells (int1, capdac, int2, bias and quant) are simulated from their extracted layouts, and every other cell from its schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, settled
     - Code after power-up
     - VCMF error (mV)
     - START (us)
     - Result
   * - tt
     - 189
     - 189
     - -14.855
     - 102.0
     - same code
   * - ss_cold
     - 158
     - 158
     - -6.147
     - 102.0
     - same code
   * - ff_hot
     - 226
     - 226
     - -23.058
     - 102.0
     - same code
