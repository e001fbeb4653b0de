# quant bench: the last trip search round lies inside the solver's scatter

With the preamp cell, `signoff sim signoff/ilocap.toml quant --corner tt --samples 4` gave no
figures for any sample, and a later run at tt, ss_cold and ff_hot gave none at any corner. Each
run stopped in the seventh and last round of the trip search, whose probes are 1 uV apart, with
"decisions are not monotonic in the input" (sample 1 read 0 1 0 0 from 4.5501 to 4.5532 mV).
The bench's own comment puts the scatter of the trip point at 10 to 40 uV at reltol 1e-6, so the
last rounds can turn either way from one deck to the next. Sample 1 read 1 at 4.5505 mV in a deck
of its own and 0 at 4.5501 mV within the search. The same input repeated eight times in one deck
read the same bit every time, so the spread comes from the time steps of each deck, not from
the cell's history.

The search now stops at a round whose probes read out of order once its bracket is inside the
50 uV window that the decisions are judged against, and keeps that bracket. A round that reads
out of order with a wider bracket still fails the run. In the earlier runs the seeds 2 and 4 gave
identical searches in every round; with the cell as merged, the four samples at tt read four
different trip points (+4.29, -8.21, +1.56 and +2.19 mV in `signoff sim signoff/ilocap.toml quant
--corner tt --samples 4`), and that cause was not traced.
