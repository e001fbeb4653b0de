"""40 fF step at both ends of the baseline range: two 100-cycle conversions at 2.00 and
2.04 pF, and two at 9.00 and 9.04 pF, each pair at the code nearest its lower baseline."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilocap.bench import Setup, capdac_bits, check_full_scale, cref  # noqa: E402
from ilocap.conversion import finish_conversion, run_conversions  # noqa: E402
from ilocap.decimator import decimate, step_error_pct  # noqa: E402
from ilocap.measure import capdac_capacitance, nearest_code, worst_error  # noqa: E402

CYCLES = 100
BASELINES = (2.00e-12, 9.00e-12)
STEP = 40e-15


def main() -> None:
    setup = Setup.from_environment()
    fixed, bits = capdac_bits(setup)
    check_full_scale(setup, fixed, bits)
    cref_value = cref(setup)
    codes = {cx: nearest_code(fixed, bits, cx) for cx in BASELINES}

    runs = []
    for cx, code in codes.items():
        tag = f"{cx * 1e12:.0f}p"
        runs += [(f"low{tag}", cx, code), (f"high{tag}", cx + STEP, code)]
    run_conversions(setup, runs, CYCLES)
    done = {name: finish_conversion(setup, name, CYCLES) for name, _, _ in runs}

    print(f"cref_ff = {cref_value * 1e15:.4f}")
    errors = {}
    for cx, code in codes.items():
        tag = f"{cx * 1e12:.0f}p"
        first, second = done[f"low{tag}"], done[f"high{tag}"]
        (setup.workdir / f"bits_{tag}.txt").write_text(
            f"# d_n of the {cx * 1e12:.2f} and {(cx + STEP) * 1e12:.2f} pF conversions\n"
            + "".join(f"{a} {b}\n" for a, b in zip(first.bits, second.bits)))
        errors[cx] = step_error_pct(first.bits, second.bits, cref_value, STEP)
        print(f"code_{tag} = {code}")
        print(f"cz_{tag}_ff = {capdac_capacitance(fixed, bits, code) * 1e15:.4f}")
        print(f"x_low_{tag} = {decimate(first.bits):.6f}")
        print(f"x_high_{tag} = {decimate(second.bits):.6f}")
        print(f"err_{tag}_pct = {errors[cx]:.4f}")

    levels = [level for run in done.values() for level in run.y1_levels]
    print(f"y1_low_v = {min(levels):.4f}")
    print(f"y1_high_v = {max(levels):.4f}")
    levels = [level for run in done.values() for level in run.y2_levels]
    print(f"y2_low_v = {min(levels):.4f}")
    print(f"y2_high_v = {max(levels):.4f}")
    print(f"cpu_max_s = {max(run.cpu for run in done.values()):.1f}")
    print(f"err_pct = {worst_error(list(errors.values())):.4f}")
    print(f"idd_ua = {max(run.idd for run in done.values()) * 1e6:.2f}")


if __name__ == "__main__":
    main()
