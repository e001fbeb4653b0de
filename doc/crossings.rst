Crossings
=========

Written by ``benches/crossings.py`` (``make crossings``) from the figures of
``signoff sim benches/crossings.toml BENCH --corner ...``, one run of each block's
shortest bench at the crossings of the supply, temperature and passive ranges that the
three sign-off corners do not reach. The step bench stands for clkgen and the driver.
The drawn cells (int1, capdac, int2, bias and quant) are simulated from their extracted layouts, and every other cell from its schematic.
A figure marked missed is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Crossing
     - Figure
     - Status
   * - loop1
     - ota1_gain
     - ss, 70 C, 1.62 V, res and cap high
     - 73.8366 dB
     - met
   * - loop1
     - ota1_gain
     - ff, 70 C, 1.62 V, res and cap low
     - 74.8145 dB
     - met
   * - loop1
     - ota1_gain
     - ff, 0 C, 1.98 V, res and cap low
     - 79.5886 dB
     - met
   * - loop1
     - ota1_gain
     - ss, 0 C, 1.62 V, res and cap low
     - 77.245 dB
     - met
   * - loop1
     - ota1_gain
     - ff, 70 C, 1.98 V, res and cap high
     - 77.0574 dB
     - met
   * - loop1
     - ota1_pm
     - ss, 70 C, 1.62 V, res and cap high
     - 80.4725 deg
     - met
   * - loop1
     - ota1_pm
     - ff, 70 C, 1.62 V, res and cap low
     - 78.8323 deg
     - met
   * - loop1
     - ota1_pm
     - ff, 0 C, 1.98 V, res and cap low
     - 79.6494 deg
     - met
   * - loop1
     - ota1_pm
     - ss, 0 C, 1.62 V, res and cap low
     - 70.2983 deg
     - met
   * - loop1
     - ota1_pm
     - ff, 70 C, 1.98 V, res and cap high
     - 80.3599 deg
     - met
   * - loop1_phase1
     - ota1_pm_phase1
     - ss, 70 C, 1.62 V, res and cap high
     - 80.1549 deg
     - met
   * - loop1_phase1
     - ota1_pm_phase1
     - ff, 70 C, 1.62 V, res and cap low
     - 75.5778 deg
     - met
   * - loop1_phase1
     - ota1_pm_phase1
     - ff, 0 C, 1.98 V, res and cap low
     - 75.9896 deg
     - met
   * - loop1_phase1
     - ota1_pm_phase1
     - ss, 0 C, 1.62 V, res and cap low
     - 75.4497 deg
     - met
   * - loop1_phase1
     - ota1_pm_phase1
     - ff, 70 C, 1.98 V, res and cap high
     - 76.9449 deg
     - met
   * - loop2
     - ota2_pm
     - ss, 70 C, 1.62 V, res and cap high
     - 82.5004 deg
     - met
   * - loop2
     - ota2_pm
     - ff, 70 C, 1.62 V, res and cap low
     - 71.2827 deg
     - met
   * - loop2
     - ota2_pm
     - ff, 0 C, 1.98 V, res and cap low
     - 76.2588 deg
     - met
   * - loop2
     - ota2_pm
     - ss, 0 C, 1.62 V, res and cap low
     - 77.8889 deg
     - met
   * - loop2
     - ota2_pm
     - ff, 70 C, 1.98 V, res and cap high
     - 72.1161 deg
     - met
   * - loop2
     - ota2_gain
     - ss, 70 C, 1.62 V, res and cap high
     - 41.534 dB
     - met
   * - loop2
     - ota2_gain
     - ff, 70 C, 1.62 V, res and cap low
     - 48.4241 dB
     - met
   * - loop2
     - ota2_gain
     - ff, 0 C, 1.98 V, res and cap low
     - 65.257 dB
     - met
   * - loop2
     - ota2_gain
     - ss, 0 C, 1.62 V, res and cap low
     - 53.177 dB
     - met
   * - loop2
     - ota2_gain
     - ff, 70 C, 1.98 V, res and cap high
     - 62.2584 dB
     - met
   * - capdac
     - capdac_steps
     - ss, 70 C, 1.62 V, res and cap high
     - 1.0094254019
     - met
   * - capdac
     - capdac_steps
     - ff, 70 C, 1.62 V, res and cap low
     - 1.0126959669
     - met
   * - capdac
     - capdac_steps
     - ff, 0 C, 1.98 V, res and cap low
     - 1.0126862385
     - met
   * - capdac
     - capdac_steps
     - ss, 0 C, 1.62 V, res and cap low
     - 1.0126661785
     - met
   * - capdac
     - capdac_steps
     - ff, 70 C, 1.98 V, res and cap high
     - 1.009429331
     - met
   * - quant
     - quant_resolve
     - ss, 70 C, 1.62 V, res and cap high
     - 11.617 ns
     - met
   * - quant
     - quant_resolve
     - ff, 70 C, 1.62 V, res and cap low
     - 7.587 ns
     - met
   * - quant
     - quant_resolve
     - ff, 0 C, 1.98 V, res and cap low
     - 4.855 ns
     - met
   * - quant
     - quant_resolve
     - ss, 0 C, 1.62 V, res and cap low
     - 12.613 ns
     - met
   * - quant
     - quant_resolve
     - ff, 70 C, 1.98 V, res and cap high
     - 5.271 ns
     - met
   * - quant
     - quant_late_moves
     - ss, 70 C, 1.62 V, res and cap high
     - 0.0
     - met
   * - quant
     - quant_late_moves
     - ff, 70 C, 1.62 V, res and cap low
     - 0.0
     - met
   * - quant
     - quant_late_moves
     - ff, 0 C, 1.98 V, res and cap low
     - 0.0
     - met
   * - quant
     - quant_late_moves
     - ss, 0 C, 1.62 V, res and cap low
     - 0.0
     - met
   * - quant
     - quant_late_moves
     - ff, 70 C, 1.98 V, res and cap high
     - 0.0
     - met
   * - quant
     - quant_wrong_bits
     - ss, 70 C, 1.62 V, res and cap high
     - 0.0
     - met
   * - quant
     - quant_wrong_bits
     - ff, 70 C, 1.62 V, res and cap low
     - 0.0
     - met
   * - quant
     - quant_wrong_bits
     - ff, 0 C, 1.98 V, res and cap low
     - 0.0
     - met
   * - quant
     - quant_wrong_bits
     - ss, 0 C, 1.62 V, res and cap low
     - 0.0
     - met
   * - quant
     - quant_wrong_bits
     - ff, 70 C, 1.98 V, res and cap high
     - 0.0
     - met
   * - quant
     - quant_trip
     - ss, 70 C, 1.62 V, res and cap high
     - 0.130048 mV
     - met
   * - quant
     - quant_trip
     - ff, 70 C, 1.62 V, res and cap low
     - -0.036864 mV
     - met
   * - quant
     - quant_trip
     - ff, 0 C, 1.98 V, res and cap low
     - 0.324608 mV
     - met
   * - quant
     - quant_trip
     - ss, 0 C, 1.62 V, res and cap low
     - 0.54784 mV
     - met
   * - quant
     - quant_trip
     - ff, 70 C, 1.98 V, res and cap high
     - -0.080896 mV
     - met
   * - noise
     - noise_bench
     - ss, 70 C, 1.62 V, res and cap high
     - 39.01 aF
     - met
   * - noise
     - noise_bench
     - ff, 70 C, 1.62 V, res and cap low
     - 40.05 aF
     - met
   * - noise
     - noise_bench
     - ff, 0 C, 1.98 V, res and cap low
     - 28.31 aF
     - met
   * - noise
     - noise_bench
     - ss, 0 C, 1.62 V, res and cap low
     - 33.98 aF
     - met
   * - noise
     - noise_bench
     - ff, 70 C, 1.98 V, res and cap high
     - 32.07 aF
     - met
   * - step
     - step_tt
     - ss, 70 C, 1.62 V, res and cap high
     - 0.1614 %
     - met
   * - step
     - step_tt
     - ff, 70 C, 1.62 V, res and cap low
     - 0.1852 %
     - met
   * - step
     - step_tt
     - ff, 0 C, 1.98 V, res and cap low
     - -0.1068 %
     - met
   * - step
     - step_tt
     - ss, 0 C, 1.62 V, res and cap low
     - 0.3306 %
     - met
   * - step
     - step_tt
     - ff, 70 C, 1.98 V, res and cap high
     - 0.1615 %
     - met
   * - step
     - step
     - ss, 70 C, 1.62 V, res and cap high
     - 0.1614 %
     - met
   * - step
     - step
     - ff, 70 C, 1.62 V, res and cap low
     - 0.1852 %
     - met
   * - step
     - step
     - ff, 0 C, 1.98 V, res and cap low
     - -0.1068 %
     - met
   * - step
     - step
     - ss, 0 C, 1.62 V, res and cap low
     - 0.3306 %
     - met
   * - step
     - step
     - ff, 70 C, 1.98 V, res and cap high
     - 0.1615 %
     - met
   * - step
     - step_2mhz
     - ss, 70 C, 1.62 V, res and cap high, fclk=2000000.0
     - 0.5379 %
     - met
   * - step
     - step_2mhz
     - ff, 70 C, 1.62 V, res and cap low, fclk=2000000.0
     - -0.1065 %
     - met
   * - step
     - step_2mhz
     - ff, 0 C, 1.98 V, res and cap low, fclk=2000000.0
     - -0.1068 %
     - met
   * - step
     - step_2mhz
     - ss, 0 C, 1.62 V, res and cap low, fclk=2000000.0
     - 1.0597 %
     - missed (stretch row)
   * - step
     - step_2mhz
     - ff, 70 C, 1.98 V, res and cap high, fclk=2000000.0
     - -0.215 %
     - met
   * - step
     - idd
     - ss, 70 C, 1.62 V, res and cap high
     - 258.21 uA
     - met
   * - step
     - idd
     - ff, 70 C, 1.62 V, res and cap low
     - 261.06 uA
     - met
   * - step
     - idd
     - ff, 0 C, 1.98 V, res and cap low
     - 275.71 uA
     - met
   * - step
     - idd
     - ss, 0 C, 1.62 V, res and cap low
     - 256.54 uA
     - met
   * - step
     - idd
     - ff, 70 C, 1.98 V, res and cap high
     - 277.44 uA
     - met
