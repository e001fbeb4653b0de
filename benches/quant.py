"""Quantizer decisions near its trip point: resolution time, late moves of BS and wrong bits."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilocap.bench import Setup, run_ngspice  # noqa: E402
from ilocap.conversion import TRANSIENT_OPTIONS  # noqa: E402
from ilocap.measure import MeasureError, mean, read_wrdata, sample_bits  # noqa: E402
from ilocap.quant import (late_moves, next_bracket, resolve_time, rising_edges,  # noqa: E402
                          wrong_decisions)

PERIOD = 1e-6
RESET_CYCLES = 1
START_BRACKET = (-40e-3, 40e-3)
PROBES = 4
ROUNDS = 7
INPUTS = (1e-3, -1e-3, 100e-6, -100e-6, 10e-6, -10e-6, 1e-6, -1e-6, 0.0)
CYCLES_EACH = 2
BALANCED_CYCLES = 4

# The kick on SUM leaves numerical scatter in the trip point from one run to the next: about
# half a millivolt at the default reltol, 20 to 40 uV at 1e-5 and 10 to 20 uV at 1e-6 (ss_cold).
# The decisions of the last run are therefore judged against the best single trip point within
# TRIP_WINDOW of the one that the search found.
OPTIONS = ".options reltol=1e-6 vntol=1e-9 abstol=1e-14"
# Looser tolerances for callers that need the trip point to a millivolt or so. They can misjudge a
# probe within about that distance of the trip point, so this bench never uses them.
COARSE_OPTIONS = TRANSIENT_OPTIONS
MEDIUM_OPTIONS = TRANSIENT_OPTIONS + " reltol=1e-5 vntol=1e-9 abstol=1e-14"
TRIP_WINDOW = 50e-6
SAVED = ("v(clk)", "v(bs)", "v(xquant.outp)", "v(xquant.outn)", "i(vddq)")


def mosfet(name: str, drain: str, gate: str, source: str, body: str, model: str,
           width: float) -> str:
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} L=0.15 W={width} nf=1 "
            f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} "
            f"ps={2 * (width + 0.29):.4g}\n")


def switch(name: str, one: str, other: str, gate: str, gate_bar: str) -> str:
    return (mosfet(f"x{name}n", one, gate, other, "0", "nfet_01v8", 1)
            + mosfet(f"x{name}p", one, gate_bar, other, "vdd", "pfet_01v8", 2))


# The switch gates that clkgen drives in the top besides the summing node's own: int1's and
# int2's devices on each phase, (gate, width of each nfet or pfet), and int2's 10 fF wire estimate
# on each of its phase pins. The phases' edges, and so the strobe against P1S, move with this load.
PHASE_LOADS = (("p1", "nfet_01v8", (6, 1)), ("p1b", "pfet_01v8", (12, 2)),
               ("p1d", "nfet_01v8", (1,)), ("p1db", "pfet_01v8", (2,)),
               ("p2", "nfet_01v8", (4, 1, 1, 1)), ("p2b", "pfet_01v8", (8, 2, 2, 2)),
               ("p2d", "nfet_01v8", (1,)), ("p2db", "pfet_01v8", (2,)),
               ("rsti", "nfet_01v8", (1, 1)), ("rstib", "pfet_01v8", (2, 2)))
PHASE_WIRE = 10e-15


def phase_loads() -> str:
    lines = ["* the rest of the top's load on clkgen: switch gates with both ends on VCM\n"]
    for gate, model, widths in PHASE_LOADS:
        body = "0" if model.startswith("n") else "vdd"
        for index, width in enumerate(widths):
            lines.append(mosfet(f"xload_{gate}_{index}", "vcm", gate, "vcm", body, model, width))
        lines.append(f"cwire_{gate} {gate} 0 {PHASE_WIRE:g}\n")
    return "".join(lines)


def deck(setup: Setup, name: str, inputs: list[float], tied: bool = False,
         options: str = OPTIONS) -> str:
    """One run with a decision per entry of inputs, each the offset of the plates' source
    from VCM during that cycle's phase 2. With tied set, both latch inputs sit on VCM."""
    release = RESET_CYCLES * PERIOD + 0.1 * PERIOD
    stop = (RESET_CYCLES + 2 + len(inputs)) * PERIOD
    points = "0 {vcm}"
    previous = "{vcm}"
    for index, value in enumerate(inputs):
        time = (RESET_CYCLES + 0.75 + index) * PERIOD
        level = f"{{vcm+{value:.9e}}}"
        points += f" {time:.9e} {previous} {time + 10e-9:.9e} {level}"
        previous = level
    return setup.preamble(f"quant decisions, {len(inputs)} cycles") + f"""vdd vdd 0 {{vdd}}
vddq vddq 0 {{vdd}}
vvcm vcm_source 0 {{vcm}}
rvcm vcm_source vcm 10k
cvcm vcm 0 50f

vclk clk_source 0 pulse(0 {{vdd}} {PERIOD / 2:.6e} 2n 2n {PERIOD / 2 - 2e-9:.6e} {PERIOD:.6e})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 2e-9:.6e} 0)
rrst rst_source rst 50
xclkgen vdd 0 clk rst p1 p1b p1d p1db p2 p2b p2d p2db drv strb clr rsti rstib
+ p1s p1sb p1ds p1dsb clkgen
{phase_loads()}
* int2's summing node: two plates sample the input in phase 2 and float at the decision
vin vin_source 0 pwl({points})
rin vin_source vin 2k
xc1 sum c1b sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1
xc2 sum c2b sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1
csum sum 0 20f
{switch("sum", "sum", "vcm", "p1s", "p1sb")}{switch("c1in", "c1b", "vin", "p2", "p2b")}\
{switch("c1vcm", "c1b", "vcm", "p1ds", "p1dsb")}{switch("c2in", "c2b", "vin", "p2", "p2b")}\
{switch("c2vcm", "c2b", "vcm", "p1ds", "p1dsb")}
xquant vddq 0 vcm {'vcm' if tied else 'sum'} strb clr bs quant

* BS load: the driver's D input and wire; the driver carries its own loads
cbs bs 0 20f
xdriver vdd 0 drv bs exc zd ref driver
rexc exc plate 1k
cexc plate 0 9p
czd zd 0 11p
cref ref 0 160f

{options}
.tran 0.1n {stop:.6e} 0 5n
.control
set num_threads=1
run
wrdata {name}.txt {" ".join(SAVED)}
.endc
.end
"""


def decision_edges(setup: Setup, xs, clk, count: int) -> list[float]:
    """Rising CLK edges of the decisions, and the one after the last."""
    edges = [edge for edge in rising_edges(xs, clk, setup.vdd)
             if edge > (RESET_CYCLES + 1) * PERIOD]
    if len(edges) < count + 1:
        raise MeasureError(f"{len(edges)} rising CLK edges for {count} decisions")
    return edges[:count + 1]


def simulate(setup: Setup, name: str, inputs: list[float], tied: bool = False,
             options: str = OPTIONS):
    run_ngspice(setup, name, deck(setup, name, inputs, tied, options))
    xs, (clk, bs, outp, outn, supply) = read_wrdata(str(setup.workdir / f"{name}.txt"),
                                                     len(SAVED))
    edges = decision_edges(setup, xs, clk, len(inputs))
    first = sample_bits(xs, bs, [(RESET_CYCLES + 1) * PERIOD], setup.vdd)
    if first != [0]:
        raise MeasureError(f"{name}: d_0 is 1, so CLR did not clear the latch")
    bits = sample_bits(xs, bs, [edge + PERIOD / 2 for edge in edges[:-1]], setup.vdd)
    return xs, bs, [p - n for p, n in zip(outp, outn)], supply, edges, bits


def trip_point(setup: Setup) -> float:
    """Offset of the input at which the decision turns, narrowed a few probes at a time."""
    low, high = START_BRACKET
    step = (high - low) / (PROBES + 1)
    probes = [low + step * index for index in range(PROBES + 2)]
    *_, bits = simulate(setup, "search0", probes)
    low, high = next_bracket(probes, [bit == 1 for bit in bits])

    # The ends of the bracket are decided already. Once the bracket lies inside TRIP_WINDOW, a
    # round whose probes read out of order has reached the solver's scatter, so the search
    # keeps the bracket it has; the decisions are judged against that window anyway.
    for round_number in range(1, ROUNDS):
        step = (high - low) / (PROBES + 1)
        probes = [low + step * (index + 1) for index in range(PROBES)]
        *_, bits = simulate(setup, f"search{round_number}", probes)
        try:
            low, high = next_bracket([low] + probes + [high],
                                     [True] + [bit == 1 for bit in bits] + [False])
        except MeasureError:
            if high - low > TRIP_WINDOW:
                raise
            break
    return (low + high) / 2


def main() -> None:
    setup = Setup.from_environment()
    trip = trip_point(setup)
    inputs = [trip + offset for offset in INPUTS for _ in range(CYCLES_EACH)]
    xs, bs, separation, supply, edges, bits = simulate(setup, "decisions", inputs)

    times = [resolve_time(xs, bs, separation, edge, following, setup.vdd)
             for edge, following in zip(edges, edges[1:])]
    resolved = [time for time in times if time is not None]
    if not resolved:
        raise MeasureError("no decision resolved")
    offsets = [offset for offset in INPUTS for _ in range(CYCLES_EACH)]
    wrong, shift = wrong_decisions(offsets, bits, TRIP_WINDOW)
    late = late_moves(xs, bs, edges, setup.vdd)
    supply_ua = -mean(xs, supply, edges[0], edges[-1]) * 1e6

    # the same cell with its inputs tied, balanced to the solver's own precision
    xs, bs, separation, _, edges, _ = simulate(setup, "balanced", [0.0] * BALANCED_CYCLES,
                                               tied=True)
    balanced = [resolve_time(xs, bs, separation, edge, following, setup.vdd)
                for edge, following in zip(edges, edges[1:])]
    times += balanced
    resolved += [time for time in balanced if time is not None]
    late += late_moves(xs, bs, edges, setup.vdd)

    print(f"trip_mv = {trip * 1e3:.6f}")
    print(f"trip_shift_uv = {shift * 1e6:.1f}")
    print(f"unresolved = {len(times) - len(resolved)}")
    print(f"resolve_ns = {max(resolved) * 1e9:.3f}")
    print(f"late_moves = {late}")
    print(f"wrong_bits = {wrong}")
    print(f"idd_ua = {supply_ua:.4f}")


if __name__ == "__main__":
    main()
