# Sign-off: CI ran out of time with 19 simulations on 8 cores

A clean clone's `.ci/run` of commit 2914e40 failed on an idle 8-core machine after 134 minutes
and 524 CPU-minutes. The calib runs at tt had not finished within their 30 minutes, so residual
and residual_mismatch gave no value. signoff already runs every corner and sample of a bench side
by side on every core. Inside each of those runs the step bench started its four conversions at
once, and the agreement bench its two conversions beside the model's block runs, so up to 19
ngspice processes shared the 8 cores. A process's CPU time also grows with the load, by about
half between 5 and 16 runs at once on this machine, so the oversubscription cost CPU as well as
wall time.

Three costs stood out once the runs were timed one at a time:

| Run at tt | CPU before | What it spent it on |
|---|---|---|
| the search (calib) | 587 to 639 s | twice the time points of a conversion |
| the model bench | 233 s | 136 s in the latch's trip search at reltol 1e-6 |
| the quantizer bench | about 8 min | nine decks at reltol 1e-6 |

The search carries ilocap_cal in d_cosim, and ngspice drops trtol from 7 to 1 as soon as any
XSPICE device is present (it prints "Reducing trtol to 1 for xspice 'A' devices"). A 20 us
slice of the search deck took 16,744 time points with the logic in place and 7,520 with RST from
a plain source, and a lone adc_bridge on a constant node was enough to double them. `set xtrtol`
sets the search's own value. At 7, as in the conversions, the searches at tt ended on the same
codes, but a clean clone's CI run then failed residual_mismatch: mismatch sample 3 ended on
code 7 at 2 pF (+150 fF) and 190 at 9 pF (-50 fF). At 2 pF the trial after an overloaded one
read eleven zeros before its first one, as if INT_RST had not reset the integrators, though RST
reached the pin at the same times as in a good run. The same sample run by signoff at xtrtol 5,
3 and 1 ended on code 11 every time. The search deck now sets 3, which keeps a factor of two
from the value that failed and takes about 345 s against 640 s at 1. Note that the failing run
did not fail again when its deck was run by hand outside signoff, with the same files, so its
outcome also depends on numerical detail that the deck does not fix.

The other fixes:
- Conversions inside a bench run one after another, so signoff's own parallel runs are the
  only ones.
- The transient decks use KLU. A 9.00 pF conversion took 140 s against 185 s.
- The model's trip search runs its first round at default tolerances and the next two at
  reltol 1e-5, which put the trip point 13 uV from the tight one (14.508 against 14.495 mV).
  The agreement bench no longer makes the .noise runs that it never reads.
- The quantizer bench kept reltol 1e-6 for all its rounds. Its first three rounds were tried at
  the looser tolerances, which found the same trip point at tt (14.72 mV) in 6.0 minutes
  against about 8, but at ff_hot the first round misjudged the probe at 8 mV, the search ended
  at 8.0005 mV, and four decisions failed quant_wrong_bits.

Three levers were tried and dropped. trtol 14 cut a conversion by about a quarter, but in the 2
MHz run at tt BS moved 2 ns after two falling CLK edges, and trtol 25 did the same at 1 MHz, so
the time step control stays at 7. A maximum step of 10 ns in place of 5 took 14% off a 9.00 pF
conversion at tt, with the step still at -0.08%, but after the search's trouble at trtol 7 no
looser step control was taken without a run at every corner and sample. Taking 24 of clkgen's
136 transistors out of its delay chains saved about 11% of a conversion, too little for a
redesign of the clock generator at this stage. Every comparison above ran at tt with other runs
sharing the machine, so its CPU times carry the load of their moment.

The whole `.ci/run` on a clean clone of commit aab1b1d, on an idle 8-core machine, took
34 minutes of wall time and 221 CPU-minutes of user time, and ended with SIGNOFF PASS on every
configuration. That is still over the 180 CPU-minutes that a two-core machine allows. The
search alone takes 87 of them, and `signoff/pending` keeps the item open.

Once clkgen's register nodes carried their capacitors (`clkgen-register-flip.md`), the search
ran at xtrtol 7 in every sample, and the whole `.ci/run` on a clean clone of commit 40b8967,
with int2 and bias drawn and extracted as well, took 38 minutes and 202 CPU-minutes. A
conversion now costs 205 to 236 s at 1 MHz and a search 290 to 328 s.

With quant drawn and extracted, its preamp in place of the latch's kick, and the quantizer
bench run in four mismatch samples at tt as well as at the three corners, the whole `.ci/run`
on a clean clone of commit 80be9d7 took 39 minutes and 256 CPU-minutes on an idle machine. The
quantizer bench takes 10.5 to 10.7 minutes a run, seven times, so it is now the largest single
item (75 CPU-minutes) after the searches (60). A conversion costs 160 to 185 s at 1 MHz and a
search 248 to 266 s.
