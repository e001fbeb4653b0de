"""AC decks of the integrators' feedback loops, each with its real neighbours as the load."""

from __future__ import annotations

import re
from dataclasses import dataclass

from ilocap.bench import CODE_BITS, Setup, bias_lines, capdac_bits
from ilocap.measure import MeasureError, nearest_code

BASELINES = (2.0e-12, 9.0e-12)
DC_RESISTOR = 1e9

# clock levels in each phase, as 1 (VDD) or 0
# phase 1 as it stands once the latch has decided, with SUM and its plates reset
PHASES = {
    1: {"p1": 1, "p1d": 1, "p1s": 1, "p1ds": 1, "p2": 0, "p2d": 0, "drv": 0},
    2: {"p1": 0, "p1d": 0, "p1s": 0, "p1ds": 0, "p2": 1, "p2d": 1, "drv": 1},
}


@dataclass
class LoopPoint:
    """One AC run: the baseline, Y's DC level from its reference, the OTA's DC gain and the
    loop's phase margin."""

    cx: float
    level: float
    gain_db: float
    pm_deg: float


def clock_sources(phase: int) -> str:
    levels = PHASES[phase]
    lines = ["* clocks held in phase {}\n".format(phase)]
    for name, high in levels.items():
        lines.append(f"v{name} {name} 0 {{{'vdd' if high else '0'}}}\n")
        if name != "drv":
            lines.append(f"v{name}b {name}b 0 {{{'0' if high else 'vdd'}}}\n")
    lines.append("vrsti rsti 0 0\nvrstib rstib 0 {vdd}\n")
    lines.append("* latch idle, so its input pair only loads SUM\nvstrb strb 0 0\nvclr clr 0 0\n")
    return "".join(lines)


def code_sources(code: int) -> str:
    return "".join(f"vcode{bit} code{bit} 0 {{{'vdd' if code >> bit & 1 else '0'}}}\n"
                   for bit in range(CODE_BITS))


def neighbours(cx: float, code: int, phase: int) -> str:
    """Sensor, CapDAC at its code, the driver and int2 with the latch on its summing node."""
    nodes = " ".join(f"code{bit}" for bit in range(CODE_BITS))
    return f"""xbias vdd 0 ibias vbp vbpc vbn vbnc bias
{clock_sources(phase)}* the driver holds EXC, ZD and REF with its own output stages
xdriver vdd 0 drv d exc zd ref driver
vd d 0 0
* sensor: 1 kohm to the driven plate, 2 pF from SNS to ground
rsensor exc plate 1k
cx plate sns {cx:.6e}
csns sns 0 2p
xcapdac vdd 0 sns zd {nodes} capdac
{code_sources(code)}* int2 and the latch take VCM from a quiet copy, so the stimulus enters at VCMF alone
vvcmq vcmq_source 0 {{vcm}}
rvcmq vcmq_source vcmq 10k
xint2 vdd 0 vcmq y1 sum p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib p1s p1sb p1ds p1dsb
+ vbp vbpc vbn vbnc int2
xquant vdd 0 vcmq sum strb clr bs quant
cbs bs 0 20f
"""


def sweep_control(source: str, levels: list[float], measure: str) -> str:
    """Step a DC source over levels; each step runs op and AC and echoes one 'point' line."""
    values = " ".join(f"{level:.4f}" for level in levels)
    return f""".control
set num_threads=1
foreach level {values}
  alter {source} dc = $level
  op
{measure}
end
.endc
.end
"""


def margin_lines(phase: int) -> str:
    """Crossover of tmag and the margin there, preset so that a failed measure cannot pass,
    echoed as one 'point' line with level_v and gain_db."""
    return f"""let fc = -1
let phc = -1000
meas ac fc when tmag=0 fall=last
meas ac phc find tph at=fc
let pm = 180 + phc
echo "point {phase} $level_v $&gain_db $&pm $&fc\""""


def ota1_measure(phase: int) -> str:
    """Gain v(Y1) / (v(VCMF) - v(SNS)) at 1 Hz and the margin of T = v(SNS) / (v(VCMF) - v(SNS))."""
    return f"""  let level_v = v(y1) - v(xint1.vcmf)
  set level_v = "$&level_v"
  ac dec 40 1 1g
  let verr = v(xint1.vcmf) - v(sns)
  let tmag = db(v(sns) / verr)
  let tph = 180 / pi * cph(v(sns) / verr)
  let gain = db(v(y1) / verr)
  let gain_db = gain[0]
{margin_lines(phase)}
  destroy all"""


def ota1_deck(setup: Setup, cx: float, code: int, phase: int, levels: list[float]) -> str:
    """OTA1 in phase 2 (Cint in the loop) or phase 1 (unity gain into SNS).

    In phase 2 nothing but leakage sets SNS at DC, so 100 Gohm from Y1 gives the operating
    point a path. A DC source in series puts Y1 at a chosen level from VCMF; the resistor's zero
    lies below 1 Hz, and it loads Y1 far less than the cascode's own output resistance.
    In phase 1 the level is Y1's own, at SNS.
    """
    if phase == 2:
        dc_path = (f"* DC path: Y1 sits at SNS plus the level source\n"
                   f"vlevel y1 y1dc 0\nrdc y1dc sns {DC_RESISTOR:g}\n")
        source = "vlevel"
    else:
        dc_path = "* phase 1 closes OTA1 on SNS; the dummy source only marks the run\nvlevel dummy 0 0\nrdummy dummy 0 1k\n"
        source = "vlevel"
        levels = [0.0]
    return (setup.preamble(f"OTA1 loop in phase {phase}, CX {cx:g} F, code {code}")
            + bias_lines(vcm_ac=True) + neighbours(cx, code, phase)
            + "xint1 vdd 0 vcm sns ref y1 p1 p1b p2 p2b rsti rstib vbp vbpc vbn vbnc int1\n"
            + dc_path + sweep_control(source, levels, ota1_measure(phase)))


def parse_points(log: str, cx: float) -> list[LoopPoint]:
    """The 'point' lines of one deck; a missing or unphysical value fails."""
    points = []
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != "point":
            continue
        if len(fields) != 6:
            raise MeasureError(f"garbled point line: {line.strip()!r}")
        try:
            level, gain, margin, crossover = (float(value) for value in fields[2:])
        except ValueError as error:
            raise MeasureError(f"garbled point line: {line.strip()!r}") from error
        if crossover <= 0:
            raise MeasureError(f"loop gain never crosses 0 dB at level {level:g} V")
        if not -360 < margin < 360:
            raise MeasureError(f"no phase at the crossover at level {level:g} V")
        points.append(LoopPoint(cx, level, gain, margin))
    if not points:
        raise MeasureError("the deck printed no point")
    return points


def check_span(points: list[LoopPoint], low: float, high: float, tolerance: float = 0.02) -> None:
    """The levels reached must cover low .. high, or the sweep did not see the swing."""
    reached = [point.level for point in points]
    if min(reached) > low + tolerance or max(reached) < high - tolerance:
        raise MeasureError(f"Y levels {min(reached):.3f} to {max(reached):.3f} V do not cover "
                           f"{low:.3f} to {high:.3f} V")


def worst(points: list[LoopPoint]) -> tuple[LoopPoint, LoopPoint]:
    """The point of lowest gain and the point of least phase margin."""
    if not points:
        raise MeasureError("no loop points")
    return (min(points, key=lambda point: point.gain_db),
            min(points, key=lambda point: point.pm_deg))


def codes(setup: Setup) -> dict[float, int]:
    """The code nearest each baseline at this corner, from the CapDAC's AC runs."""
    fixed, bits = capdac_bits(setup)
    return {cx: nearest_code(fixed, bits, cx) for cx in BASELINES}


def safe_name(cx: float) -> str:
    return re.sub(r"[^0-9a-z]", "p", f"{cx * 1e12:g}pf")


def ota2_deck(setup: Setup, cx: float, code: int, phase: int, level: float = 0.0) -> str:
    """OTA2 in phase 1 (integrating Cs into CI) or phase 2 (holding, CI alone around it).

    VCM into int2 carries the first stimulus and a source in series with VBPC the second. VCM
    drives both OTA2's input and Cs, so the feedback factor comes from the two runs:
    vg = beta y2 + alpha vcm holds in each. VG sees only capacitors and open switches at DC, so
    100 Gohm from Y2 gives the operating point a path, with its zero a few hertz up. A DC source
    in series with it puts Y2 at the given level from VG.
    """
    nodes = " ".join(f"code{bit}" for bit in range(CODE_BITS))
    return setup.preamble(f"OTA2 loop in phase {phase}, CX {cx:g} F, code {code}, "
                          f"Y2 {level:+.3f} V") \
        + bias_lines(vcm_ac=True) + f"""xbias vdd 0 ibias vbp vbpc vbn vbnc bias
{clock_sources(phase)}xdriver vdd 0 drv d exc zd ref driver
vd d 0 0
rsensor exc plate 1k
cx plate sns {cx:.6e}
csns sns 0 2p
xcapdac vdd 0 sns zd {nodes} capdac
{code_sources(code)}* int1 and the latch take VCM from a quiet copy, so the stimulus enters int2 alone
vvcmq vcmq_source 0 {{vcm}}
rvcmq vcmq_source vcmq 10k
xint1 vdd 0 vcmq sns ref y1 p1 p1b p2 p2b rsti rstib vbp vbpc vbn vbnc int1
rdc1 y1 sns {DC_RESISTOR:g}
vinj vbpc vbpc2 dc 0 ac 0
xint2 vdd 0 vcm y1 sum p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib p1s p1sb p1ds p1dsb
+ vbp vbpc2 vbn vbnc int2
vlevel xint2.y2 y2dc {level:.6f}
rdc2 y2dc xint2.vg {DC_RESISTOR:g}
xquant vdd 0 vcmq sum strb clr bs quant
cbs bs 0 20f
.control
set num_threads=1
op
let level_v = v(xint2.y2) - v(vcm)
set level_v = "$&level_v"
ac dec 40 1k 1g
alter vvcm acmag=0
alter vinj acmag=1
ac dec 40 1k 1g
let det = ac1.v(xint2.y2) * ac2.v(vcm) - ac2.v(xint2.y2) * ac1.v(vcm)
let beta = (ac1.v(xint2.vg) * ac2.v(vcm) - ac2.v(xint2.vg) * ac1.v(vcm)) / det
let aota = ac1.v(xint2.y2) / (ac1.v(vcm) - ac1.v(xint2.vg))
let tloop = aota * beta
let tmag = db(tloop)
let tph = 180 / pi * cph(tloop)
let amag = db(aota)
let gain_db = amag[0]
{margin_lines(phase)}
.endc
.end
"""
