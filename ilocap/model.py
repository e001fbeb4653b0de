"""Parameters of the real-number model from block runs, and Icarus runs of the model."""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from collections.abc import Sequence
from dataclasses import dataclass, field, replace
from pathlib import Path

from ilocap.bench import (CODE_BITS, ROOT, Setup, bias_lines, capdac_bits, check_full_scale,
                          cref, model_instances, run_ngspice, subcircuit_lines)
from ilocap.loops import BASELINES, neighbours, ota1_deck, parse_points, safe_name
from ilocap.measure import MeasureError, capdac_capacitance, nearest_code, parse_figures
from ilocap.noise import charge_to_farad, sources_variance

# the benches' own decks are reused as they stand
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from benches import loop1 as loop1_bench  # noqa: E402
from benches import noise as noise_bench  # noqa: E402
from benches import quant as quant_bench  # noqa: E402

MODEL = ROOT / "model" / "ilocap_model.sv"
CONVERT_BENCH = ROOT / "model" / "convert_tb.sv"
SEARCH_BENCH = ROOT / "model" / "search_tb.sv"
SEARCH_LOGIC = ROOT / "rtl" / "ilocap_cal.sv"

# Y1 levels of the gain table, over the loop bench's own span
GAIN_LEVELS = 9
# rounds of the latch's trip search: 80 mV, then 16, 3.2 and 0.64 mV wide
TRIP_ROUNDS = 3
TRIP_SHIFTS = 2
INPUT_MODEL = "pfet_01v8_lvt"
# SNS's distance from VCMF in the slew runs, enough to steer OTA1's whole tail to one side
SLEW_DRIVE_V = 0.3
SLEW_DRIVE_TOLERANCE_V = 0.01


class ParameterError(ValueError):
    """A parameter file that is missing, garbled or lacks a name the model needs."""


@dataclass
class Parameters:
    """Name and value of every model parameter, in SI units, in the order written."""

    values: dict[str, float] = field(default_factory=dict)
    notes: list[str] = field(default_factory=list)

    def __getitem__(self, name: str) -> float:
        try:
            return self.values[name]
        except KeyError as error:
            raise ParameterError(f"no parameter {name}") from error

    def write(self, path: Path | str) -> None:
        lines = [f"# {note}" for note in self.notes]
        lines += [f"{name} {value:.9g}" for name, value in self.values.items()]
        Path(path).write_text("\n".join(lines) + "\n")

    @classmethod
    def read(cls, path: Path | str) -> "Parameters":
        try:
            text = Path(path).read_text(encoding="ascii")
        except (FileNotFoundError, UnicodeDecodeError) as error:
            raise ParameterError(f"cannot read {path}: {error}") from error
        values: dict[str, float] = {}
        notes = []
        for number, line in enumerate(text.splitlines(), start=1):
            stripped = line.strip()
            if stripped.startswith("#"):
                notes.append(stripped[1:].strip())
                continue
            fields = stripped.split("#", 1)[0].split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ParameterError(f"{path}:{number}: expected 'name value'")
            try:
                value = float(fields[1])
            except ValueError as error:
                raise ParameterError(f"{path}:{number}: {fields[1]!r} is not a number") from error
            if not math.isfinite(value):
                raise ParameterError(f"{path}:{number}: {fields[0]} is not finite")
            if fields[0] in values:
                raise ParameterError(f"{path}:{number}: {fields[0]} given twice")
            values[fields[0]] = value
        if not values:
            raise ParameterError(f"{path} holds no parameters")
        return cls(values, notes)

    def capdac(self) -> tuple[float, list[float]]:
        return (self["capdac_fixed_f"],
                [self[f"capdac_bit{bit}_f"] for bit in range(CODE_BITS)])

    def code_for(self, cx: float) -> int:
        fixed, bits = self.capdac()
        return nearest_code(fixed, bits, cx)

    def cz(self, code: int) -> float:
        fixed, bits = self.capdac()
        return capdac_capacitance(fixed, bits, code)


# --- measurements -----------------------------------------------------------------------------

def endpoint_inl(inputs: Sequence[float], readings: Sequence[float]) -> list[float]:
    """Each reading's distance from the straight line through the first and last points."""
    if len(inputs) != len(readings):
        raise MeasureError(f"{len(inputs)} inputs but {len(readings)} readings")
    if len(inputs) < 3:
        raise MeasureError("INL needs at least three points")
    if any(not math.isfinite(value) for value in list(inputs) + list(readings)):
        raise MeasureError("an input or reading is not finite")
    span = inputs[-1] - inputs[0]
    if span == 0:
        raise MeasureError("the end points coincide")
    slope = (readings[-1] - readings[0]) / span
    return [reading - readings[0] - slope * (value - inputs[0])
            for value, reading in zip(inputs, readings)]


def largest_magnitude(values: Sequence[float]) -> float:
    """The value farthest from zero, with its sign."""
    if not values:
        raise MeasureError("no values")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a value is not finite")
    return max(values, key=abs)


def residuals(baselines: Sequence[float], codes: Sequence[int], fixed: float,
              bits: Sequence[float]) -> list[float]:
    """CX - CZ at each baseline's final code."""
    if len(baselines) != len(codes):
        raise MeasureError(f"{len(baselines)} baselines but {len(codes)} codes")
    if not baselines:
        raise MeasureError("no baselines")
    return [cx - capdac_capacitance(fixed, bits, code) for cx, code in zip(baselines, codes)]


def slew_current(source: float, sink: float) -> float:
    """The smaller magnitude of OTA1's output currents into a held Y1: source with SNS below
    VCMF (positive, into Y1) and sink with SNS above it (negative)."""
    if not (math.isfinite(source) and math.isfinite(sink)):
        raise MeasureError("an output current is not finite")
    if not source > 0:
        raise MeasureError(f"OTA1 gives {source:g} A into Y1 with SNS below VCMF, not a source")
    if not sink < 0:
        raise MeasureError(f"OTA1 gives {sink:g} A into Y1 with SNS above VCMF, not a sink")
    return min(source, -sink)


def rms_deviation(readings: Sequence[float]) -> float:
    """Root mean square of the readings about their mean."""
    if len(readings) < 2:
        raise MeasureError("a spread needs at least two readings")
    if any(not math.isfinite(value) for value in readings):
        raise MeasureError("a reading is not finite")
    average = sum(readings) / len(readings)
    return math.sqrt(sum((value - average) ** 2 for value in readings) / len(readings))


def rms_uncertainty(readings: Sequence[float]) -> float:
    """Standard error of rms_deviation, from the readings' own second and fourth moments.

    The variance of the mean square is (m4 - m2^2) / n, and the rms moves by half its relative
    error. For Gaussian readings this is rms / sqrt(2 n).
    """
    spread = rms_deviation(readings)
    if spread == 0:
        raise MeasureError("the readings do not spread")
    average = sum(readings) / len(readings)
    fourth = sum((value - average) ** 4 for value in readings) / len(readings)
    return math.sqrt(max(fourth - spread ** 4, 0.0) / len(readings)) / (2 * spread)


# --- block runs -------------------------------------------------------------------------------

def cell_fields(netlist: str, cell: str) -> list[list[str]]:
    """Lowercase fields of every element line inside one subcircuit, continuations joined."""
    joined: list[str] = []
    for line in netlist.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    found = []
    inside = False
    for line in joined:
        fields = line.lower().split()
        if fields[0] == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell.lower()
        elif fields[0] == ".ends":
            inside = False
        elif inside and not fields[0].startswith("."):
            found.append(fields)
    if not found:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    return found


def mim_area(fields: list[str]) -> float:
    """Area in um2 of a cap_mim_m3_1 instance line."""
    sizes = {}
    for item in fields:
        key, _, value = item.partition("=")
        if key in ("w", "l"):
            sizes[key] = float(value)
    if set(sizes) != {"w", "l"}:
        raise MeasureError(f"{fields[0]} has no W and L")
    return sizes["w"] * sizes["l"]


def plain_capacitance(fields: list[str]) -> float:
    """Value of a SPICE C line (1f, 20f, 1.5e-15 ...)."""
    match = re.fullmatch(r"([0-9.eE+-]+)([a-z]*)", fields[3])
    if not match:
        raise MeasureError(f"{fields[0]}: cannot read {fields[3]!r}")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    if match.group(2) not in scale:
        raise MeasureError(f"{fields[0]}: unit {match.group(2)!r}")
    return float(match.group(1)) * scale[match.group(2)]


def summing_branch(netlist: str, density: float) -> dict[str, float]:
    """int2's gain and its summing capacitors, from the netlist's MIM sizes.

    MIM devices have area capacitance only, so int2's gain is an area ratio. Each MIM is known by
    the two nets it joins, so the schematic and the extracted cell read alike. A plain capacitor
    from SUM to C1B or C2B adds to that plate, and any other on SUM is its wire load. The latch's
    trip point comes from the quantizer bench, where two 9.85 um plates and 20 fF load SUM; it is
    referred to the weighted sum of Y1 and Y2 with the real plates and SUM's wire load.
    """
    roles = {"cs": frozenset({"csr", "csl"}), "ci": frozenset({"vg", "y2"}),
             "c1": frozenset({"sum", "c1b"}), "c2": frozenset({"sum", "c2b"})}
    areas = dict.fromkeys(roles, 0.0)
    fringe = {"c1b": 0.0, "c2b": 0.0}
    wire = 0.0
    for fields in cell_fields(netlist, "int2"):
        if len(fields) < 4:
            continue
        nets = frozenset(fields[1:3])
        if any(field.endswith("cap_mim_m3_1") for field in fields[3:]):
            for role, pair in roles.items():
                if nets == pair:
                    areas[role] += mim_area(fields)
        elif fields[0].startswith("c") and "sum" in nets and len(nets) == 2:
            other, = nets - {"sum"}
            if other in fringe:
                fringe[other] += plain_capacitance(fields)
            else:
                wire += plain_capacitance(fields)
    for role, area in areas.items():
        if area <= 0:
            raise MeasureError(f"int2 has no MIM between {' and '.join(sorted(roles[role]))}")
    c1 = areas["c1"] * density + fringe["c1b"]
    c2 = areas["c2"] * density + fringe["c2b"]
    bench_plates = 2 * 9.85 * 9.85 * density
    bench_wire = 20e-15
    return {"int2_gain": areas["cs"] / areas["ci"], "sum_c1_f": c1, "sum_c2_f": c2,
            "sum_wire_f": wire,
            "trip_scale": bench_plates / (bench_plates + bench_wire) * (c1 + c2 + wire) / (c1 + c2)}


def mim_density(netlist: str, fixed: float) -> float:
    """Capacitance per um2 at this corner, from the CapDAC's fixed part and its unit sizes."""
    area = sum(mim_area(fields) for fields in cell_fields(netlist, "capdac")
               if len(fields) > 3 and fields[2] == "bot_fix" and "cap_mim_m3_1" in fields[3])
    if area <= 0:
        raise MeasureError("no fixed CapDAC units in the netlist")
    return fixed / area


def load_deck(setup: Setup, cx: float, code: int) -> str:
    """int1 in phase 2 with its real neighbours, SNS and Y1 held by sources.

    Driving SNS gives everything on SNS; driving Y1 gives Cint (the current into SNS's source)
    and Y1's whole load.
    """
    omega = 2 * math.pi * 100e3
    return (setup.preamble(f"int1 loads in phase 2, CX {cx:g} F, code {code}")
            + bias_lines() + neighbours(cx, code, 2) + f"""
xint1 vdd 0 vcm sns ref y1 p1 p1b p2 p2b rsti rstib vbp vbpc vbn vbnc int1
vsns sns 0 dc {{vcm}} ac 1
vy1 y1 0 dc {{vcm}} ac 0
.control
set num_threads=1
op
ac lin 1 100k 100k
let sns_total_f = abs(imag(i(vsns))) / {omega:.9g}
print sns_total_f
alter vsns acmag=0
alter vy1 acmag=1
ac lin 1 100k 100k
let cint_f = abs(imag(i(vsns))) / {omega:.9g}
let y1_total_f = abs(imag(i(vy1))) / {omega:.9g}
print cint_f
print y1_total_f
.endc
.end
""")


def slew_deck(setup: Setup, cx: float, code: int) -> str:
    """int1 in phase 2 with its real neighbours, Y1 held at VCM and SNS held SLEW_DRIVE_V below
    and then above VCMF. OTA1's output current then goes into Y1's source, since Cint and int2
    carry none at DC."""
    return (setup.preamble(f"OTA1 output current in phase 2, CX {cx:g} F, code {code}")
            + bias_lines() + neighbours(cx, code, 2) + f"""
xint1 vdd 0 vcm sns ref y1 p1 p1b p2 p2b rsti rstib vbp vbpc vbn vbnc int1
vdrive sns sns_base dc 0
vsns sns_base 0 dc {{vcm}}
vy1 y1 0 dc {{vcm}}
.control
set num_threads=1
alter vdrive dc = {-SLEW_DRIVE_V}
op
let source_drive_v = v(sns) - v(xint1.vcmf)
let ota1_source_a = i(vy1)
print source_drive_v
print ota1_source_a
alter vdrive dc = {SLEW_DRIVE_V}
op
let sink_drive_v = v(sns) - v(xint1.vcmf)
let ota1_sink_a = i(vy1)
print sink_drive_v
print ota1_sink_a
.endc
.end
""")


def offset_deck(setup: Setup, cx: float, code: int) -> str:
    """int1 in phase 1, where OTA1 holds SNS at VCMF plus its offset."""
    return (setup.preamble(f"OTA1 offset in phase 1, CX {cx:g} F, code {code}")
            + bias_lines() + neighbours(cx, code, 1) + """
xint1 vdd 0 vcm sns ref y1 p1 p1b p2 p2b rsti rstib vbp vbpc vbn vbnc int1
.control
set num_threads=1
op
let ota1_offset_v = v(sns) - v(xint1.vcmf)
print ota1_offset_v
.endc
.end
""")


def crossovers(log: str) -> list[float]:
    """The loop's crossover frequency from each 'point' line of a loop deck."""
    found = [float(line.split()[5]) for line in log.splitlines()
             if line.split()[:1] == ["point"] and len(line.split()) == 6]
    if not found or any(not value > 0 for value in found):
        raise MeasureError("no crossover in the loop deck")
    return found


def gain_table(setup: Setup, codes: dict[float, int]) -> tuple[list[float], list[float],
                                                                dict[float, float]]:
    """OTA1's DC gain at each Y1 level (the lower of both baselines) and each baseline's
    least crossover, from loop1's phase-2 deck."""
    low, high = (share * setup.vdd for share in loop1_bench.SPAN)
    levels = [low + (high - low) * index / (GAIN_LEVELS - 1) for index in range(GAIN_LEVELS)]
    by_baseline = {}
    least = {}
    for cx, code in codes.items():
        log = run_ngspice(setup, f"gain_{safe_name(cx)}", ota1_deck(setup, cx, code, 2, levels))
        points = parse_points(log, cx)
        if len(points) != len(levels):
            raise MeasureError(f"{len(points)} loop points for {len(levels)} levels")
        by_baseline[cx] = points
        least[cx] = min(crossovers(log))
    reached = [[point.level for point in points] for points in by_baseline.values()]
    table_levels = [sum(values) / len(values) for values in zip(*reached)]
    gains = [min(points[index].gain_db for points in by_baseline.values())
             for index in range(len(levels))]
    return table_levels, gains, least


def cycle_noise(setup: Setup, cx: float, code: int) -> tuple[float, dict[str, float]]:
    """Per-cycle input noise in farads and each source's per-cycle variance, from the noise
    bench's two static .noise runs."""
    frequency, phase1 = noise_bench.charge_spectra(setup, cx, code, 1)
    _, phase2 = noise_bench.charge_spectra(setup, cx, code, 2)
    variances = sources_variance(frequency, phase1, phase2, 0.5 / setup.fclk)
    return charge_to_farad(math.sqrt(sum(variances.values())), setup.vdd), variances


def vcm_resistors(netlist: str) -> list[str]:
    """int1's poly resistors reached from VCM through other resistors: the VCM filter."""
    resistors = [fields for fields in subcircuit_lines(netlist, "int1")
                 if any("res_high_po" in item for item in fields)]
    names = set(model_instances(netlist, "int1", "res_high_po"))
    reached, chain, grown = {"vcm"}, [], True
    while grown:
        grown = False
        for fields in resistors:
            if fields[0] in chain or fields[0] not in names:
                continue
            if fields[1] in reached or fields[2] in reached:
                chain.append(fields[0])
                reached |= {fields[1], fields[2]}
                grown = True
    if not chain:
        raise MeasureError("no resistor on int1's VCM input")
    return chain


def vcm_variance(variances: dict[str, float], filter_resistors: Sequence[str]) -> float:
    """Per-cycle variance of the bench's VCM source resistor and int1's filter resistors."""
    keys = [name for name in variances
            if name == "onoise_rvcm"
            or any(f"r.xint1.{resistor}." in name for resistor in filter_resistors)]
    if "onoise_rvcm" not in keys:
        raise MeasureError("the bench's VCM resistor makes no noise")
    return sum(variances[name] for name in keys)


def bypass_filter(netlist: str) -> str:
    """A copy of the netlist with OTA1's VCM input on the VCM pin, ahead of the filter."""
    lines = netlist.splitlines()
    inside = False
    moved = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "int1"
        elif keyword == ".ends":
            inside = False
        elif (inside and keyword.startswith("x") and len(fields) >= 6
              and fields[2].lower() == "vcmf" and INPUT_MODEL in fields[5].lower()):
            fields[2] = "vcm"
            lines[index] = " ".join(fields)
            moved += 1
    if not moved:
        raise MeasureError("no OTA1 input on VCMF in int1")
    return "\n".join(lines) + "\n"


def latch_trip(setup: Setup) -> float:
    """The quantizer's trip point from the quantizer bench's decks. The first bracket moves
    along by its own width while every probe reads the same, since a mismatch sample can put
    the trip point outside it. The model needs the trip point to a millivolt or so, not to the
    bench's few microvolts, so the first round runs at default tolerances and the later ones at
    the bench's medium ones. A first-round probe within about a millivolt of the trip point can
    be misjudged, and the trip point then ends at that probe, no further off."""
    low, high = quant_bench.START_BRACKET
    for attempt in range(TRIP_SHIFTS + 1):
        step = (high - low) / (quant_bench.PROBES + 1)
        probes = [low + step * index for index in range(quant_bench.PROBES + 2)]
        *_, bits = quant_bench.simulate(setup, f"trip0_{attempt}", probes,
                                        options=quant_bench.COARSE_OPTIONS)
        if len(set(bits)) > 1 or attempt == TRIP_SHIFTS:
            break
        width = high - low
        low, high = (high, high + width) if bits[0] == 1 else (low - width, low)
    low, high = quant_bench.next_bracket(probes, [bit == 1 for bit in bits])
    for round_number in range(1, TRIP_ROUNDS):
        step = (high - low) / (quant_bench.PROBES + 1)
        probes = [low + step * (index + 1) for index in range(quant_bench.PROBES)]
        *_, bits = quant_bench.simulate(setup, f"trip{round_number}", probes,
                                        options=quant_bench.MEDIUM_OPTIONS)
        low, high = quant_bench.next_bracket([low] + probes + [high],
                                             [True] + [bit == 1 for bit in bits] + [False])
    return (low + high) / 2


def extract(setup: Setup, noise: bool = True, bypass: bool = True) -> Parameters:
    """Every model parameter from block runs at this corner and sample. Without noise, the
    .noise runs are left out, and the file serves noiseless runs only. With bypass set, the
    per-cycle noise with int1's VCM filter bypassed is added under its own names."""
    netlist = setup.netlist.read_text()
    fixed, bits = capdac_bits(setup)
    check_full_scale(setup, fixed, bits)
    cref_value = cref(setup)
    codes = {cx: nearest_code(fixed, bits, cx) for cx in BASELINES}
    whole = capdac_capacitance(fixed, bits, 2 ** CODE_BITS - 1)

    high_cx = max(BASELINES)
    loads = parse_figures(run_ngspice(setup, "loads", load_deck(setup, high_cx, codes[high_cx])),
                          ["sns_total_f", "cint_f", "y1_total_f"])
    cint = loads["cint_f"]
    if not 1e-12 < cint < 10e-12:
        raise MeasureError(f"Cint reads {cint:g} F")
    sns_other = loads["sns_total_f"] - high_cx - whole - cref_value - cint
    if not 0.5e-12 < sns_other < 10e-12:
        raise MeasureError(f"SNS holds {sns_other:g} F besides sensor, CapDAC, Cref and Cint")

    offset = parse_figures(run_ngspice(setup, "offset", offset_deck(setup, high_cx,
                                                                      codes[high_cx])),
                           ["ota1_offset_v"])["ota1_offset_v"]
    if abs(offset) > 0.1:
        raise MeasureError(f"OTA1's offset reads {offset:g} V")

    output = parse_figures(run_ngspice(setup, "slew", slew_deck(setup, high_cx, codes[high_cx])),
                           ["source_drive_v", "ota1_source_a", "sink_drive_v", "ota1_sink_a"])
    for name, drive in (("source_drive_v", -SLEW_DRIVE_V), ("sink_drive_v", SLEW_DRIVE_V)):
        if abs(output[name] - drive) > SLEW_DRIVE_TOLERANCE_V:
            raise MeasureError(f"SNS sits {output[name]:g} V from VCMF, not {drive:g} V")
    slew = slew_current(output["ota1_source_a"], output["ota1_sink_a"])

    levels, gains, least = gain_table(setup, codes)
    branch = summing_branch(netlist, mim_density(netlist, fixed))
    trip = latch_trip(setup)

    noise = {cx: cycle_noise(setup, cx, code) for cx, code in codes.items()} if noise else {}

    values = {
        "vdd_v": setup.vdd,
        "clock_period_s": 1 / setup.fclk,
        "phase2_s": 0.5 / setup.fclk,
        "cint_f": cint,
        "cref_f": cref_value,
        "capdac_fixed_f": fixed,
        **{f"capdac_bit{bit}_f": value for bit, value in enumerate(bits)},
        "sns_other_f": sns_other,
        "ota1_levels": len(levels),
    }
    for index, (level, gain) in enumerate(zip(levels, gains)):
        values[f"ota1_level{index}_v"] = level
        values[f"ota1_gain{index}_db"] = gain
    low_cx, high_cx = min(BASELINES), max(BASELINES)
    for name, cx in (("low", low_cx), ("high", high_cx)):
        values[f"crossover_{name}_cx_f"] = cx + whole + cref_value + sns_other
        values[f"crossover_{name}_hz"] = least[cx]
    values["ota1_source_a"] = output["ota1_source_a"]
    values["ota1_sink_a"] = output["ota1_sink_a"]
    values["ota1_slew_current_a"] = slew
    values["y1_load_f"] = loads["y1_total_f"] - cint
    values["int2_gain"] = branch["int2_gain"]
    values["sum_c1_f"] = branch["sum_c1_f"]
    values["sum_c2_f"] = branch["sum_c2_f"]
    values["latch_trip_v"] = trip * branch["trip_scale"]
    values["ota1_offset_v"] = offset
    seed = os.environ.get("SIGNOFF_SEED")
    notes = [f"corner {setup.corner}" + (f", seed {seed}" if seed else "")]
    if not noise:
        return Parameters(values, notes + ["no noise figures: for noiseless runs only"])

    for name, cx in (("low", low_cx), ("high", high_cx)):
        values[f"noise_{name}_cx_f"] = cx
        values[f"noise_{name}_cycle_f"] = noise[cx][0]

    filter_resistors = vcm_resistors(netlist)
    values["vcm_high_cycle_f"] = charge_to_farad(
        math.sqrt(vcm_variance(noise[high_cx][1], filter_resistors)), setup.vdd)
    if bypass:
        folder = setup.workdir / "bypass"
        folder.mkdir(exist_ok=True)
        copy = folder / "bypassed.spice"
        copy.write_text(bypass_filter(netlist))
        bypassed = replace(setup, netlist=copy, workdir=folder)
        total, variances = cycle_noise(bypassed, high_cx, codes[high_cx])
        values["bypass_high_cycle_f"] = total
        values["bypass_vcm_high_cycle_f"] = charge_to_farad(
            math.sqrt(vcm_variance(variances, [])), setup.vdd)
    return Parameters(values, notes)


# --- Icarus -----------------------------------------------------------------------------------

def compile_bench(workdir: Path, name: str, sources: Sequence[Path]) -> Path:
    target = Path(workdir) / f"{name}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(s) for s in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"iverilog failed on {name}: {result.stderr.strip()}")
    return target


def run_bench(binary: Path, arguments: list[str], workdir: Path, name: str) -> None:
    result = subprocess.run(["vvp", "-n", str(binary)] + arguments, cwd=workdir,
                            capture_output=True, text=True)
    (Path(workdir) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise SystemExit(f"the model failed in {name}; see {Path(workdir) / (name + '.log')}")


def conversions(params_path: Path | str, runs: Sequence[tuple[float, int, int]],
                workdir: Path | str, seed: int | None = None,
                name: str = "conversions") -> list[list[int]]:
    """d_0 .. d_(N-1) of each (cx, code, cycles), one after another in one model run. Noise is
    off when seed is None."""
    if not runs:
        raise MeasureError("no conversions asked for")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    binary = compile_bench(workdir, "convert", [MODEL, CONVERT_BENCH])
    runs_path = workdir / f"{name}_runs.txt"
    out_path = workdir / f"{name}_bits.txt"
    runs_path.write_text("".join(f"{cx:.9e} {code} {cycles}\n" for cx, code, cycles in runs))
    noise = ["+noise=0"] if seed is None else ["+noise=1", f"+seed={seed}"]
    run_bench(binary, [f"+params={Path(params_path).resolve()}", f"+runs={runs_path}",
                       f"+out={out_path}"] + noise, workdir, name)
    lines = out_path.read_text().split()
    if len(lines) != len(runs):
        raise MeasureError(f"{len(lines)} conversions came back for {len(runs)}")
    found = []
    for line, (_, _, cycles) in zip(lines, runs):
        if len(line) != cycles or set(line) - {"0", "1"}:
            raise MeasureError(f"a conversion of {cycles} cycles came back as {line[:20]!r}")
        found.append([int(bit) for bit in line])
    return found


def conversion_bits(params_path: Path | str, cx: float, code: int, cycles: int,
                    workdir: Path | str, seed: int | None = None) -> list[int]:
    """d_0 .. d_(N-1) of one conversion; noise is off when seed is None."""
    return conversions(params_path, [(cx, code, cycles)], workdir, seed, "conversion")[0]


def search_codes(params_path: Path | str, baselines: Sequence[float], workdir: Path | str,
                 name: str = "search") -> list[tuple[int, int]]:
    """Final code and RANGE of ilocap_cal's search around the model at each baseline."""
    if not baselines:
        raise MeasureError("no baselines")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    binary = compile_bench(workdir, "search", [MODEL, SEARCH_BENCH, SEARCH_LOGIC])
    runs_path = workdir / f"{name}_runs.txt"
    out_path = workdir / f"{name}_codes.txt"
    runs_path.write_text("".join(f"{cx:.9e}\n" for cx in baselines))
    run_bench(binary, [f"+params={Path(params_path).resolve()}", f"+runs={runs_path}",
                       f"+out={out_path}"], workdir, name)
    found = []
    for line in out_path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2 or not all(item.isdigit() for item in fields):
            raise MeasureError(f"garbled search result {line!r}")
        found.append((int(fields[0]), int(fields[1])))
    if len(found) != len(baselines):
        raise MeasureError(f"{len(found)} searches came back for {len(baselines)}")
    return found


def search_code(params_path: Path | str, cx: float, workdir: Path | str) -> int:
    """Final code of one start-up search around the model."""
    return search_codes(params_path, [cx], workdir, "search_one")[0][0]
