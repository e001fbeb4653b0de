"""The start-up search on the transistors: ilocap_cal in d_cosim drives the whole circuit."""

from __future__ import annotations

import os
import subprocess
from dataclasses import dataclass

from ilocap.bench import CODE_BITS, ROOT, Setup, bias_lines, run_ngspice
from ilocap.conversion import (BS_VALID, PINS, TRANSIENT_OPTIONS, clock_lines, cpu_seconds,
                               reset_faults, sensor_lines)
from ilocap.measure import interpolate, late_moves, parse_figures, read_wrdata

SEARCH_CYCLES = 136
CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def compile_logic(setup: Setup) -> None:
    subprocess.run(["iverilog", "-g2012", "-o", str(setup.workdir / "cal.vvp"),
                    str(ROOT / "rtl" / "ilocap_cal.sv"), str(ROOT / "benches" / "cal_cosim.v")],
                   check=True)


def search_deck(setup: Setup, cx: float, name: str, ramp: float = 0.0,
                wait: float = 0.0) -> str:
    """The search from a settled start, or with supply, VCM and IBIAS rising over `ramp` and
    RST_N held low for `wait` after it. The clock starts when the ramp ends, and both times
    must be whole periods so that the edges stay where the readers expect them."""
    period = 1 / setup.fclk
    offset = ramp + wait
    start = offset + 2 * period + 0.1 * period
    stop = offset + (SEARCH_CYCLES + 6) * period
    code_nodes = " ".join(f"logic_code{bit}" for bit in reversed(range(CODE_BITS)))
    analog_nodes = " ".join(f"cal_code{bit}" for bit in reversed(range(CODE_BITS)))
    buffers = "".join(f"xbuf{bit} cal_code{bit} 0 0 vdd vdd code{bit} sky130_fd_sc_hd__buf_2\n"
                      for bit in range(CODE_BITS))
    measures = "".join(f"meas tran code{bit} find v(code{bit}) at={stop - period / 4:.6e}\n"
                       for bit in range(CODE_BITS))
    cells = os.path.expandvars(CELLS)
    return setup.preamble(f"Start-up search at CX {cx:g} F") + f".include {cells}\n" \
        + bias_lines(ramp=ramp) + clock_lines(period, ramp) + sensor_lines(cx) + f"""
xdut {PINS} ilocap

* the search logic, RST_N released after one cycle and START after two
vrstn rstn_source 0 pwl(0 0 {offset + 1.5 * period:.6e} 0 {offset + 1.5 * period + 2e-9:.6e} {{vdd}})
vstart start_source 0 pwl(0 0 {start:.6e} 0 {start + 2e-9:.6e} {{vdd}})
* one threshold: an unknown band between two levels makes Verilog see two negedges per fall
.model to_logic adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}})
.model to_analog dac_bridge(out_low=0 out_high={{vdd}} t_rise=0.5n t_fall=0.5n)
.model search d_cosim simulation="ivlng" sim_args=["cal.vvp"]
ain [clk rstn_source start_source bs] [logic_clk logic_rstn logic_start logic_bs] to_logic
acal [logic_clk logic_rstn logic_start logic_bs] [{code_nodes} logic_int_rst logic_done logic_range] search
aout [{code_nodes} logic_int_rst logic_done logic_range] [{analog_nodes} cal_int_rst done range] to_analog

* the logic reaches the pins through the kit's standard-cell buffers
{buffers}xbufrst cal_int_rst 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

.save v(bs) v(rst) v(xdut.rsti) v(xdut.clr) v(done) v(range) v(xdut.xint1.vcmf) v(vcm) {" ".join(f"v(code{bit})" for bit in range(CODE_BITS))}
{TRANSIENT_OPTIONS}
.tran 1n {stop:.6e} 0 5n
.control
set num_threads=1
* ngspice drops trtol to 1 once any XSPICE device is present, which doubles the time points,
* so the search sets the conversions' own value
set xtrtol=7
run
wrdata {name}_bs.txt v(bs) v(rst) v(xdut.xint1.vcmf) v(vcm)
wrdata {name}_reset.txt v(rst) v(xdut.rsti) v(xdut.clr)
{measures}meas tran done_level find v(done) at={stop - period / 4:.6e}
meas tran range_level find v(range) at={stop - period / 4:.6e}
rusage all
.endc
.end
"""


@dataclass
class Search:
    code: int
    range_flag: int
    cpu: float
    vcmf_error: float


def finish_search(setup: Setup, name: str, log: str, offset: float = 0.0,
                  ramp: float = 0.0) -> Search:
    """Read one finished search; BS moving inside a valid window, RSTI or CLR moving other than
    RST demands, a code pin between levels or DONE low fails it."""
    faults = reset_faults(setup, str(setup.workdir / f"{name}_reset.txt"), ramp)
    if faults:
        raise SystemExit(f"{name}: a register left its state: " + ", ".join(faults[:5]))
    # BS must hold from BS_VALID after each rising edge to the next one, except where INT_RST
    # is high at the rising edge: clkgen then clears the latch at the falling edge after it
    period = 1 / setup.fclk
    xs, (bs, reset, vcmf, vcm) = read_wrdata(str(setup.workdir / f"{name}_bs.txt"), 4)
    edges = [offset + period / 2 + cycle * period for cycle in range(SEARCH_CYCLES + 5)]
    windows = [(edge + BS_VALID, edge + period) for edge in edges
               if interpolate(xs, reset, edge) < setup.vdd / 2]
    moves = late_moves(xs, bs, windows, setup.vdd)
    if moves:
        raise SystemExit(f"{name}: BS moved inside its valid window at "
                         + ", ".join(f"{time * 1e6:.4f} us" for time in moves[:5]))
    names = [f"code{bit}" for bit in range(CODE_BITS)] + ["done_level", "range_level"]
    levels = parse_figures(log, names)
    for level_name, level in levels.items():
        if 0.3 * setup.vdd < level < 0.7 * setup.vdd:
            raise SystemExit(f"{name}: {level_name} ends at {level:.3f} V, no logic level")
    if levels["done_level"] < 0.7 * setup.vdd:
        raise SystemExit(f"{name}: DONE never rose")
    code = sum(1 << bit for bit in range(CODE_BITS) if levels[f"code{bit}"] > setup.vdd / 2)
    start = offset + 2 * period
    error = interpolate(xs, vcmf, start) - interpolate(xs, vcm, start)
    return Search(code, int(levels["range_level"] > setup.vdd / 2), cpu_seconds(log), error)


def run_search(setup: Setup, cx: float, name: str = "search", ramp: float = 0.0,
               wait: float = 0.0) -> Search:
    log = run_ngspice(setup, name, search_deck(setup, cx, name, ramp, wait))
    return finish_search(setup, name, log, ramp + wait, ramp)
