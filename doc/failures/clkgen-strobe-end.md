# clkgen: the precharge kick landed on the next sample

With STRB held high for the whole of phase 1, the latch precharged at the falling CLK edge, only
0.2 ns before P1 opened the SUM reset switch. The kick from the input pair's drains going back to
VDD was left on SUM and shifted every following decision by about 4.5 mV.

STRB now ends about 3 ns after P1D rises (its gate takes the P1D feedback signal), so the
precharge happens while int2 still holds SUM at VCM. The ck input of the same gate stops a second
pulse when that feedback signal rises again at the falling edge.
