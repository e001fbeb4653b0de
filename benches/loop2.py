"""OTA2's loop in both of its states, integrating (phase 1) and holding (phase 2), at both ends
of the baseline range with the real int1, latch and summing branch around it."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilocap.bench import Setup, run_ngspice  # noqa: E402
from ilocap.loops import codes, ota2_deck, parse_points, safe_name, worst  # noqa: E402


def main() -> None:
    setup = Setup.from_environment()
    points = []
    for cx, code in codes(setup).items():
        for phase in (1, 2):
            name = f"ota2_phase{phase}_{safe_name(cx)}"
            found = parse_points(run_ngspice(setup, name, ota2_deck(setup, cx, code, phase)), cx)
            for point in found:
                print(f"cx {cx * 1e12:g} pF code {code} phase {phase}: Y2 {point.level:+.3f} V, "
                      f"gain {point.gain_db:.2f} dB, margin {point.pm_deg:.2f} deg")
            points += found
    _, least = worst(points)
    print(f"pm_cx_pf = {least.cx * 1e12:g}")
    print(f"pm_deg = {least.pm_deg:.4f}")


if __name__ == "__main__":
    main()
