# int1: the tail's bias leg leaks into the sampled charge

With the sinks degenerated, the noise went up to 81 aF at tt. The tail mirror multiplies the
flicker of its 10 uA leg (MLEG, W=1 L=1) and of the VBN diode in bias by 12, and the common-mode
current that this puts into both folding branches is not cancelled at 0.1 to 10 MHz, where the
correlated sampling passes noise. Degenerating the top mirror made it worse, because its pole
fell (81 aF, against 41 aF without), and a 100 k filter with only 1.7 pF behind it added more
thermal noise than it removed.

TB now reaches the tail and the sink leg through 55 k into an 8 pF pfet capacitor, NB through
55 k into an 8 pF nfet capacitor, and the top mirror stays undegenerated (LVT W=28 L=2). The
tail leg then drops out of the eight largest sources and the bench reads 32 aF at tt.
