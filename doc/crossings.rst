Crossings
=========

Written by ``benches/crossings.py`` (``make crossings``) from the figures of
``signoff sim benches/crossings.toml BENCH --corner ...``, one run of each block's
shortest bench at the crossings of the supply, temperature and passive ranges that the
three sign-off corners do not reach. int1 and capdac are simulated from their extracted
layouts and every other cell from its schematic. The step bench stands for clkgen and
the driver.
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
     - 73.8339 dB
     - met
   * - loop1
     - ota1_gain
     - ff, 70 C, 1.62 V, res and cap low
     - 74.806 dB
     - met
   * - loop1
     - ota1_gain
     - ff, 0 C, 1.98 V, res and cap low
     - 79.5721 dB
     - met
   * - loop1
     - ota1_gain
     - ss, 0 C, 1.62 V, res and cap low
     - 77.2304 dB
     - met
   * - loop1
     - ota1_gain
     - ff, 70 C, 1.98 V, res and cap high
     - 77.0088 dB
     - met
   * - loop1
     - ota1_pm
     - ss, 70 C, 1.62 V, res and cap high
     - 80.5781 deg
     - met
   * - loop1
     - ota1_pm
     - ff, 70 C, 1.62 V, res and cap low
     - 78.4037 deg
     - met
   * - loop1
     - ota1_pm
     - ff, 0 C, 1.98 V, res and cap low
     - 79.098 deg
     - met
   * - loop1
     - ota1_pm
     - ss, 0 C, 1.62 V, res and cap low
     - 71.7271 deg
     - met
   * - loop1
     - ota1_pm
     - ff, 70 C, 1.98 V, res and cap high
     - 79.9256 deg
     - met
   * - loop1_phase1
     - ota1_pm_phase1
     - ss, 70 C, 1.62 V, res and cap high
     - 80.3526 deg
     - met
   * - loop1_phase1
     - ota1_pm_phase1
     - ff, 70 C, 1.62 V, res and cap low
     - 75.6156 deg
     - met
   * - loop1_phase1
     - ota1_pm_phase1
     - ff, 0 C, 1.98 V, res and cap low
     - 75.9641 deg
     - met
   * - loop1_phase1
     - ota1_pm_phase1
     - ss, 0 C, 1.62 V, res and cap low
     - 76.1356 deg
     - met
   * - loop1_phase1
     - ota1_pm_phase1
     - ff, 70 C, 1.98 V, res and cap high
     - 76.9118 deg
     - met
   * - loop2
     - ota2_pm
     - ss, 70 C, 1.62 V, res and cap high
     - 79.8008 deg
     - met
   * - loop2
     - ota2_pm
     - ff, 70 C, 1.62 V, res and cap low
     - 72.0247 deg
     - met
   * - loop2
     - ota2_pm
     - ff, 0 C, 1.98 V, res and cap low
     - 73.0225 deg
     - met
   * - loop2
     - ota2_pm
     - ss, 0 C, 1.62 V, res and cap low
     - 75.1819 deg
     - met
   * - loop2
     - ota2_pm
     - ff, 70 C, 1.98 V, res and cap high
     - 73.3319 deg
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
     - 39.16 aF
     - met
   * - noise
     - noise_bench
     - ff, 70 C, 1.62 V, res and cap low
     - 40.24 aF
     - met
   * - noise
     - noise_bench
     - ff, 0 C, 1.98 V, res and cap low
     - 28.44 aF
     - met
   * - noise
     - noise_bench
     - ss, 0 C, 1.62 V, res and cap low
     - 34.14 aF
     - met
   * - noise
     - noise_bench
     - ff, 70 C, 1.98 V, res and cap high
     - 32.2 aF
     - met
   * - step
     - step_2mhz
     - ss, 70 C, 1.62 V, res and cap high, fclk=2000000.0
     - 0.3497 %
     - met
   * - step
     - step_2mhz
     - ff, 70 C, 1.62 V, res and cap low, fclk=2000000.0
     - -0.2523 %
     - met
   * - step
     - step_2mhz
     - ff, 0 C, 1.98 V, res and cap low, fclk=2000000.0
     - 1.3515 %
     - missed (stretch row)
   * - step
     - step_2mhz
     - ss, 0 C, 1.62 V, res and cap low, fclk=2000000.0
     - 0.9139 %
     - met
   * - step
     - step_2mhz
     - ff, 70 C, 1.98 V, res and cap high, fclk=2000000.0
     - -0.4033 %
     - met
   * - step
     - step_tt
     - ss, 70 C, 1.62 V, res and cap high
     - no figure
     - failed to run (build/crossings/step_ss_hot_low_ff_hot_low_ff_cold_high_ss_cold_rc_low_ff_hot_rc_high/sim.log)
   * - step
     - step_tt
     - ff, 70 C, 1.62 V, res and cap low
     - no figure
     - failed to run (build/crossings/step_ss_hot_low_ff_hot_low_ff_cold_high_ss_cold_rc_low_ff_hot_rc_high/sim.log)
   * - step
     - step_tt
     - ff, 0 C, 1.98 V, res and cap low
     - no figure
     - failed to run (build/crossings/step_ss_hot_low_ff_hot_low_ff_cold_high_ss_cold_rc_low_ff_hot_rc_high/sim.log)
   * - step
     - step_tt
     - ss, 0 C, 1.62 V, res and cap low
     - no figure
     - failed to run (build/crossings/step_ss_hot_low_ff_hot_low_ff_cold_high_ss_cold_rc_low_ff_hot_rc_high/sim.log)
   * - step
     - step_tt
     - ff, 70 C, 1.98 V, res and cap high
     - no figure
     - failed to run (build/crossings/step_ss_hot_low_ff_hot_low_ff_cold_high_ss_cold_rc_low_ff_hot_rc_high/sim.log)
   * - step
     - step
     - ss, 70 C, 1.62 V, res and cap high
     - no figure
     - failed to run (build/crossings/step_ss_hot_low_ff_hot_low_ff_cold_high_ss_cold_rc_low_ff_hot_rc_high/sim.log)
   * - step
     - step
     - ff, 70 C, 1.62 V, res and cap low
     - no figure
     - failed to run (build/crossings/step_ss_hot_low_ff_hot_low_ff_cold_high_ss_cold_rc_low_ff_hot_rc_high/sim.log)
   * - step
     - step
     - ff, 0 C, 1.98 V, res and cap low
     - no figure
     - failed to run (build/crossings/step_ss_hot_low_ff_hot_low_ff_cold_high_ss_cold_rc_low_ff_hot_rc_high/sim.log)
   * - step
     - step
     - ss, 0 C, 1.62 V, res and cap low
     - no figure
     - failed to run (build/crossings/step_ss_hot_low_ff_hot_low_ff_cold_high_ss_cold_rc_low_ff_hot_rc_high/sim.log)
   * - step
     - step
     - ff, 70 C, 1.98 V, res and cap high
     - no figure
     - failed to run (build/crossings/step_ss_hot_low_ff_hot_low_ff_cold_high_ss_cold_rc_low_ff_hot_rc_high/sim.log)
   * - step
     - idd
     - ss, 70 C, 1.62 V, res and cap high
     - no figure
     - failed to run (build/crossings/step_ss_hot_low_ff_hot_low_ff_cold_high_ss_cold_rc_low_ff_hot_rc_high/sim.log)
   * - step
     - idd
     - ff, 70 C, 1.62 V, res and cap low
     - no figure
     - failed to run (build/crossings/step_ss_hot_low_ff_hot_low_ff_cold_high_ss_cold_rc_low_ff_hot_rc_high/sim.log)
   * - step
     - idd
     - ff, 0 C, 1.98 V, res and cap low
     - no figure
     - failed to run (build/crossings/step_ss_hot_low_ff_hot_low_ff_cold_high_ss_cold_rc_low_ff_hot_rc_high/sim.log)
   * - step
     - idd
     - ss, 0 C, 1.62 V, res and cap low
     - no figure
     - failed to run (build/crossings/step_ss_hot_low_ff_hot_low_ff_cold_high_ss_cold_rc_low_ff_hot_rc_high/sim.log)
   * - step
     - idd
     - ff, 70 C, 1.98 V, res and cap high
     - no figure
     - failed to run (build/crossings/step_ss_hot_low_ff_hot_low_ff_cold_high_ss_cold_rc_low_ff_hot_rc_high/sim.log)
