"""OTA2's loop in both of its states, integrating (phase 1) and holding (phase 2), at both ends
of the baseline range with the real int1, latch and summing branch around it. In phase 1 Y2 is
stepped over the swing that a conversion visits, and the lowest DC gain there is printed."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilocap.bench import Setup, run_ngspice  # noqa: E402
from ilocap.loops import check_span, codes, ota2_deck, parse_points, safe_name, worst  # noqa: E402

# Y2 from VCM at the end of phase 2, as a share of VDD. A conversion at x = 0.45 took Y2 from
# -0.281 to +0.083 V at ss_cold with the latch's trip point at 17 mV, the step bench's
# conversions stay within about -0.19 to +0.06 V at tt, and 15 mV of latch offset, the aim for
# three sigma of its mismatch, moves Y2 by about 50 mV more (3.2 mV for every millivolt at SUM).
# 0.22 VDD is 0.356 V at 1.62 V.
SPAN = (-0.22, 0.22)
LEVELS = 5


def main() -> None:
    setup = Setup.from_environment()
    low, high = (share * setup.vdd for share in SPAN)
    levels = [low + (high - low) * index / (LEVELS - 1) for index in range(LEVELS)]

    points = []
    swept = []
    for cx, code in codes(setup).items():
        for phase, phase_levels in ((1, levels), (2, [0.0])):
            found = []
            for index, level in enumerate(phase_levels):
                name = f"ota2_phase{phase}_{safe_name(cx)}_{index}"
                found += parse_points(run_ngspice(setup, name,
                                                  ota2_deck(setup, cx, code, phase, level)), cx)
            if phase == 1:
                check_span(found, low, high)
                swept += found
            for point in found:
                print(f"cx {cx * 1e12:g} pF code {code} phase {phase}: Y2 {point.level:+.3f} V, "
                      f"gain {point.gain_db:.2f} dB, margin {point.pm_deg:.2f} deg")
            points += found

    lowest, _ = worst(swept)
    _, least = worst(points)
    print(f"gain_level_v = {lowest.level:.4f}")
    print(f"gain_db = {lowest.gain_db:.4f}")
    print(f"pm_cx_pf = {least.cx * 1e12:g}")
    print(f"pm_deg = {least.pm_deg:.4f}")


if __name__ == "__main__":
    main()
