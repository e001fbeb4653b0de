"""The real-number model at one corner or sample: noise, INL and the search's residual."""

import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilocap.bench import Setup  # noqa: E402
from ilocap.decimator import decimate  # noqa: E402
from ilocap.loops import BASELINES  # noqa: E402
from ilocap.model import (Parameters, conversions, endpoint_inl, extract,  # noqa: E402
                          largest_magnitude, residuals, rms_deviation, rms_uncertainty,
                          search_codes)
from ilocap.noise import coi_factor  # noqa: E402

CYCLES = 256
# 1250 conversions give the rms a standard error of 2%
NOISE_CONVERSIONS = 1250
BYPASSED_CONVERSIONS = 200
NOISE_SEED = 1
INL_SPAN = 80e-15
INL_STEP = 10e-15
INL_BASELINE = 9.0e-12
SEARCH_LOW, SEARCH_HIGH, SEARCH_STEP = 2.0e-12, 9.0e-12, 0.125e-12


def cpu_seconds() -> float:
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def readings(params: Parameters, bits_list: list[list[int]]) -> list[float]:
    """Each conversion's CX - CZ in farads."""
    return [decimate(bits) * params["cref_f"] for bits in bits_list]


def noise_spread(params_path: Path, params: Parameters, cx: float, count: int, workdir: Path,
                 name: str) -> tuple[float, float, list[float]]:
    """The rms of repeated noisy conversions at one baseline, its standard error and the
    readings."""
    code = params.code_for(cx)
    found = readings(params, conversions(params_path, [(cx, code, CYCLES)] * count,
                                         workdir, NOISE_SEED, name))
    return rms_deviation(found), rms_uncertainty(found), found


def search_residual(params_path: Path, params: Parameters, workdir: Path) -> None:
    """The start-up search over the baseline range, noise off."""
    count = round((SEARCH_HIGH - SEARCH_LOW) / SEARCH_STEP)
    baselines = [SEARCH_LOW + SEARCH_STEP * index for index in range(count + 1)]
    results = search_codes(params_path, baselines, workdir)
    codes = [found_code for found_code, _ in results]
    fixed, bits = params.capdac()
    left = residuals(baselines, codes, fixed, bits)
    (workdir / "model_resid.txt").write_text(
        "# cx_pf code resid_ff after the start-up search, noise off\n"
        + "".join(f"{cx * 1e12:.4f} {found_code} {value * 1e15:.4f}\n"
                  for cx, found_code, value in zip(baselines, codes, left)))
    worst = largest_magnitude(left)
    print(f"search_range_flags = {sum(flag for _, flag in results)}")
    print(f"resid_signed_ff = {worst * 1e15:.4f}")
    print(f"resid_ff = {abs(worst) * 1e15:.4f}")


def print_trip(params: Parameters) -> None:
    """The quantizer's trip point as the model takes it, referred to int2's weighted sum of Y1
    and Y2 (rows quant_trip_3sigma and, through Y2's span, ota2_gain)."""
    print(f"latch_trip_mv = {params['latch_trip_v'] * 1e3:.3f}")


def main() -> None:
    started = time.monotonic()
    setup = Setup.from_environment()
    workdir = setup.workdir
    params_path = workdir / "model.params"

    # A mismatch sample is judged on the residual alone (row residual_model), so it leaves out
    # the .noise runs and the noise and INL conversions, which the corner runs make.
    seed = os.environ.get("SIGNOFF_SEED")
    if seed:
        print(f"note: mismatch sample {seed} computes resid_ff alone, for row residual_model; "
              "the noise, INL and VCM figures and OTA1's output currents come from the corner "
              "runs, where their rows are judged")
        params = extract(setup, noise=False)
        params.write(params_path)
        print_trip(params)
        search_residual(params_path, params, workdir)
        print(f"cpu_s = {cpu_seconds():.1f}")
        print(f"wall_s = {time.monotonic() - started:.1f}")
        return

    params = extract(setup)
    params.write(params_path)
    print_trip(params)
    factor = coi_factor(CYCLES)

    # OTA1's output current with SNS 0.3 V either side of VCMF; the smaller one sets the slew
    print(f"ota1_source_ua = {params['ota1_source_a'] * 1e6:.2f}")
    print(f"ota1_sink_ua = {params['ota1_sink_a'] * 1e6:.2f}")

    # noise, at the worse baseline
    print("note: noise_af is an estimate from static .noise runs, drawn per cycle in the model; "
          "ngspice has no periodic noise analysis")
    spreads = {}
    for cx in BASELINES:
        tag = f"{cx * 1e12:g}pf"
        spreads[cx] = noise_spread(params_path, params, cx, NOISE_CONVERSIONS, workdir,
                                   f"noise_{tag}")
        print(f"noise_{tag}_af = {spreads[cx][0] * 1e18:.2f}")
        print(f"noise_{tag}_sigma_af = {spreads[cx][1] * 1e18:.2f}")
        estimate = params[f"noise_{'low' if cx == min(BASELINES) else 'high'}_cycle_f"] * factor
        print(f"estimate_{tag}_af = {estimate * 1e18:.2f}")
    worst_cx = max(spreads, key=lambda cx: spreads[cx][0])
    spread, uncertainty, found = spreads[worst_cx]
    (workdir / "model_noise.txt").write_text(
        f"# reading_ff of {len(found)} conversions of {CYCLES} cycles at "
        f"{worst_cx * 1e12:g} pF, code {params.code_for(worst_cx)}, noise on (seed {NOISE_SEED})\n"
        + "".join(f"{value * 1e15:.6f}\n" for value in found))
    print(f"noise_af = {spread * 1e18:.2f}")
    print(f"noise_sigma_af = {uncertainty * 1e18:.2f}")

    # VCM's share of the noise, with int1's filter and with it bypassed
    high = max(BASELINES)
    print(f"vcm_af = {params['vcm_high_cycle_f'] * factor * 1e18:.2f}")
    print(f"vcm_bypassed_af = {params['bypass_vcm_high_cycle_f'] * factor * 1e18:.2f}")
    bypassed = Parameters(dict(params.values), params.notes + ["int1's VCM filter bypassed"])
    bypassed.values["noise_high_cycle_f"] = params["bypass_high_cycle_f"]
    bypassed_path = workdir / "model_bypassed.params"
    bypassed.write(bypassed_path)
    spread, uncertainty, _ = noise_spread(bypassed_path, bypassed, high, BYPASSED_CONVERSIONS,
                                          workdir, "noise_bypassed")
    print(f"noise_bypassed_af = {spread * 1e18:.2f}")
    print(f"noise_bypassed_sigma_af = {uncertainty * 1e18:.2f}")

    # INL about a fixed code, noise off
    code = params.code_for(INL_BASELINE)
    centre = params.cz(code)
    count = round(2 * INL_SPAN / INL_STEP)
    inputs = [-INL_SPAN + INL_STEP * index for index in range(count + 1)]
    values = readings(params, conversions(params_path, [(centre + value, code, CYCLES)
                                                        for value in inputs], workdir, None, "inl"))
    errors = endpoint_inl(inputs, values)
    (workdir / "model_inl.txt").write_text(
        f"# input_ff reading_ff inl_ff about code {code} ({centre * 1e12:.4f} pF), "
        f"{CYCLES} cycles, noise off\n"
        + "".join(f"{value * 1e15:.3f} {reading * 1e15:.6f} {error * 1e15:.6f}\n"
                  for value, reading, error in zip(inputs, values, errors)))
    print(f"inl_code = {code}")
    print(f"inl_ff = {abs(largest_magnitude(errors)) * 1e15:.4f}")

    search_residual(params_path, params, workdir)

    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    main()
