Ilocap datasheet
================

Ilocap is a capacitance-to-digital converter for SKY130 at 1.8 V. It reads a capacitive sensor
whose baseline lies between 2 and 9 pF and resolves changes of a few tens of attofarads in a
256-cycle conversion at 1 MHz. A second-order switched-capacitor incremental sigma-delta
modulator balances the sensor's charge against a 160 fF reference capacitor Cref. A zoom-in
CapDAC on the first integrator's virtual ground is driven in antiphase to the sensor, so only
CX - CZ reaches the loop, and a successive search at start-up picks the CapDAC code that cancels
the baseline. The sensor, the CapDAC and Cref are all switched between the same rails, so the
result carries no supply term.

.. code-block:: text

    sensor               +------------------ int1 -------------------+
    EXC o--1k--||--+-----| SNS (virtual ground)       Cint 4 pF      |     int2          quant
     (bench)   CX  |     | Cref 160 fF <-- REF        OTA1           |-Y1-> OTA2 -Y2-> SUM -> preamp -> StrongARM -> SR -> BS
                  2p =   | VCM -> RC filter -> VCMF                  |                                        |
                   |     +-------------------------------------------+                                        D
                capdac: 1.48 pF fixed + 8 bits of 37 fF units,          clkgen: phases, strobe, reset
                top plates on SNS, bottom plates from ZD and CODE       driver: EXC, ZD, REF (steered by D)
                bias: mirror of IBIAS                                   ilocap_cal (logic): CODE, INT_RST, DONE, RANGE

The analog part (``ilocap``) is seven transistor-level cells. The start-up search
(``ilocap_cal``) is synthesisable SystemVerilog for sky130_fd_sc_hd. A Python decimator turns
the bitstream into a reading.

Pins
----

.. list-table:: ilocap
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - VCM
     - in
     - mid-supply reference, VDD / 2 from a source of up to 10 kOhm
   * - IBIAS
     - in
     - 10 uA sunk by the system
   * - CLK
     - in
     - 1 MHz clock, 50% duty cycle
   * - RST
     - in
     - high for at least one cycle resets both integrators and the bit latch
   * - CODE0 to CODE7
     - in
     - CapDAC code, CODE7 is the MSB
   * - EXC
     - out
     - sensor's driven plate, switched between VSS and VDD
   * - SNS
     - inout
     - sensor's sense plate, the virtual ground of the first integrator
   * - BS
     - out
     - bitstream

.. list-table:: ilocap_cal
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - the same clock as ilocap
   * - RST_N
     - in
     - asynchronous reset, active low
   * - START
     - in
     - starts the search at the next falling CLK edge once RST_N is high
   * - BS
     - in
     - ilocap's bitstream
   * - CODE[7:0]
     - out
     - CapDAC code, to ilocap's CODE pins
   * - INT_RST
     - out
     - to ilocap's RST
   * - DONE
     - out
     - high once the search has ended, and then stays high
   * - RANGE
     - out
     - high when the final code is 0 or 255, so the baseline lies outside the CapDAC's span

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - 0 to 70 C
   * - Clock
     - 1 MHz, edges of 2 ns, from a 50 Ohm source
   * - Sensor baseline
     - 2 to 9 pF, with 1 kOhm in series with its driven plate and 2 pF from its sense plate to
       ground
   * - Reference and bias
     - VCM = VDD / 2 through 10 kOhm with no decoupling, IBIAS = 10 uA

Operation
---------

Each clock cycle has two phases. In phase 1 (CLK high) OTA1 is in unity gain, so SNS settles to
VCMF, and Cint holds its charge. In phase 2 (CLK low) Cint closes the loop around OTA1, EXC
rises, ZD falls and REF moves by one rail. The charge VDD (CX - CZ -/+ Cref) then lands on Cint.
SNS sits at the same potential in both phases, so OTA1's offset and the 22 pF on SNS leave no
charge behind. At the rising CLK edge int2 samples Y1 and the quantizer, a static preamp ahead
of a StrongARM latch, decides on the weighted sum of Y1 and Y2. A one on BS means that CX - CZ
is above the feedback level, and REF falls in the next phase 2. The density of ones is
(1 + x) / 2, where x = (CX - CZ) / Cref.

A conversion starts with RST high for at least one cycle, released after a falling CLK edge.
RST is registered at the rising edge. While it is high both integrators are reset, the bit
latch is cleared and the latch does not fire at the edge that releases the reset. The bit that
steers REF in the first phase 2 after the release is therefore d_0 = 0. The reading after N
cycles is

.. math::

   x = \frac{\sum_{n=0}^{N-1} (N - n)\, d_n}{N (N + 1) / 2}, \qquad d_n = \pm 1

in units of Cref, so CX - CZ = x Cref. The weights are those of a cascade of two integrators
(``ilocap/decimator.py``). Cref is the capacitance from int1's REF port to SNS. It moves with
the MIM capacitor's corner, so the table below gives its range over the corners. A reading is
untrimmed, and an application that needs absolute capacitance takes Cref from a calibration.

For example, in the run of the table at tt, the search put a 9.00 pF baseline on code 189.
With that code a 100-cycle conversion of 9.00 pF read x = -0.0709 and one of 9.04 pF read
x = +0.1675. With Cref = 167.9 fF these are -11.90 and +28.13 fF, a step of 40.03 fF.

Timing
------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - BS valid
     - from 20 ns after the rising CLK edge that decides it to the next rising edge
   * - d_n
     - decided at the rising edge that starts cycle n, steers REF in that cycle's phase 2,
       and is read at the rising edge that ends that phase 2 (ilocap_cal), or up to 10 ns
       before it
   * - RST
     - registered at the rising CLK edge; change it just after a falling edge
   * - Conversion
     - N cycles after the rising edge that releases RST (256 cycles, 256 us at 1 MHz)
   * - Search
     - INT_RST falls one cycle after the falling edge that takes START, and DONE rises 136
       cycles after that

The search sets each CapDAC bit from the MSB down. For each trial it resets the integrators for
one cycle, runs the modulator for 16 cycles and counts d_0 to d_15 with the weights 16 down to 1
(136 in all). It keeps the bit when the weighted count is at least 61, which means that CX - CZ
is above minus half an LSB, so the final code is the nearest one. INT_RST for the next trial
rises with the count's last cycle, so trials are 17 cycles apart. DONE rises after 8 trials.

Start-up
--------

int1 feeds OTA1's VCM input through a poly-resistor RC filter, which keeps the reference's noise
out of the 22 pF on SNS. The filter must settle before the search, because a VCMF that is still
moving puts a charge on Cint in every cycle. The sequence is:

1. Ramp VDD, VCM and IBIAS, and start CLK.
2. Hold RST_N low until at least 100 us after the supply starts to rise.
3. Release RST_N and raise START. INT_RST is high until the search begins.
4. Wait for DONE, 137 cycles after START is taken. Check RANGE, which flags an open or shorted sensor.
5. Convert with RST pulses of one cycle, reading N bits after each.

The wait comes from the filter's time constant, about 11 us at tt, and from the power-up run
below.

Electrical characteristics
--------------------------

.. characteristics start

The figures below come from ``.ci/run`` on a clean clone of commit 80be9d7. Typical is the
tt corner, and minimum and maximum are taken over every corner and mismatch sample that
gave a figure. Limits are the specification's, and the project's own where the
specification sets none. A stretch limit gates nothing. The energy per conversion is
computed from the supply current at tt, not measured.

.. list-table:: Electrical characteristics
   :header-rows: 1
   :widths: 22 30 8 8 8 5 12 14

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Reference capacitance Cref
     - REF to SNS, AC run of int1
     - 147.3
     - 167.9
     - 190.2
     - fF
     - none
     - transistors, bias, capdac, int1, int2 and quant extracted
   * - Step error, 2.00 pF
     - 40 fF step against 40 fF / Cref, two 100-cycle conversions at the code nearest 2.00 pF, CLK 1 MHz
     - -0.079
     - -0.079
     - +0.538
     - %
     - within ±1
     - transistors, bias, capdac, int1, int2 and quant extracted
   * - Step error, 9.00 pF
     - as above, at the code nearest 9.00 pF
     - +0.039
     - +0.087
     - +0.538
     - %
     - within ±1
     - transistors, bias, capdac, int1, int2 and quant extracted
   * - Step error, CLK 2 MHz
     - worse of 2.00 and 9.00 pF
     - -0.245
     - -0.245
     - +1.668
     - %
     - stretch within ±1 (missed)
     - transistors, bias, capdac, int1, int2 and quant extracted
   * - OTA1 DC gain
     - phase-2 loop, CX 2 and 9 pF, lowest over Y1's span
     - 77.0
     - 78.4
     - 78.4
     - dB
     - at least 70
     - transistors, bias, capdac, int1, int2 and quant extracted
   * - OTA1 phase margin
     - phase-2 loop, worse of CX 2 and 9 pF
     - 73.0
     - 80.6
     - 80.6
     - deg
     - at least 55
     - transistors, bias, capdac, int1, int2 and quant extracted
   * - OTA1 phase margin, phase 1
     - unity-gain loop into SNS
     - 75.1
     - 78.2
     - 78.2
     - deg
     - at least 55
     - transistors, bias, capdac, int1, int2 and quant extracted
   * - OTA2 phase margin
     - both loop states, worse of CX 2 and 9 pF
     - 69.0
     - 79.8
     - 80.3
     - deg
     - at least 55
     - transistors, bias, capdac, int1, int2 and quant extracted
   * - OTA2 DC gain
     - integrating-phase loop, lowest over Y2 at ±0.22 VDD
     - 53.1
     - 59.2
     - 62.3
     - dB
     - at least 40
     - transistors, bias, capdac, int1, int2 and quant extracted
   * - Quantizer resolution time
     - rising CLK edge to a complete decision, inputs from 1 mV down to 0 (4 mismatch samples at tt included)
     - 5.2
     - 6.9
     - 12.6
     - ns
     - at most 20
     - transistors, quant extracted
   * - Quantizer trip point
     - no mismatch, at the input of the bench's summing plates
     - +0.03
     - +0.15
     - +0.28
     - mV
     - within ±3
     - transistors, quant extracted
   * - Quantizer trip point, model
     - referred to int2's weighted sum; row quant_trip_3sigma holds the samples' mean ± 3 sigma within ±15 mV (10 mismatch samples at tt included)
     - -8.12
     - 0.00
     - +4.37
     - mV
     - none
     - model
   * - CapDAC LSB
     - one unit, AC run
     - 33.86
     - 39.36
     - 45.46
     - fF
     - none
     - transistors, capdac extracted
   * - CapDAC code steps
     - largest over smallest step
     - 1.00939
     - 1.01089
     - 1.01269
     - -
     - at most 1.1
     - transistors, capdac extracted
   * - Residual after the search, 2.0 pF
     - CX - CZ at the final code (4 mismatch samples at tt included)
     - -7.4
     - -7.1
     - +2.9
     - fF
     - within ±40
     - transistors, bias, capdac, int1, int2 and quant extracted
   * - Residual after the search, 9.0 pF
     - CX - CZ at the final code (4 mismatch samples at tt included)
     - -12.6
     - -11.5
     - +1.7
     - fF
     - within ±40
     - transistors, bias, capdac, int1, int2 and quant extracted
   * - Residual after the search, 2 to 9 pF
     - largest magnitude of CX - CZ over the sweep (10 mismatch samples at tt included)
     - 17.4
     - 20.9
     - 24.4
     - fF
     - at most 40
     - model
   * - Noise per 256-cycle conversion
     - worse of CX 2.0 and 9.0 pF, estimate from .noise
     - 31.7
     - 31.9
     - 32.7
     - aF rms
     - at most 50, stretch at most 25 (missed)
     - model
   * - Noise per 256-cycle conversion
     - worse of CX 2.0 and 9.0 pF, static-phase .noise estimate
     - 32.5
     - 32.5
     - 33.6
     - aF rms
     - at most 50
     - transistors, bias, capdac, int1, int2 and quant extracted
   * - INL
     - over ±80 fF, endpoint-corrected, untrimmed
     - 0.007
     - 0.009
     - 0.010
     - fF
     - at most 0.2
     - model
   * - Model against transistors
     - magnitude of the difference on the 40 fF step
     - 0.000
     - 0.067
     - 0.226
     - fF
     - at most 0.5
     - model against transistors, bias, capdac, int1, int2 and quant extracted
   * - Supply current
     - largest of the step's four conversions, CLK 1 MHz
     - 253.9
     - 267.1
     - 281.2
     - uA
     - at most 360 at tt
     - transistors, bias, capdac, int1, int2 and quant extracted
   * - Energy per conversion
     - 256 cycles at 1 MHz, idd times VDD at tt (computed)
     - 123.1
     - 123.1
     - 123.1
     - nJ
     - none
     - transistors, bias, capdac, int1, int2 and quant extracted
   * - Start-up logic bench
     - failed checks around the model
     - 0
     - 0
     - 0
     - -
     - at most 0
     - logic
   * - Start-up logic reset
     - outputs unknown after reset, Icarus
     - 0
     - 0
     - 0
     - -
     - at most 0
     - logic
   * - Flow violations
     - routing, DRC and antenna
     - 0
     - 0
     - 0
     - -
     - at most 0
     - logic flow
   * - Setup slack
     - worst of the slow and fast Liberty corners, 5% derate
     - 146.777
     - 146.777
     - 146.777
     - ns
     - at least 0
     - logic flow
   * - Hold slack
     - worst of the slow and fast Liberty corners, 5% derate
     - 0.104
     - 0.104
     - 0.104
     - ns
     - at least 0
     - logic flow

.. characteristics end

Plots
-----

The plots are written by ``doc/datasheet.py`` from the same run as the table.

.. image:: step_bitstream.png
   :alt: bitstreams of the 9.00 and 9.04 pF conversions at tt

.. image:: inl.png
   :alt: the model's INL over -80 to +80 fF at each corner

.. image:: noise.png
   :alt: noise per 256-cycle conversion at each corner

.. image:: residual.png
   :alt: residual after the search across 2 to 9 pF

.. image:: capdac_steps.png
   :alt: CapDAC code steps at each corner

.. image:: int1_layout.png
   :alt: layout of int1

.. image:: int2_layout.png
   :alt: layout of int2

.. image:: bias_layout.png
   :alt: layout of bias

.. image:: quant_layout.png
   :alt: layout of quant

Power-up
--------

``make powerup`` runs the search at 9.0 pF at each corner twice, once from a settled start and
once with VDD, VCM and IBIAS ramped from zero over 10 us and RST_N released 101.5 us after the ramp
began. On a clean clone of commit 5fa89ee both ended on the same code at every corner (189 at tt,
158 at ss_cold and 226 at ff_hot), and ``doc/powerup.rst`` records the run. While INT_RST holds
the integrators reset, VCMF rests a few millivolts to a few tens of millivolts below VCM (15 mV
at tt, 23 mV at ff_hot one cycle before START). The first trials of the search absorb that
drift.
