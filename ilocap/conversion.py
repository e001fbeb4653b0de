"""Transient decks of the whole circuit: one conversion, and the start-up search."""

from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass

from ilocap.bench import CODE_BITS, Setup, bias_lines
from ilocap.measure import (MeasureError, interpolate, late_moves, mean, read_wrdata,
                            register_faults, sample_bits)

RESET_CYCLES = 3
# BS holds from this long after the rising CLK edge that strobes the latch until the next one
BS_VALID = 20e-9
# each bit is read this long before phase 2 ends, where the driver has steered REF with it
READ_BEFORE_EDGE = 10e-9
PINS = ("vdd 0 vcm ibias clk rst " + " ".join(f"code{bit}" for bit in range(CODE_BITS))
        + " exc sns bs")
# clkgen's RST and enable registers settle this long after the clock edge that loads them
REGISTER_SETTLE = 15e-9
# KLU takes about a quarter off a conversion's CPU time. It breaks .noise, so only the
# transient decks use it. Trapezoidal integration stays: with 10 fF on clkgen's register nodes it
# held every register in the runs that had flipped under trap and under gear, at two thirds of
# gear's CPU time (doc/failures/clkgen-register-flip.md).
TRANSIENT_OPTIONS = ".options klu"


def sensor_lines(cx: float) -> str:
    return (f"* sensor: 1 kohm to the driven plate, 2 pF from SNS to ground\n"
            f"rsensor exc plate 1k\n"
            f"cx plate sns {cx:.6e}\n"
            f"csns sns 0 2p\n"
            f"* BS load: wire and one gate\n"
            f"cbs bs 0 20f\n")


def clock_lines(period: float, delay: float = 0.0) -> str:
    """CLK through 50 ohm with 2 ns edges; rising edges at delay + T/2 + kT, falling at
    delay + kT."""
    return (f"vclk clk_source 0 pulse(0 {{vdd}} {delay + period / 2:.6e} 2n 2n "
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
.save v(bs) vdd#branch v(xdut.y1) v(xdut.xint1.vcmf) v(rst) v(xdut.rsti) v(xdut.clr)
+ v(xdut.xint2.y2) v(vcm)
{TRANSIENT_OPTIONS}
.tran 1n {stop:.6e} 0 5n
.control
set num_threads=1
run
wrdata {name}.txt v(bs) vdd#branch v(xdut.y1) v(xdut.xint1.vcmf)
wrdata {name}_reset.txt v(rst) v(xdut.rsti) v(xdut.clr)
wrdata {name}_y2.txt v(xdut.xint2.y2) v(vcm)
rusage all
.endc
.end
"""


def conversion_window(setup: Setup, cycles: int) -> tuple[list[float], float, float]:
    """Read times of d_0 .. d_(N-1), at the end of the phase 2 that each steers, and the
    conversion's start and end."""
    period = 1 / setup.fclk
    start = RESET_CYCLES * period + period / 2
    samples = [start + (n + 1) * period - READ_BEFORE_EDGE for n in range(cycles)]
    return samples, start, start + cycles * period


def valid_windows(setup: Setup, cycles: int) -> list[tuple[float, float]]:
    """Where BS must hold: from BS_VALID after each rising CLK edge of the conversion, the one
    that releases reset included, to the next rising edge."""
    period = 1 / setup.fclk
    start = RESET_CYCLES * period + period / 2
    return [(start + n * period + BS_VALID, start + (n + 1) * period) for n in range(cycles)]


def reset_faults(setup: Setup, path: str, clock_delay: float = 0.0) -> list[str]:
    """Where RSTI or CLR leaves what RST demands, from a file of RST, RSTI and CLR.

    clkgen registers RST into RSTI at each rising CLK edge and RSTI into CLR at the falling edge
    after it. RST is read a quarter period ahead of each rising edge, clear of the logic that
    drives it. A register that flips in the solver shows up here, wherever BS happens to be.
    """
    period = 1 / setup.fclk
    xs, (rst, rsti, clr) = read_wrdata(path, 3)
    rising = []
    edge = clock_delay + period / 2
    while edge + period / 2 < xs[-1]:
        if edge - period / 4 >= max(xs[0], clock_delay):
            rising.append(edge)
        edge += period
    if len(rising) < 2:
        raise MeasureError(f"{path} spans fewer than two clock cycles")
    levels = sample_bits(xs, rst, [edge - period / 4 for edge in rising], setup.vdd)
    found = []
    for signal, volts, edges in (("RSTI", rsti, rising),
                                 ("CLR", clr, [edge + period / 2 for edge in rising])):
        found += [f"{signal} at {time * 1e6:.4f} us"
                  for time in register_faults(xs, volts, edges, levels, REGISTER_SETTLE,
                                              setup.vdd)]
    return found


def run_conversions(setup: Setup, runs: list[tuple[str, float, int]], cycles: int) -> None:
    """One ngspice process for each (name, cx, code), one after another, since signoff already
    runs a bench at every corner and sample side by side on every core."""
    failed = []
    for name, cx, code in runs:
        path = setup.workdir / f"{name}.sp"
        path.write_text(conversion_deck(setup, name, cx, code, cycles))
        with open(setup.workdir / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", str(path)], cwd=setup.workdir, stdout=log,
                                    stderr=subprocess.STDOUT)
        if result.returncode != 0:
            failed.append(name)
    if failed:
        raise SystemExit("ngspice failed on " + ", ".join(failed))


@dataclass
class Conversion:
    """One finished conversion: d_0 .. d_(N-1), mean supply current, Y1 from VCMF and Y2 from
    VCM at the end of each phase 2, where the latch's plates sample them, and ngspice's CPU
    seconds."""

    bits: list[int]
    idd: float
    y1_levels: list[float]
    y2_levels: list[float]
    cpu: float


def finish_conversion(setup: Setup, name: str, cycles: int) -> Conversion:
    """Read one finished run; a bit that moves inside its valid window, or RSTI or CLR moving
    other than RST demands, fails it."""
    log = (setup.workdir / f"{name}.log").read_text()
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered:
            raise SystemExit(f"{name}: ngspice reported '{line.strip()}'")
    faults = reset_faults(setup, str(setup.workdir / f"{name}_reset.txt"))
    if faults:
        raise MeasureError(f"{name}: a register left its state: " + ", ".join(faults[:5]))
    xs, (bs, supply, y1, vcmf) = read_wrdata(str(setup.workdir / f"{name}.txt"), 4)
    samples, start, stop = conversion_window(setup, cycles)
    moves = late_moves(xs, bs, valid_windows(setup, cycles), setup.vdd)
    if moves:
        raise MeasureError(f"{name}: BS moved inside its valid window at "
                           + ", ".join(f"{time * 1e6:.4f} us" for time in moves[:5]))
    bits = sample_bits(xs, bs, samples, setup.vdd)
    if bits[0] != 0:
        raise MeasureError(f"{name}: d_0 is 1, so reset did not clear the latch")
    levels = [interpolate(xs, y1, time) - interpolate(xs, vcmf, time) for time in samples]
    y2_xs, (y2, vcm) = read_wrdata(str(setup.workdir / f"{name}_y2.txt"), 2)
    y2_levels = [interpolate(y2_xs, y2, time) - interpolate(y2_xs, vcm, time) for time in samples]
    return Conversion(bits, -mean(xs, supply, start, stop), levels, y2_levels, cpu_seconds(log))
