"""ilocap_cal in Icarus: the search around the model, and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "model_typical.params"
NOISE_SEED = 1
FIGURE = re.compile(r"^(\w+) = (-?\d+)$", re.MULTILINE)


def fail(message: str) -> None:
    raise SystemExit(f"logic: {message}")


def compile_bench(workdir: Path, name: str, sources: list[Path]) -> Path:
    binary = workdir / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(binary)] + [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode:
        fail(f"iverilog could not build {name}:\n{result.stdout}{result.stderr}")
    return binary


def simulate(workdir: Path, binary: Path, plusargs: list[str], names: list[str],
             log_name: str) -> dict[str, int]:
    result = subprocess.run(["vvp", "-n", str(binary)] + plusargs, cwd=workdir,
                            capture_output=True, text=True)
    log = workdir / log_name
    log.write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if line.startswith(("failure:", "unknown:")):
            print(line)
    if result.returncode or "FATAL" in result.stdout + result.stderr:
        fail(f"{binary.stem} stopped with {result.returncode}, see {log}")
    found = dict(FIGURE.findall(result.stdout))
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"{binary.stem} printed no {', '.join(missing)}, see {log}")
    return {name: int(found[name]) for name in names}


def main() -> None:
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    workdir.mkdir(parents=True, exist_ok=True)
    if not PARAMS.is_file():
        fail(f"no model parameters at {PARAMS}")

    rtl = ROOT / "rtl" / "ilocap_cal.sv"
    reset = compile_bench(workdir, "cal_reset_tb", [ROOT / "benches" / "cal_reset_tb.sv", rtl])
    search = compile_bench(workdir, "cal_tb", [ROOT / "benches" / "cal_tb.sv", rtl,
                                               ROOT / "model" / "ilocap_model.sv"])

    reset_figures = simulate(workdir, reset, [], ["failures", "unknowns"], "cal_reset_tb.log")
    failures = reset_figures["failures"]
    for noise in (0, 1):
        figures = simulate(workdir, search, [f"+params={PARAMS}", f"+noise={noise}",
                                             f"+seed={NOISE_SEED}"],
                           ["failures", "keep_min", "trials_below_keep", "trials_at_keep",
                            "residual_worst_af", "residual_bound_af"], f"cal_tb_noise{noise}.log")
        failures += figures["failures"]
        for name in ("keep_min", "trials_below_keep", "trials_at_keep", "residual_worst_af",
                     "residual_bound_af"):
            print(f"{name}_noise{noise} = {figures[name]}")

    print(f"failures = {failures}")
    print(f"unknowns = {reset_figures['unknowns']}")


if __name__ == "__main__":
    sys.exit(main())
