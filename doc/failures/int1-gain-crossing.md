# int1: OTA1's gain over Y1's swing at the hot, low-supply crossings

The first crossing run of loop1 (`signoff sim benches/crossings.toml loop1`) read OTA1's lowest
gain over Y1's span (0.13 VDD below to 0.125 VDD above VCMF) as 64.3 dB at ss, 70 C, 1.62 V and
68.8 dB at ff, 70 C, 1.62 V, against 70 dB. Both fell at the ends of the span, where one of the
cascodes leaves saturation. The three sign-off corners read 74.1 dB or more.

Three changes to the cascode bias lines in bias were tried, each run at the three sign-off
corners and the five crossings:

| Change | ss, 70 C, 1.62 V | ff, 70 C, 1.62 V | worst sign-off corner |
|---|---|---|---|
| VBNC diode L 3 to 2.5 | 68.3 dB | 69.4 dB | 73.8 dB |
| VBNC diode L 3 to 2 | 67.9 dB | 67.7 dB | 69.9 dB |
| VBNC diode L 2.5, VBPC diode L 2.2 to 1.5 | 68.2 dB | 70.8 dB | 73.6 dB |

The last is kept. At ss, 70 C, 1.62 V the gain is still short at the lower end of the span,
which lies about 50 mV beyond the lowest level that a conversion reached at ss_cold (0.164 V
below VCMF in CI's step run). The case is listed in signoff/pending with its figure. Widening the swing further needs more headroom
in OTA1's output branch, or a larger Cint and the int2 and layout changes that come with it.
