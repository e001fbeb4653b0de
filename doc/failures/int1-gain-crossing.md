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

The last was kept until the fourth attempt below. At ss, 70 C, 1.62 V the gain was still short
at the lower end of the span, which lies about 50 mV beyond the lowest level that a conversion
reached at ss_cold (0.164 V below VCMF in CI's step run).

## Fourth attempt: wider sinks, then a lower VBNC

The operating point of loop1's 9 pF deck at ss, 70 C, 1.62 V with Y1 0.21 V below VCMF (about
0.60 V) shows why moving VBNC alone could not work. Below Y1 sit the sink's 2.1 k (0.157 V), the
sink and the output cascode, and both devices were close to the edge:

| Schematic, Y1 0.21 V below VCMF | before | after |
|---|---|---|
| folding node FB | 0.392 V | 0.366 V |
| sink MSINKB, VDS and Vdsat | 0.234 and 0.193 V | 0.210 and 0.122 V |
| sink MSINKB, gds (before degeneration) | 34 uS | 20 uS |
| cascode MNCB, VDS and Vdsat | 0.207 and 0.107 V | 0.233 and 0.104 V |
| cascode MNCB, gm / gds | 72 | 98 |
| OTA1's gain | 69.0 dB | 74.3 dB |

The sinks (W 32 L 2 at 64 uA) needed 0.19 V hot at ss, so there was no room to lower the folding
nodes. A lower VBNC only handed the shortage from the cascode to the sink, which is what the
three attempts above measured.

We made the sinks three times wider (W 96 L 2, 12 fingers) at the same current, which brings
their Vdsat down to about 0.12 V, and then moved the VBNC diode in bias from L 2.5 to L 2.2. The
folding nodes now sit about 25 mV lower and both devices keep their margin at the bottom of the
span. The sink replica went from W 2.67 to W 6.8 rather than to one twelfth of the sinks (W 8).
The sinks see a much lower drain voltage than the diode-connected replica, so at W 8 they drew
less and each cascode carried only 6.3 uA. W 6.8 restores 9 uA. The degeneration, the pair, the
cascodes and the mirror are unchanged.

Other changes were tried on the schematic with loop1's decks and the noise and loop1_phase1
benches, and dropped:

| Change | ss, 70 C, 1.62 V | Why it was dropped |
|---|---|---|
| input pair L 1 to 1.5 (with the W 64 sinks) | 74.5 dB | noise_bench 36.7 aF at tt |
| input pair L 1 to 2 (with the W 64 sinks) | 76.3 dB | noise_bench 42.3 aF at tt |
| NMOS cascodes L 3 to 6 (with the W 96 sinks) | 73.2 dB | ota1_pm_phase1 down to 65.6 deg at ff_hot |
| NMOS cascodes W 33 to 16, L 6 | 70.0 dB | the cascode's gm falls faster than its VDS margin grows |
| W 96 sinks and a 1/12 replica, 6.3 uA per cascode, with L 6 cascodes | 74.0 dB | ota1_pm_phase1 58.4 deg at ff_hot |
| W 96 sinks, VBNC unchanged | 72.4 dB | short of 73 dB with the extracted layout's 0.5 to 0.8 dB less |

The cost falls on int2, whose sinks share VBNC. OTA2's DC gain, read from the point lines of
`signoff sim signoff/ilocap.toml loop2 --corner tt,ss_cold,ff_hot` with the old and the new
bias, went from 69.6, 65.5 and 71.6 dB to 67.9, 64.1 and 69.8 dB. No row holds OTA2's gain.
ota2_pm rose by less than 0.4 deg.

## Figures

int1 extracted, every other cell from its schematic. loop1 at the crossings comes from
`signoff sim benches/crossings.toml loop1 --corner C -j 2`, one crossing at a time, and at the
sign-off corners from `signoff sim signoff/ilocap.toml loop1 --corner tt,ss_cold,ff_hot -j 2`.

| Corner or crossing | ota1_gain | ota1_pm |
|---|---|---|
| tt | 78.4 dB | 80.0 deg |
| ss_cold | 77.0 dB | 74.2 deg |
| ff_hot | 78.3 dB | 77.9 deg |
| ss, 70 C, 1.62 V, res and cap high | 73.8 dB | 80.3 deg |
| ff, 70 C, 1.62 V, res and cap low | 74.8 dB | 77.8 deg |
| ff, 0 C, 1.98 V, res and cap low | 79.6 dB | 78.7 deg |
| ss, 0 C, 1.62 V, res and cap low | 77.2 dB | 71.1 deg |
| ff, 70 C, 1.98 V, res and cap high | 77.0 dB | 79.7 deg |

The lowest gain still falls at the lower end of the span, except at ss and 0 C, where it falls
at the upper end. `signoff sim signoff/ilocap.toml loop1_phase1 loop2 noise --corner
tt,ss_cold,ff_hot` gave ota1_pm_phase1 77.9, 78.5 and 74.4 deg, ota2_pm 76.8, 78.0 and
70.0 deg and noise_bench 32.0, 33.1 and 32.1 aF. `signoff run signoff/int1.toml` passed with
int1_ota_gain 80.2, 79.4 and 80.1 dB and int1_ota_pm 84.2, 71.4 and 84.5 deg. The drawn int1
grew from 43,428 to 46,697 um2 (233.9 by 199.7 um), because the sinks take two rows now.
`signoff sim signoff/ilocap.toml step --corner tt -j 2` converted the 40 fF step within
+0.087% (9 pF) and -0.079% (2 pF), with idd at 260.0 uA.
