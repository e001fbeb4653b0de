# int1: OTA1's current sinks set the noise of a conversion

The noise bench read 58.8 aF per 256-cycle conversion at tt and 63.4 aF at ss_cold with
CX = 9 pF, against 50 aF. The sinks (nfet_01v8 W=54 L=2 at 74 uA) had more gm than the input
pair, so the two of them gave 64% of the sampled charge's variance at tt, thermal noise and the flicker
that correlated sampling leaves above 100 kHz alike.

We moved current into the pair (tail 112 uA, branches 10 uA), shrank the sinks to W=32 and
degenerated each with 2.1 k of res_high_po carrying 0.15 V. Their bias comes from a replica at
one twelfth (W=2.67 with 96 um of the same poly). The pair now gives 40% of the variance and the
sinks with their resistors 29% (tt, CX = 9 pF).
