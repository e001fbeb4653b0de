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
a plain source, and a lone adc_bridge on a constant node was enough to double them. The bridges'
edges are breakpoints anyway, so the search deck now sets `xtrtol=7` and keeps the conversion's
step control. At tt the search took 265 and 276 s, and it ended on the same codes (14 and 203)
with the same residuals, +3.08 and +13.88 fF.

The other fixes:
- Conversions inside a bench run one after another, so signoff's own parallel runs are the
  only ones.
- The transient decks use KLU. A 9.00 pF conversion took 140 s against 185 s.
- The model's trip search runs its first round at default tolerances and the next two at
  reltol 1e-5, which put the trip point 13 uV from the tight one (14.508 against 14.495 mV).
  The agreement bench no longer makes the .noise runs that it never reads.
- The quantizer bench runs its first three rounds, which narrow the bracket to 16 mV, 3.2 mV
  and 640 uV, at those tolerances too. Its last four rounds, its decisions and its balanced run
  stay at 1e-6. At tt it found the same trip point, 14.72 mV, in 6.0 minutes.

Two levers were tried and dropped. trtol 14 cut a conversion by about a quarter, but in the
2 MHz run at tt BS moved 2 ns after two falling CLK edges, and trtol 25 did the same at 1 MHz,
so the time step control stays at 7. Taking 24 of clkgen's 136 transistors out of its delay
chains saved about 11% of a conversion, too little for a redesign of the clock generator at this
stage. Every comparison above ran at tt with other runs sharing the machine, so its CPU times
carry the load of their moment.
