"""Transient decks of the whole circuit: one conversion, and the start-up search."""

from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from ilocap.bench import CODE_BITS, ROOT, Setup, bias_lines, run_ngspice
from ilocap.measure import MeasureError, mean, read_wrdata, sample_bits

RESET_CYCLES = 3
PINS = ("vdd 0 vcm ibias clk rst " + " ".join(f"code{bit}" for bit in range(CODE_BITS))
        + " exc sns bs")


def sensor_lines(cx: float) -> str:
    return (f"* sensor: 1 kohm to the driven plate, 2 pF from SNS to ground\n"
            f"rsensor exc plate 1k\n"
            f"cx plate sns {cx:.6e}\n"
            f"csns sns 0 2p\n"
            f"* BS load: wire and one gate\n"
            f"cbs bs 0 20f\n")


def clock_lines(period: float) -> str:
    """CLK through 50 ohm with 2 ns edges; rising edges at T/2 + kT, falling at kT."""
    return (f"vclk clk_source 0 pulse(0 {{vdd}} {period / 2:.6e} 2n 2n "
            f"{period / 2 - 2e-9:.6e} {period:.6e})\n"
            f"rclk clk_source clk 50\n")


def code_lines(code: int) -> str:
    return "".join(f"vcode{bit} code_source{bit} 0 {{{'vdd' if code >> bit & 1 else '0'}}}\n"
                   f"rcode{bit} code_source{bit} code{bit} 50\n" for bit in range(CODE_BITS))


def cpu_seconds(log: str) -> float:
    match = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    if not match:
        raise MeasureError("ngspice printed no analysis time")
    return float(match.group(1))


def conversion_deck(setup: Setup, name: str, cx: float, code: int, cycles: int) -> str:
    period = 1 / setup.fclk
    release = RESET_CYCLES * period + 0.1 * period
    stop = (RESET_CYCLES + cycles) * period + 0.6 * period
    return setup.preamble(f"One conversion of {cycles} cycles, CX {cx:g} F, code {code}") \
        + bias_lines() + clock_lines(period) + code_lines(code) + sensor_lines(cx) + f"""
* RST from the bench, released just after a falling CLK edge
vrst rst_source 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 2e-9:.6e} 0)
rrst rst_source rst 50
xdut {PINS} ilocap
.save v(bs) vdd#branch
.tran 1n {stop:.6e} 0 5n
.control
set num_threads=1
run
wrdata {name}.txt v(bs) vdd#branch
rusage all
.endc
.end
"""


def conversion_window(setup: Setup, cycles: int) -> tuple[list[float], float, float]:
    """Sample times of d_0 .. d_(N-1) and the conversion's start and end."""
    period = 1 / setup.fclk
    start = RESET_CYCLES * period + period / 2
    samples = [(RESET_CYCLES + 1 + n) * period + 1e-9 for n in range(cycles)]
    return samples, start, start + cycles * period


def start_conversions(setup: Setup, runs: list[tuple[str, float, int]], cycles: int):
    """Start one ngspice process for each (name, cx, code); they run side by side."""
    processes = []
    for name, cx, code in runs:
        path = setup.workdir / f"{name}.sp"
        path.write_text(conversion_deck(setup, name, cx, code, cycles))
        log = open(setup.workdir / f"{name}.log", "w")
        processes.append((name, log, subprocess.Popen(
            ["ngspice", "-b", str(path)], cwd=setup.workdir, stdout=log,
            stderr=subprocess.STDOUT)))
    return processes


def finish_conversion(setup: Setup, name: str, cycles: int) -> tuple[list[int], float, float]:
    """Bits d_0 .. d_(N-1), mean supply current and CPU seconds of one finished run."""
    log = (setup.workdir / f"{name}.log").read_text()
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered:
            raise SystemExit(f"{name}: ngspice reported '{line.strip()}'")
    xs, (bs, supply) = read_wrdata(str(setup.workdir / f"{name}.txt"), 2)
    samples, start, stop = conversion_window(setup, cycles)
    bits = sample_bits(xs, bs, samples, setup.vdd)
    if bits[0] != 0:
        raise MeasureError(f"{name}: d_0 is 1, so reset did not clear the latch")
    return bits, -mean(xs, supply, start, stop), cpu_seconds(log)


def wait_all(processes) -> None:
    failed = []
    for name, log, process in processes:
        if process.wait() != 0:
            failed.append(name)
        log.close()
    if failed:
        raise SystemExit("ngspice failed on " + ", ".join(failed))
