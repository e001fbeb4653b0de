# Model bench: the latch's trip point lay outside the quantizer bench's bracket

The model takes the latch's trip point from the quantizer bench's decks, starting from the same
bracket of -40 to +40 mV. At tt mismatch sample 6 every probe of that bracket read a one, so the
search stopped and the model bench failed before it converted. The StrongARM's input pair is
small (W 0.42, L 0.3), and at that sample its trip point lies at +53.6 mV, referred to the
weighted sum of Y1 and Y2, against -13.9 to +33.4 mV at the other nine samples. The quantizer's
own rows run at the corners without mismatch, so they never met it.

The model's search now moves its first bracket along by its own width, up to twice, while every
probe reads the same, and only then narrows it. Sample 6 then converts, and its residual after
the start-up search is 21.4 fF against 18.4 to 20.0 fF for the other samples.
