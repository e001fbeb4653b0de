# clkgen: registers flipped in the solver under trapezoidal integration

`make crossings` on commit bcbb242 failed the step bench at ff, 70 C, 1.98 V with res and cap
high: BS moved 1.6 ns after the falling CLK edge at 100 us in the 9.04 pF conversion at 1 MHz.
The note `quant-late-move-2mhz.md` had put such moves down to the latch's precharge, without a
run that saved the latch's or clkgen's nodes. The same conversion rerun with those nodes saved
showed that the latch played no part. clkgen's RST register lost its slave node r_s1 (1.98 V to
0) within 1.5 ns of the falling edge, with RST held low and the slave's input high. RSTI rose,
the enable register passed it on, and CLR cleared BS. A held-out 256-cycle conversion at ff_hot
showed the worse form of it: CLR cleared BS 4.4 ns after a rising edge, inside the time that the
window check allows for a decision, and the integrators were reset for one cycle, so the
conversion passed its checks and the 40 fF step read -1.21%.

Under the default trapezoidal integration ngspice's time step control is charge based, and its
chgtol of 1e-14 C is more than the whole swing of a femtofarad storage node. A wrong solution
that Newton settles on at a clock edge can therefore pass unrejected. The SR latch's q and qb also
swing back and forth from one time step to the next after each decision under trapezoidal
integration (615 such alternations above 50 mV in that conversion, 64 under gear).

Every conversion and search now saves RST, RSTI and CLR and fails when RSTI or CLR leaves the
level that RST registered at the rising edges demands (`reset_faults` in `ilocap/conversion.py`,
`register_faults` in `ilocap/measure.py`, with their tests). With that check in place both
integration methods ran the same decks at the same time on this machine, with 6 to 8 runs and
other work sharing its 8 cores:

| Run | trapezoidal | gear |
|---|---|---|
| crossing's step at 1 MHz | 9.04 pF failed: RSTI and CLR at 100.0016 us | passed, -0.215% |
| step at tt, ss_cold, ff_hot, 1 and 2 MHz | passed, same figures as CI | passed |
| search at tt, ss_cold, ff_hot, 2.0 and 9.0 pF | ff_hot 2.0 pF failed: CLR at 54.5010 us | every code as under trap |
| 100-cycle conversion, CPU | 145 to 173 s (1 MHz), 114 to 147 s (2 MHz) | 211 to 265 s, 196 to 239 s |
| 136-cycle search, CPU | 326 to 362 s (xtrtol 3) | 358 to 377 s (xtrtol 7) |

In the failed search CLR rose at the rising edge at 54.5 us, 0.4 ns before RSTI, where it
should have followed RSTI half a cycle later, so the enable register's slave flipped. The step
figures under gear differ from trap's by up to four counts of a 100-cycle reading (0.079% each):
at tt the 9.00 pF pair read +0.254% at 1 MHz and -0.411% at 2 MHz against -0.079% for both
under trap. Both are well inside the 1% limit, and gear's runs are the ones that keep every
register.

Gear did not end it. In mismatch sample 1 of the search at tt and 2.0 pF, CLR rose 0.9 ns after
the rising edge at 20.5, 37.5 and 54.5 us, before RSTI. A rerun of that deck with clkgen's nodes
saved showed the enable register's master loop (e_m1, e_m2 and its keeper's output) jump to its
other state in a single 0.3 ns time step, with its input rqb and the clock still unchanged.
Each node holds a femtofarad or two, so the jump moves less charge than chgtol and the time step
control accepts it.

The storage nodes of clkgen's RST and enable registers (r_m1, r_m2, r_s1, rq, e_m1, e_m2,
e_s1, en) and of the driver's D latch (dl, db) now carry 10 fF of MIM each. A jump of a loop
then moves about 18 fC at 1.8 V, and the step is rejected. The same deck with the capacitors
kept every register. Both methods were then run again on the cases that had failed:

| Run, with the capacitors | trapezoidal | gear |
|---|---|---|
| crossing's step at 1 MHz | passed, -0.027%, 272 s the slowest conversion | passed, +0.162%, 356 s |
| search at ff_hot, 2.0 pF | code 19, as before | code 19 |
| search at tt, 2.0 pF, nominal and mismatch samples 1 to 4 | code 11 in every one | code 11 in every one |
| 136-cycle search, CPU | 253 to 377 s | 369 to 530 s |

The decks keep trapezoidal integration, which costs two thirds of gear's CPU time, and the
search deck sets xtrtol 7, the conversions' own trtol, in place of 3. Mismatch sample 3, whose
trial was lost at xtrtol 7 before, ended on code 11. The CPU times in both tables come from runs
that shared the machine with 6 to 9 others, so they carry the load of their moment.
