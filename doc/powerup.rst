Power-up
========

Written by ``benches/powerup.py`` (``make powerup``) from
``signoff sim benches/powerup.toml powerup --corner tt,ss_cold,ff_hot``. Each corner runs the start-up search at
CX = 9.0 pF twice: once from a settled start, as the calib bench does, and
once with VDD, VCM and IBIAS ramped from zero over 10 us and RST_N held
low for 90 us more. int1 is its extracted layout and every other cell
its schematic. The VCMF error is VCMF - VCM one cycle before START.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, settled
     - Code after power-up
     - VCMF error (mV)
     - START (us)
     - Result
   * - tt
     - 203
     - 203
     - -18.353
     - 102.0
     - same code
   * - ss_cold
     - 169
     - 169
     - -5.701
     - 102.0
     - same code
   * - ff_hot
     - 246
     - 246
     - -30.692
     - 102.0
     - same code
