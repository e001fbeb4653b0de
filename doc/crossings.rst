Crossings
=========

Written by ``benches/crossings.py`` (``make crossings``) from the figures of
``signoff sim benches/crossings.toml BENCH --corner ...``, one run of each block's
shortest bench at the crossings of the supply, temperature and passive ranges that the
three sign-off corners do not reach. int1 is simulated from its extracted layout and
every other cell from its schematic. The step bench stands for clkgen and the driver.
A figure marked missed is listed in ``signoff/pending``.

The loop1 rows were run again, one crossing at a time, after OTA1's sinks were widened and
bias's VBNC diode went to L 2.2 (``doc/failures/int1-gain-crossing.md``). The other rows
come from the runs before that change.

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
     - 73.8342 dB
     - met
   * - loop1
     - ota1_gain
     - ff, 70 C, 1.62 V, res and cap low
     - 74.8058 dB
     - met
   * - loop1
     - ota1_gain
     - ff, 0 C, 1.98 V, res and cap low
     - 79.5726 dB
     - met
   * - loop1
     - ota1_gain
     - ss, 0 C, 1.62 V, res and cap low
     - 77.2286 dB
     - met
   * - loop1
     - ota1_gain
     - ff, 70 C, 1.98 V, res and cap high
     - 77.0093 dB
     - met
   * - loop1
     - ota1_pm
     - ss, 70 C, 1.62 V, res and cap high
     - 80.2961 deg
     - met
   * - loop1
     - ota1_pm
     - ff, 70 C, 1.62 V, res and cap low
     - 77.8407 deg
     - met
   * - loop1
     - ota1_pm
     - ff, 0 C, 1.98 V, res and cap low
     - 78.6714 deg
     - met
   * - loop1
     - ota1_pm
     - ss, 0 C, 1.62 V, res and cap low
     - 71.1373 deg
     - met
   * - loop1
     - ota1_pm
     - ff, 70 C, 1.98 V, res and cap high
     - 79.6654 deg
     - met
   * - loop1_phase1
     - ota1_pm_phase1
     - ss, 70 C, 1.62 V, res and cap high
     - 82.0951 deg
     - met
   * - loop1_phase1
     - ota1_pm_phase1
     - ff, 70 C, 1.62 V, res and cap low
     - 76.306 deg
     - met
   * - loop1_phase1
     - ota1_pm_phase1
     - ff, 0 C, 1.98 V, res and cap low
     - 77.8405 deg
     - met
   * - loop1_phase1
     - ota1_pm_phase1
     - ss, 0 C, 1.62 V, res and cap low
     - 77.7652 deg
     - met
   * - loop1_phase1
     - ota1_pm_phase1
     - ff, 70 C, 1.98 V, res and cap high
     - 78.6847 deg
     - met
   * - loop2
     - ota2_pm
     - ss, 70 C, 1.62 V, res and cap high
     - 79.4737 deg
     - met
   * - loop2
     - ota2_pm
     - ff, 70 C, 1.62 V, res and cap low
     - 71.8152 deg
     - met
   * - loop2
     - ota2_pm
     - ff, 0 C, 1.98 V, res and cap low
     - 72.7603 deg
     - met
   * - loop2
     - ota2_pm
     - ss, 0 C, 1.62 V, res and cap low
     - 74.7711 deg
     - met
   * - loop2
     - ota2_pm
     - ff, 70 C, 1.98 V, res and cap high
     - 73.1966 deg
     - met
   * - capdac
     - capdac_steps
     - ss, 70 C, 1.62 V, res and cap high
     - 1.0000247818
     - met
   * - capdac
     - capdac_steps
     - ff, 70 C, 1.62 V, res and cap low
     - 1.0000084359
     - met
   * - capdac
     - capdac_steps
     - ff, 0 C, 1.98 V, res and cap low
     - 1.0000039933
     - met
   * - capdac
     - capdac_steps
     - ss, 0 C, 1.62 V, res and cap low
     - 1.000015457
     - met
   * - capdac
     - capdac_steps
     - ff, 70 C, 1.98 V, res and cap high
     - 1.000008826
     - met
   * - quant
     - quant_resolve
     - ss, 70 C, 1.62 V, res and cap high
     - 11.941 ns
     - met
   * - quant
     - quant_resolve
     - ff, 70 C, 1.62 V, res and cap low
     - 7.386 ns
     - met
   * - quant
     - quant_resolve
     - ff, 0 C, 1.98 V, res and cap low
     - 4.874 ns
     - met
   * - quant
     - quant_resolve
     - ss, 0 C, 1.62 V, res and cap low
     - 15.145 ns
     - met
   * - quant
     - quant_resolve
     - ff, 70 C, 1.98 V, res and cap high
     - 5.483 ns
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
   * - noise
     - noise_bench
     - ss, 70 C, 1.62 V, res and cap high
     - 37.95 aF
     - met
   * - noise
     - noise_bench
     - ff, 70 C, 1.62 V, res and cap low
     - 38.8 aF
     - met
   * - noise
     - noise_bench
     - ff, 0 C, 1.98 V, res and cap low
     - 27.42 aF
     - met
   * - noise
     - noise_bench
     - ss, 0 C, 1.62 V, res and cap low
     - 33.22 aF
     - met
   * - noise
     - noise_bench
     - ff, 70 C, 1.98 V, res and cap high
     - 30.72 aF
     - met
   * - step
     - step_tt
     - ss, 70 C, 1.62 V, res and cap high
     - 0.1614 %
     - met
   * - step
     - step
     - ss, 70 C, 1.62 V, res and cap high
     - 0.1614 %
     - met
   * - step
     - step_2mhz
     - ss, 70 C, 1.62 V, res and cap high, fclk=2000000.0
     - 0.3497 %
     - met
   * - step
     - idd
     - ss, 70 C, 1.62 V, res and cap high
     - 253.67 uA
     - met
   * - step
     - step_tt
     - ff, 70 C, 1.62 V, res and cap low
     - -0.1065 %
     - met
   * - step
     - step
     - ff, 70 C, 1.62 V, res and cap low
     - -0.1065 %
     - met
   * - step
     - step_2mhz
     - ff, 70 C, 1.62 V, res and cap low, fclk=2000000.0
     - -0.3981 %
     - met
   * - step
     - idd
     - ff, 70 C, 1.62 V, res and cap low
     - 253.27 uA
     - met
   * - step
     - step_tt
     - ff, 0 C, 1.98 V, res and cap low
     - 0.3307 %
     - met
   * - step
     - step
     - ff, 0 C, 1.98 V, res and cap low
     - 0.3307 %
     - met
   * - step
     - step_2mhz
     - ff, 0 C, 1.98 V, res and cap low, fclk=2000000.0
     - -0.1068 %
     - met
   * - step
     - idd
     - ff, 0 C, 1.98 V, res and cap low
     - 267.61 uA
     - met
   * - step
     - step_tt
     - ss, 0 C, 1.62 V, res and cap low
     - 0.3306 %
     - met
   * - step
     - step
     - ss, 0 C, 1.62 V, res and cap low
     - 0.3306 %
     - met
   * - step
     - step_2mhz
     - ss, 0 C, 1.62 V, res and cap low, fclk=2000000.0
     - 1.0597 %
     - missed (stretch row)
   * - step
     - idd
     - ss, 0 C, 1.62 V, res and cap low
     - 253.4 uA
     - met
   * - step
     - step_tt
     - ff, 70 C, 1.98 V, res and cap high
     - -0.215 %
     - met
   * - step
     - step
     - ff, 70 C, 1.98 V, res and cap high
     - -0.215 %
     - met
   * - step
     - step_2mhz
     - ff, 70 C, 1.98 V, res and cap high, fclk=2000000.0
     - -7.3694 %
     - missed (stretch row)
   * - step
     - idd
     - ff, 70 C, 1.98 V, res and cap high
     - 268.45 uA
     - met
