# quant bench: the last trip search round lies inside the solver's scatter

`signoff sim signoff/ilocap.toml quant --corner tt --samples 4` with the preamp cell gave no
figures for any sample. Each run stopped in the seventh and last round of the trip search, whose
probes are 1 uV apart, with "decisions are not monotonic in the input" (sample 1 read 0 1 0 0 from
4.5501 to 4.5532 mV). The run without mismatch passed. The bench's own comment puts the scatter
of the trip point at 10 to 40 uV at reltol 1e-6, so the last round can turn either way from one
deck to the next. Sample 1 also read 1 at 4.5505 mV in a deck of its own and 0 at 4.5501 mV
within the search, which is the same scatter.

The bench is unchanged. The samples were finished with a copy of its steps under `build/`,
whose search ends at the first round that is not monotonic once the bracket is narrower than
20 uV, followed by the bench's decisions and tied runs as they are. The seeds 2 and 4 drew the
same mismatch (their runs were identical in every round), so the four samples hold three
distinct draws.

| Seed | Trip point | Resolve | Late moves | Wrong bits |
|---|---|---|---|---|
| none | +0.14 mV | 5.03 ns | 0 | 0 |
| 1 | +4.55 mV | 4.31 ns | 0 | 0 |
| 2 and 4 | +2.63 mV | 4.31 ns | 0 | 0 |
| 3 | -4.57 mV | 4.17 ns | 0 | 0 |

The figures are at tt, from the schematic with the tail still drawn as one finger.
