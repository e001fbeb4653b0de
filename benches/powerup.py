"""The start-up search after power-up against the same search from a settled start, at one
baseline. Supply, VCM and IBIAS rise from zero, and START waits as the datasheet asks."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilocap.bench import ROOT, Setup, drawn_text  # noqa: E402
from ilocap.measure import parse_figures  # noqa: E402
from ilocap.search import compile_logic, run_search  # noqa: E402

CX = 9.0e-12
RAMP = 10e-6
# int1's VCM filter has a time constant of about 11 us at typical, so VCMF is within
# 0.2 mV of VCM some 100 us after the supply starts to rise.
WAIT = 90e-6


CORNERS = ["tt", "ss_cold", "ff_hot"]
FIGURES = ["code_settled", "code_powerup", "vcmf_error_mv", "start_us"]
OUT = ROOT / "build" / "powerup"


def record() -> None:
    """Run the bench at every corner and write doc/powerup.rst from what each run printed."""
    command = ["signoff", "sim", "benches/powerup.toml", "powerup", "--corner", ",".join(CORNERS),
               "--out", str(OUT)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / "sim.log").parent.mkdir(parents=True, exist_ok=True)
    (OUT / "sim.log").write_text(result.stdout + result.stderr)
    lines = [
        "Power-up",
        "========",
        "",
        "Written by ``benches/powerup.py`` (``make powerup``) from",
        f"``{' '.join(command[:-2])}``. Each corner runs the start-up search at",
        f"CX = {CX * 1e12:.1f} pF twice: once from a settled start, as the calib bench does, and",
        f"once with VDD, VCM and IBIAS ramped from zero over {RAMP * 1e6:.0f} us and RST_N held",
        f"low for {WAIT * 1e6:.0f} us more. The VCMF error is VCMF - VCM one cycle before",
        "START.",
        drawn_text(),
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Code, settled",
        "     - Code after power-up",
        "     - VCMF error (mV)",
        "     - START (us)",
        "     - Result",
    ]
    failed = 0
    for corner in CORNERS:
        log = OUT / "spec" / "powerup" / corner / "command.log"
        try:
            figures = parse_figures(log.read_text(), FIGURES)
        except (OSError, ValueError) as error:
            failed += 1
            lines += [f"   * - {corner}", "     - no figure", "     - no figure",
                      "     - no figure", "     - no figure", f"     - failed to run ({error})"]
            continue
        same = figures["code_settled"] == figures["code_powerup"]
        failed += not same
        lines += [f"   * - {corner}",
                  f"     - {figures['code_settled']:.0f}",
                  f"     - {figures['code_powerup']:.0f}",
                  f"     - {figures['vcmf_error_mv']:.3f}",
                  f"     - {figures['start_us']:.1f}",
                  f"     - {'same code' if same else 'codes differ'}"]
    (ROOT / "doc" / "powerup.rst").write_text("\n".join(lines) + "\n")
    print(f"{len(CORNERS)} corners, {failed} failed or ended on another code; doc/powerup.rst")
    if failed:
        raise SystemExit(1)


def main() -> None:
    if sys.argv[1:] == ["--record"]:
        record()
        return
    setup = Setup.from_environment()
    compile_logic(setup)
    with ThreadPoolExecutor(max_workers=2) as pool:
        settled = pool.submit(run_search, setup, CX, "settled")
        powered = pool.submit(run_search, setup, CX, "powerup", RAMP, WAIT)
        settled, powered = settled.result(), powered.result()
    print(f"code_settled = {settled.code}")
    print(f"code_powerup = {powered.code}")
    print(f"vcmf_error_mv = {powered.vcmf_error * 1e3:.4f}")
    print(f"start_us = {(RAMP + WAIT + 2 / setup.fclk) * 1e6:.1f}")
    print(f"codes_differ = {int(settled.code != powered.code)}")


if __name__ == "__main__":
    main()
