# Start-up: 30 us is too short a wait for int1's VCM filter

The plan let START come 30 us after power-up, on the grounds that the VCM filter settles by
then. The filter is 14 res_high_po strips of 100 by 0.35 um into a 5 pF MIM capacitor and
OTA1's 240 um input gate. A deck of the filter alone at tt, with 2.5 pF standing in for the gate
and VCM ramped from zero over 10 us through the bench's 10 kOhm, left VCMF 90 mV below
VCM at 30 us, 2.1 mV at 70 us and 0.13 mV at 100 us, a time constant of about 11 us.

The power-up run of the whole circuit at tt (`make powerup`) showed a second effect. While
INT_RST holds the integrators reset with the clock running, VCMF rests about 18 mV below VCM,
and it climbs back to within about 1 mV once the search runs. Each trial of the search then sees
VCMF drift, and 22 pF on SNS turns that drift into charge. The drift has decayed by the time
the small bits are decided, so the search at 9.0 pF ended on code 203, the same code as from a
settled start.

The datasheet asks for 100 us between the start of the supply ramp and the release of RST_N,
and doc/powerup.rst records the run at every corner.
