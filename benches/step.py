"""40 fF step: two 100-cycle conversions at 9.00 and 9.04 pF, at the code nearest 9.00 pF."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilocap.bench import Setup, capdac_bits, check_full_scale, cref  # noqa: E402
from ilocap.conversion import finish_conversion, start_conversions, wait_all  # noqa: E402
from ilocap.decimator import decimate, step_error_pct  # noqa: E402
from ilocap.measure import capdac_capacitance, nearest_code  # noqa: E402

CYCLES = 100
BASELINE = 9.00e-12
STEP = 40e-15


def main() -> None:
    setup = Setup.from_environment()
    runs = [("low", BASELINE, None), ("high", BASELINE + STEP, None)]

    fixed, bits = capdac_bits(setup)
    check_full_scale(setup, fixed, bits)
    code = nearest_code(fixed, bits, BASELINE)
    cref_value = cref(setup)

    processes = start_conversions(setup, [(name, cx, code) for name, cx, _ in runs], CYCLES)
    wait_all(processes)
    first, idd_low, cpu_low = finish_conversion(setup, "low", CYCLES)
    second, idd_high, cpu_high = finish_conversion(setup, "high", CYCLES)

    (setup.workdir / "bits.txt").write_text(
        "# d_n of the 9.00 and 9.04 pF conversions\n"
        + "".join(f"{a} {b}\n" for a, b in zip(first, second)))
    print(f"code = {code}")
    print(f"cz_ff = {capdac_capacitance(fixed, bits, code) * 1e15:.4f}")
    print(f"cref_ff = {cref_value * 1e15:.4f}")
    print(f"x_low = {decimate(first):.6f}")
    print(f"x_high = {decimate(second):.6f}")
    print(f"cpu_low_s = {cpu_low:.1f}")
    print(f"cpu_high_s = {cpu_high:.1f}")
    print(f"err_pct = {step_error_pct(first, second, cref_value, STEP):.4f}")
    print(f"idd_ua = {(idd_low + idd_high) / 2 * 1e6:.2f}")


if __name__ == "__main__":
    main()
