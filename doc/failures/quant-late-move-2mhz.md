# quant: BS moved at a falling CLK edge in a 2 MHz conversion at ff_hot

In CI's run of the step bench at ff_hot with a 2 MHz clock, the 2.04 pF conversion failed the
window check. BS rose 4.5 ns after the rising CLK edge at 29.25 us, a normal decision, and fell
again 1.3 ns after the falling edge at 29.5 us, where the latch's strobe ends and it precharges.
The 1 MHz runs at all three corners, the 2 MHz runs at tt and ss_cold, and the quant bench at
every corner and crossing held BS in its window.

The cause is not found yet. The step deck saves only BS, so the latch outputs, the full-low
detectors and the SR inputs around that edge are not known. The case is listed in
signoff/pending. It is a stretch condition (the step_2mhz row gates nothing), but a late BS at
any clock is the failure that the quantizer's redesign was meant to remove.
