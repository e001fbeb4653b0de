"""The 40 fF step at 9.00 pF on the transistors and on the real-number model, at the same
corner and CapDAC code."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilocap import model  # noqa: E402
from ilocap.bench import Setup, capdac_bits, cref  # noqa: E402
from ilocap.conversion import finish_conversion, run_conversions  # noqa: E402
from ilocap.decimator import decimate  # noqa: E402
from ilocap.measure import nearest_code  # noqa: E402

CYCLES = 100
BASELINE = 9.00e-12
STEP = 40e-15


def main() -> None:
    setup = Setup.from_environment()
    fixed, bits = capdac_bits(setup)
    code = nearest_code(fixed, bits, BASELINE)
    runs = [("low", BASELINE, code), ("high", BASELINE + STEP, code)]
    run_conversions(setup, runs, CYCLES)
    simulated = {name: decimate(finish_conversion(setup, name, CYCLES).bits) for name, _, _ in runs}

    parameters = model.extract(setup, noise=False, bypass=False)
    params_path = setup.workdir / "model.params"
    parameters.write(params_path)
    reference = cref(setup)
    bits = model.conversions(params_path, [(cx, code, CYCLES) for _, cx, code in runs],
                             setup.workdir)
    modelled = {name: decimate(found) for (name, _, _), found in zip(runs, bits)}

    step_model = (modelled["high"] - modelled["low"]) * reference
    step_transistors = (simulated["high"] - simulated["low"]) * reference
    print(f"code = {code}")
    print(f"cref_ff = {reference * 1e15:.4f}")
    print(f"step_model_ff = {step_model * 1e15:.4f}")
    print(f"step_transistors_ff = {step_transistors * 1e15:.4f}")
    print(f"diff_ff = {abs(step_model - step_transistors) * 1e15:.4f}")


if __name__ == "__main__":
    main()
