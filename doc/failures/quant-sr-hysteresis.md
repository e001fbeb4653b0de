# quant: the SR latch state decided small inputs

With the NAND SR latch tied straight to the StrongARM outputs, the latch kept its old bit for
inputs of 10 mV either way. The NAND whose output has to flip loads its latch node with extra
Miller charge, so that node falls more slowly and the previous decision wins.

A pair of identical inverters now sits between each latch node and the SR latch. Both latch nodes
see the same load whatever the stored bit is, and the cell resolves 1 mV at every corner (0.5 mV
at ss_cold) in the quant-alone bench.
