"""OTA1's loops at both ends of the baseline range, each at its own code, with int2 on Y1.

`loop1.py 2` runs the phase-2 loop (Cint) with Y1 stepped over the swing of a conversion and
prints OTA1's lowest DC gain and the least phase margin. `loop1.py 1` runs the phase-1
unity-gain loop into SNS and prints its least phase margin.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilocap.bench import Setup, run_ngspice  # noqa: E402
from ilocap.loops import check_span, codes, ota1_deck, parse_points, safe_name, worst  # noqa: E402

# Y1 at the end of phase 2, from VCMF, as a share of VDD. In CI's step runs at both baselines
# (y1_low_v, y1_high_v) it stayed within -0.068 to +0.069 VDD at tt and -0.101 to +0.094 VDD at
# ss_cold; the span adds about 50 mV at 1.62 V.
SPAN = (-0.13, 0.125)
LEVELS = 7


def main() -> None:
    phase = int(sys.argv[1])
    if phase not in (1, 2):
        raise SystemExit("usage: loop1.py 1|2")
    setup = Setup.from_environment()
    low, high = (share * setup.vdd for share in SPAN)
    levels = [low + (high - low) * index / (LEVELS - 1) for index in range(LEVELS)]

    points = []
    for cx, code in codes(setup).items():
        name = f"phase{phase}_{safe_name(cx)}"
        found = parse_points(run_ngspice(setup, name, ota1_deck(setup, cx, code, phase, levels)),
                             cx)
        if phase == 2:
            check_span(found, low, high)
        for point in found:
            print(f"cx {cx * 1e12:g} pF code {code}: Y1 {point.level:+.3f} V, "
                  f"gain {point.gain_db:.2f} dB, margin {point.pm_deg:.2f} deg")
        points += found

    lowest, least = worst(points)
    if phase == 2:
        print(f"gain_level_v = {lowest.level:.4f}")
        print(f"gain_db = {lowest.gain_db:.4f}")
    print(f"pm_cx_pf = {least.cx * 1e12:g}")
    print(f"pm_deg = {least.pm_deg:.4f}")


if __name__ == "__main__":
    main()
