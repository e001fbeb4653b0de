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

A later run points at the solver. With trtol raised from 7 to 14 in the transient decks, the
2 MHz run at tt failed the same way in its 2.00 pF conversion: BS moved 2.3 ns after the falling
edges at 9.5 and 10.5 us. With trtol at 7 BS held there, and at 1 MHz it held up to trtol 14
(doc/failures/ci-cpu-time.md). The move therefore follows the time step control, either as a
numerical artefact or as a state near the precharge that the solver can tip either way. That run
did not save the latch's nodes either, so the two cannot be told apart yet.

In CI's run of aab1b1d, with KLU and the drawn CapDAC, BS held its window in the 2 MHz runs at
every corner.

`make crossings` on commit bcbb242 met it again at 1 MHz: at ff, 70 C, 1.98 V with res and cap
high, BS moved 1.6 ns after the falling CLK edge at 100 us in the 9.04 pF conversion.

That case was rerun with the latch's and clkgen's nodes saved, and the latch was not the cause.
clkgen's RST register lost its slave node 1.5 ns after the falling edge with RST held low, so
RSTI and CLR fired and CLR cleared BS. The latch's outputs were precharged and quiet. The
explanation given above, the precharge reaching the SR stage through the full-low detectors, was
never shown and is withdrawn. The flip follows the solver: the same deck kept every register
under gear integration, and the move's dependence on trtol fits it. The 2 MHz case at ff_hot
was not rerun with the nodes saved, so its own cause is not known, but it sat at a falling edge
in the same way. `clkgen-register-flip.md` has the runs and the fix.
