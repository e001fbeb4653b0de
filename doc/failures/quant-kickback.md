# quant: strobe kickback moved SUM by 8 mV

The first input pair (nfet_01v8_lvt W=1 L=0.5) pulled about 3.4 fC out of the gates when the
tail switched on. On the 400 fF SUM stand-in that is 8.6 mV, against about 5 mV on VCM, so the
decision saw a 4 mV error before regeneration and a +2 mV input came out as a one.

The pair is now W=0.42 L=0.3, which takes 0.9 fC at tt (0.65 fC at ss_cold, 1.2 fC at ff_hot)
and leaves a differential error near 1 mV. The price is a larger random offset, which has not
been simulated. The kick depends on the capacitance at both inputs, so the top-level VCM load
matters as much as the SUM node.
