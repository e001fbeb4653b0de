"""Writes the datasheet's electrical characteristics and plots from one whole sign-off run."""

from __future__ import annotations

import csv
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field, replace
from functools import cached_property
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ilocap.decimator import decimate  # noqa: E402

LIMIT_FILES = ("signoff/ilocap.limits.toml", "signoff/ilocap.toml")
START = ".. characteristics start"
END = ".. characteristics end"
CONVERSION_CYCLES = 256
CLOCK = 1e6
NOT_MEASURED = "not measured"
FIGURE_LINE = re.compile(r"\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*")
PLOT_SIZE = (7.0, 4.5)
PLOT_DPI = 100
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}


class DatasheetError(RuntimeError):
    """An input of the run that is missing or cannot be read."""


# Where a figure was taken

@dataclass(frozen=True)
class Point:
    corner: str
    at: tuple[tuple[str, float], ...] = ()
    sample: int | None = None
    # a row's statistic over its samples, e.g. "3sigma of 10 samples", in place of one sample
    statistic: str | None = None

    def label(self) -> str:
        text = self.corner
        if self.at:
            text += " " + " ".join(f"{key}={value:g}" for key, value in self.at)
        if self.sample is not None:
            text += f" sample {self.sample}"
        if self.statistic is not None:
            text += f", {self.statistic}"
        return text

    def short(self) -> str:
        """The corner and sample, for a line that already names its conditions."""
        return self.corner + (f" sample {self.sample}" if self.sample is not None else "")


@dataclass(frozen=True)
class Entry:
    point: Point
    value: float


STATISTIC = re.compile(r"(mean|sigma|sigma/mean|3sigma) of (\d+) samples")


def parse_where(text: str, corners: list[str], origin: str) -> Point:
    """Read signoff's where text, e.g. 'tt cx=2e-12 sample 1', or for a row judged on a
    statistic of its samples, 'tt, 3sigma of 10 samples'."""
    head, comma, tail = text.partition(",")
    if comma:
        if not STATISTIC.fullmatch(tail.strip()):
            raise DatasheetError(f"{origin}: cannot read {tail.strip()!r} in {text!r}")
        return replace(parse_where(head, corners, origin), statistic=tail.strip())
    tokens = text.split()
    if not tokens or tokens[0] not in corners:
        raise DatasheetError(f"{origin}: {text!r} does not start with a corner")
    at = []
    sample = None
    index = 1
    while index < len(tokens):
        token = tokens[index]
        if token == "sample" and index + 1 < len(tokens) and tokens[index + 1].isdigit():
            sample = int(tokens[index + 1])
            index += 2
            continue
        key, equals, value = token.partition("=")
        if not equals or not key:
            raise DatasheetError(f"{origin}: cannot read {token!r} in {text!r}")
        at.append((key, parse_number(value, origin)))
        index += 1
    return Point(tokens[0], tuple(sorted(at)), sample)


def parse_folder(name: str, corners: list[str]) -> Point | None:
    """Read a run folder's name, e.g. 'tt_cx_2e-12_sample_1'; None if it is no run folder."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner:
            return Point(corner)
        if not name.startswith(corner + "_"):
            continue
        tokens = name[len(corner) + 1:].split("_")
        if len(tokens) % 2:
            return None
        at = []
        sample = None
        for key, value in zip(tokens[::2], tokens[1::2]):
            if key == "sample" and value.isdigit():
                sample = int(value)
                continue
            try:
                at.append((key, float(value)))
            except ValueError:
                return None
        return Point(corner, tuple(sorted(at)), sample)
    return None


def parse_number(text: str, origin: str) -> float:
    try:
        value = float(text)
    except ValueError as error:
        raise DatasheetError(f"{origin}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise DatasheetError(f"{origin}: {text!r} is not finite")
    return value


# Reading the run's files

def read_text(path: Path) -> str:
    try:
        return path.read_text()
    except FileNotFoundError as error:
        raise DatasheetError(f"missing {path}") from error
    except UnicodeDecodeError as error:
        raise DatasheetError(f"{path} is not text") from error


def read_values(path: Path, corners: list[str]) -> dict[str, list[Entry]]:
    """signoff's values.csv, by row name."""
    text = read_text(path)
    lines = text.splitlines()
    columns = ["row", "where", "value", "unit", "netlist"]
    if not lines or [name.strip() for name in lines[0].split(",")] != columns:
        raise DatasheetError(f"{path}:1: header is not {','.join(columns)}")
    found: dict[str, list[Entry]] = {}
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if not fields:
            continue
        origin = f"{path}:{number}"
        if len(fields) != len(columns) or not fields[0]:
            raise DatasheetError(f"{origin}: expected {len(columns)} fields")
        point = parse_where(fields[1], corners, origin)
        found.setdefault(fields[0], []).append(Entry(point, parse_number(fields[2], origin)))
    return found


def read_figures(path: Path) -> dict[str, float]:
    """The 'name = number' lines of a bench's log; other lines are the bench's own words."""
    figures: dict[str, float] = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise DatasheetError(f"{path}:{number}: {name} printed twice")
        figures[name] = parse_number(value, f"{path}:{number}")
    return figures


def read_columns(path: Path, names: list[str]) -> dict[str, list[float]]:
    """A table whose first line names its columns, '#' first and words after them allowed.

    The data fix how many of the header's words are column names.
    """
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path} holds no data")
    width = len(lines[1].split())
    header = lines[0].lstrip("#").split()[:width]
    missing = [name for name in names if name not in header]
    if missing:
        raise DatasheetError(f"{path}:1: no column {', '.join(missing)} in {lines[0]!r}")
    columns: dict[str, list[float]] = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        for name in names:
            columns[name].append(parse_number(fields[header.index(name)], f"{path}:{number}"))
    return columns


def read_bit_pairs(path: Path) -> tuple[list[int], list[int]]:
    """Two columns of bits, d_n of two conversions, '#' lines skipped."""
    first, second = [], []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != 2 or any(bit not in ("0", "1") for bit in text):
            raise DatasheetError(f"{path}:{number}: not two bits")
        first.append(int(text[0]))
        second.append(int(text[1]))
    if not first:
        raise DatasheetError(f"{path} holds no bits")
    return first, second


@dataclass
class Folder:
    point: Point
    path: Path

    @cached_property
    def figures(self) -> dict[str, float]:
        return read_figures(self.log)

    @property
    def ran(self) -> bool:
        """A bench that stopped before printing leaves a log with no figure in it."""
        return bool(self.figures)

    def figure(self, name: str) -> float:
        if name not in self.figures:
            raise DatasheetError(f"{self.log} has figures but no {name}")
        return self.figures[name]

    @property
    def log(self) -> Path:
        return log_of(self.path)


def log_of(path: Path) -> Path:
    """Command benches write command.log and decks run.log."""
    for name in ("command.log", "run.log"):
        if (path / name).is_file():
            return path / name
    raise DatasheetError(f"missing {path}/command.log (or run.log)")


@dataclass
class Run:
    corners: list[str]
    limits: dict[str, "Limit"]
    values: dict[str, list[Entry]]
    folders: dict[str, list[Folder]] = field(default_factory=dict)

    @classmethod
    def read(cls, build: Path, corners: list[str], limits: dict[str, "Limit"]) -> "Run":
        spec = build / "spec"
        run = cls(corners, limits, read_values(spec / "values.csv", corners))
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for path in sorted(bench.iterdir()):
                point = parse_folder(path.name, corners) if path.is_dir() else None
                if point is not None:
                    run.folders.setdefault(bench.name, []).append(Folder(point, path))
        return run

    def bench(self, name: str, at: dict[str, float] | None = None,
              samples: bool = True) -> list[Folder]:
        """A bench's folders at the given conditions, in corner order."""
        wanted = tuple(sorted((at or {}).items()))
        found = [folder for folder in self.folders.get(name, [])
                 if folder.point.at == wanted and (samples or folder.point.sample is None)]
        return sorted(found, key=lambda folder: (self.corners.index(folder.point.corner),
                                                 folder.point.sample or 0))

    def logged(self, bench: str, figure: str, at: dict[str, float] | None = None) -> list[Entry]:
        return [Entry(folder.point, folder.figure(figure))
                for folder in self.bench(bench, at) if folder.ran]

    def judged(self, row: str, at: dict[str, float] | None = None) -> list[Entry]:
        entries = self.values.get(row, [])
        if at is None:
            return entries
        wanted = tuple(sorted(at.items()))
        return [entry for entry in entries if entry.point.at == wanted]

    def failed(self, bench: str, at: dict[str, float] | None = None) -> list[Point]:
        return [folder.point for folder in self.bench(bench, at) if not folder.ran]

    def source(self, bench: str) -> str:
        """Model, logic, or the netlists that the bench simulated, from its own cells.spice."""
        fixed = {"model": "model", "logic": "logic", "flow": "logic flow"}
        if bench in fixed:
            return fixed[bench]
        if bench == "agree":
            return "model against " + self.source("step")
        folders = [folder for folder in self.folders.get(bench, []) if folder.ran]
        if not folders:
            return "not run"
        extracted = set()
        for folder in folders:
            for line in read_text(folder.path / "cells.spice").splitlines():
                match = re.fullmatch(r"\* (\w+), extracted.*", line.strip())
                if match:
                    extracted.add(match.group(1))
        if not extracted:
            return "schematic"
        names = sorted(extracted)
        listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
        return "transistors, " + listed + " extracted"

    def vdd(self, corner: str) -> float:
        """The supply of a corner, from the step bench's own header."""
        for folder in self.bench("step", samples=False):
            if folder.point.corner == corner:
                path = folder.path / "header.spice"
                for line in read_text(path).splitlines():
                    match = re.fullmatch(r"\.param vdd\s*=\s*(\S+)\s*", line.strip())
                    if match:
                        return parse_number(match.group(1), str(path))
                raise DatasheetError(f"{path} sets no vdd")
        raise DatasheetError(f"no step run at {corner} gives its supply")


# Limits of the specification and of the project's own rows

@dataclass(frozen=True)
class Limit:
    row: str
    low: float | None
    high: float | None
    stretch: bool
    corners: tuple[str, ...] | None
    samples: int = 0

    def text(self, hide_corners: bool = False) -> str:
        if self.low is not None and self.high is not None:
            if self.low == -self.high:
                words = f"within ±{self.high:g}"
            else:
                words = f"{self.low:g} to {self.high:g}"
        elif self.low is not None:
            words = f"at least {self.low:g}"
        else:
            words = f"at most {self.high:g}"
        if self.corners and not hide_corners:
            words += " at " + " and ".join(self.corners)
        return "stretch " + words if self.stretch else words

    def misses(self, entries: list[Entry]) -> bool:
        for entry in entries:
            if self.corners and entry.point.corner not in self.corners:
                continue
            if self.low is not None and entry.value < self.low:
                return True
            if self.high is not None and entry.value > self.high:
                return True
        return False


def read_limits(root: Path) -> tuple[list[str], dict[str, Limit]]:
    corners: list[str] = []
    limits: dict[str, Limit] = {}
    for name in LIMIT_FILES:
        path = root / name
        try:
            data = tomllib.loads(read_text(path))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from error
        corners += [corner["name"] for corner in data.get("corner", [])]
        for spec in data.get("spec", []):
            limits[spec["name"]] = Limit(spec["name"], spec.get("min"), spec.get("max"),
                                         spec.get("stretch", False),
                                         tuple(spec["corners"]) if "corners" in spec else None,
                                         spec.get("samples", 0))
    if not corners:
        raise DatasheetError(f"no [[corner]] in {', '.join(LIMIT_FILES)}")
    return corners, limits


# The table

@dataclass
class Line:
    parameter: str
    condition: str
    unit: str
    source: str
    entries: list[Entry]
    limits: list[Limit] = field(default_factory=list)
    decimals: int = 1
    signed: bool = False
    corners: tuple[str, ...] | None = None
    failed: list[Point] = field(default_factory=list)


def summary(entries: list[Entry]) -> tuple[float | None, float | None, float | None]:
    """Least, typical and greatest; typical is the tt corner without mismatch."""
    if not entries:
        return None, None, None
    nominal = [entry.value for entry in entries
               if entry.point.corner == "tt" and entry.point.sample is None]
    if len(nominal) > 1:
        raise DatasheetError("more than one typical figure among "
                             + ", ".join(entry.point.label() for entry in entries))
    values = [entry.value for entry in entries]
    return min(values), nominal[0] if nominal else None, max(values)


def number(value: float | None, decimals: int, signed: bool) -> str:
    if value is None:
        return NOT_MEASURED
    text = f"{value:+.{decimals}f}" if signed else f"{value:.{decimals}f}"
    if float(text) == 0:
        text = text.lstrip("+-")
    return text


def coverage(line: Line, corners: list[str]) -> str:
    """What the figures span, where that is not each corner once."""
    notes = []
    samples = {entry.point for entry in line.entries if entry.point.sample is not None}
    if samples:
        where = sorted({point.corner for point in samples}, key=corners.index)
        notes.append(f"{len(samples)} mismatch samples at {' and '.join(where)} included")
    notes += [f"{point.short()} gave no figure" for point in line.failed]
    if line.entries:
        seen = {point.corner for point in [entry.point for entry in line.entries] + line.failed}
        absent = [corner for corner in line.corners or corners if corner not in seen]
        if absent:
            notes.append("not run at " + " and ".join(absent))
    return f" ({', '.join(notes)})" if notes else ""


def limit_text(line: Line) -> str:
    texts = []
    for limit in line.limits:
        text = limit.text(hide_corners=limit.corners == line.corners)
        if limit.misses(line.entries):
            text += " (missed)"
        if text not in texts:
            texts.append(text)
    return ", ".join(texts) or "none"


def rst_table(lines: list[Line], corners: list[str], run_text: str) -> list[str]:
    caption = (f"The figures below come from {run_text}. Typical is the tt corner, and "
               "minimum and maximum are taken over every corner and mismatch sample that "
               "gave a figure. Limits are the specification's, and the project's own where "
               "the specification sets none. A stretch limit gates nothing. The energy per "
               "conversion is computed from the supply current at tt, not measured.")
    out = textwrap.wrap(caption, width=90) + [
        "",
        ".. list-table:: Electrical characteristics",
        "   :header-rows: 1",
        "   :widths: 22 30 8 8 8 5 12 14",
        "",
    ]
    rows = [["Parameter", "Condition", "Min", "Typ", "Max", "Unit", "Limit", "Source"]]
    for line in lines:
        low, typical, high = summary(line.entries)
        rows.append([line.parameter, line.condition + coverage(line, corners),
                     number(low, line.decimals, line.signed),
                     number(typical, line.decimals, line.signed),
                     number(high, line.decimals, line.signed),
                     line.unit or "-", limit_text(line), line.source])
    for row in rows:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell}" for cell in row[1:]]
    return out


def energy_nj(idd_ua: float, vdd: float) -> float:
    """One 256-cycle conversion at 1 MHz."""
    return idd_ua * 1e-6 * vdd * CONVERSION_CYCLES / CLOCK * 1e9


def build_lines(run: Run) -> list[Line]:
    def spec(*names: str) -> list[Limit]:
        missing = [name for name in names if name not in run.limits]
        if missing:
            raise DatasheetError(f"no row {', '.join(missing)} in {', '.join(LIMIT_FILES)}")
        return [run.limits[name] for name in names]

    def logged(parameter, condition, unit, bench, figure, rows=(), at=None, **options):
        return Line(parameter, condition, unit, run.source(bench),
                    run.logged(bench, figure, at), spec(*rows),
                    failed=run.failed(bench, at), **options)

    def judged(parameter, condition, unit, bench, rows, at=None, **options):
        limits = spec(*rows)
        # a stretch row judges the same figure as its binding row
        entries = list({entry.point: entry for row in reversed(rows)
                        for entry in run.judged(row, at)}.values())
        sampled = any(limit.samples for limit in limits)
        failed = [point for point in run.failed(bench, at) if sampled or point.sample is None]
        source = run.source(bench)
        if entries and source == "not run":
            raise DatasheetError(f"values.csv holds {', '.join(rows)} but no folder of bench "
                                 f"{bench} ran")
        return Line(parameter, condition, unit, source, entries, limits,
                    failed=failed, **options)

    tt_only = ("tt",)
    nominal_tt = [entry for entry in run.logged("step", "idd_ua")
                  if entry.point.corner == "tt" and entry.point.sample is None]
    energy = [Entry(entry.point, energy_nj(entry.value, run.vdd("tt"))) for entry in nominal_tt]
    return [
        logged("Reference capacitance Cref", "REF to SNS, AC run of int1", "fF",
               "step", "cref_ff"),
        logged("Step error, 2.00 pF", "40 fF step against 40 fF / Cref, two 100-cycle "
               "conversions at the code nearest 2.00 pF, CLK 1 MHz", "%",
               "step", "err_2p_pct", ["step"], decimals=3, signed=True),
        logged("Step error, 9.00 pF", "as above, at the code nearest 9.00 pF", "%",
               "step", "err_9p_pct", ["step"], decimals=3, signed=True),
        logged("Step error, CLK 2 MHz", "worse of 2.00 and 9.00 pF", "%",
               "step", "err_pct", ["step_2mhz"], {"fclk": 2e6}, decimals=3, signed=True),
        judged("OTA1 DC gain", "phase-2 loop, CX 2 and 9 pF, lowest over Y1's span", "dB",
               "loop1", ["ota1_gain"]),
        judged("OTA1 phase margin", "phase-2 loop, worse of CX 2 and 9 pF", "deg",
               "loop1", ["ota1_pm"]),
        judged("OTA1 phase margin, phase 1", "unity-gain loop into SNS", "deg",
               "loop1_phase1", ["ota1_pm_phase1"]),
        judged("OTA2 phase margin", "both loop states, worse of CX 2 and 9 pF", "deg",
               "loop2", ["ota2_pm"]),
        judged("OTA2 DC gain", "integrating-phase loop, lowest over Y2 at ±0.22 VDD", "dB",
               "loop2", ["ota2_gain"]),
        judged("Quantizer resolution time", "rising CLK edge to a complete decision, "
               "inputs from 1 mV down to 0", "ns", "quant",
               ["quant_resolve", "quant_resolve_mismatch"]),
        judged("Quantizer trip point", "no mismatch, at the input of the bench's summing plates",
               "mV", "quant", ["quant_trip"], decimals=2, signed=True),
        logged("Quantizer trip point, model", "referred to int2's weighted sum; row "
               "quant_trip_3sigma holds the samples' mean ± 3 sigma within ±15 mV", "mV",
               "model", "latch_trip_mv", decimals=2, signed=True),
        logged("CapDAC LSB", "one unit, AC run", "fF", "capdac", "lsb_ff", decimals=2),
        judged("CapDAC code steps", "largest over smallest step", "", "capdac",
               ["capdac_steps"], decimals=5),
        judged("Residual after the search, 2.0 pF", "CX - CZ at the final code", "fF",
               "calib", ["residual", "residual_mismatch"], {"cx": 2e-12}, signed=True),
        judged("Residual after the search, 9.0 pF", "CX - CZ at the final code", "fF",
               "calib", ["residual", "residual_mismatch"], {"cx": 9e-12}, signed=True),
        logged("Residual after the search, 2 to 9 pF", "largest magnitude of CX - CZ over "
               "the sweep", "fF", "model", "resid_ff", ["residual_model"]),
        judged("Noise per 256-cycle conversion", "worse of CX 2.0 and 9.0 pF, estimate "
               "from .noise", "aF rms", "model", ["noise", "noise_25af"]),
        judged("Noise per 256-cycle conversion", "worse of CX 2.0 and 9.0 pF, static-phase "
               ".noise estimate", "aF rms", "noise", ["noise_bench"]),
        judged("INL", "over ±80 fF, endpoint-corrected, untrimmed", "fF",
               "model", ["inl"], decimals=3),
        judged("Model against transistors", "magnitude of the difference on the 40 fF step", "fF",
               "agree", ["agreement"], decimals=3),
        logged("Supply current", "largest of the step's four conversions, CLK 1 MHz", "uA",
               "step", "idd_ua", ["idd"]),
        Line("Energy per conversion", "256 cycles at 1 MHz, idd times VDD at tt (computed)",
             "nJ", run.source("step"), energy, corners=tt_only),
        judged("Start-up logic bench", "failed checks around the model", "",
               "logic", ["logic_bench"], decimals=0, corners=tt_only),
        judged("Start-up logic reset", "outputs unknown after reset, Icarus", "",
               "logic", ["logic_reset"], decimals=0, corners=tt_only),
        judged("Flow violations", "routing, DRC and antenna", "",
               "flow", ["flow_violations"], decimals=0, corners=tt_only),
        judged("Setup slack", "worst of the slow and fast Liberty corners, 5% derate", "ns",
               "flow", ["flow_setup"], decimals=3, corners=tt_only),
        judged("Hold slack", "worst of the slow and fast Liberty corners, 5% derate", "ns",
               "flow", ["flow_hold"], decimals=3, corners=tt_only),
    ]


def spliced(text: str, block: list[str], path: Path) -> str:
    """The datasheet with what lies between its two marker lines replaced."""
    lines = text.splitlines()
    if lines.count(START) != 1 or lines.count(END) != 1:
        raise DatasheetError(f"{path} must hold the lines {START!r} and {END!r} once each")
    start, end = lines.index(START), lines.index(END)
    if end < start:
        raise DatasheetError(f"{path}: {END!r} comes before {START!r}")
    return "\n".join(lines[:start + 1] + [""] + block + [""] + lines[end:]) + "\n"


# Plots

def new_plot(run_text: str, rows: int = 1):
    figure, axes = plt.subplots(rows, 1, figsize=PLOT_SIZE, dpi=PLOT_DPI, sharex=True)
    figure.text(0.01, 0.01, "Run: " + run_text.replace("``", ""), fontsize=6, color="dimgray")
    return figure, axes


def save(figure, path: Path) -> None:
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Software": None})
    plt.close(figure)


def mark_missing(axes, text: str) -> None:
    axes.text(0.5, 0.5, text, transform=axes.transAxes, ha="center", va="center",
              color="dimgray")


def plot_step(run: Run, run_text: str, path: Path) -> None:
    figure, axes = new_plot(run_text, rows=2)
    folders = [folder for folder in run.bench("step", samples=False)
               if folder.point.corner == "tt" and folder.ran]
    if not folders:
        for ax in axes:
            mark_missing(ax, "no step run at tt")
    else:
        folder = folders[0]
        bits = read_bit_pairs(folder.path / "bits_9p.txt")
        cref = folder.figure("cref_ff")
        code = folder.figure("code_9p")
        for ax, stream, name, baseline in zip(axes, bits, ("x_low_9p", "x_high_9p"),
                                              (9.00, 9.04)):
            reading = folder.figure(name)
            if abs(decimate(stream) - reading) > 1e-6:
                raise DatasheetError(f"{folder.path / 'bits_9p.txt'} does not decimate to "
                                     f"{name} = {reading} of {folder.log}")
            cycles = list(range(len(stream)))
            ax.step(cycles, stream, where="post", color="tab:blue", linewidth=1)
            ax.set_yticks([0, 1])
            ax.set_ylim(-0.3, 1.3)
            ax.set_ylabel("d_n")
            ax.set_title(f"CX {baseline:.2f} pF at code {code:.0f}: x = {reading:+.4f}, "
                         f"CX - CZ reads {reading * cref:+.2f} fF", fontsize=9)
        step = (folder.figure("x_high_9p") - folder.figure("x_low_9p")) * cref
        axes[-1].set_xlabel("cycle n")
        figure.suptitle(f"40 fF step at tt, {len(bits[0])}-cycle conversions: {step:.2f} fF read, "
                        f"error {folder.figure('err_9p_pct'):+.3f} %", fontsize=10)
    save(figure, path)


def plot_inl(run: Run, run_text: str, path: Path) -> None:
    figure, ax = new_plot(run_text)
    drawn = False
    for folder in run.bench("model", samples=False):
        if not folder.ran:
            continue
        table = read_columns(folder.path / "model_inl.txt", ["input_ff", "inl_ff"])
        ax.plot(table["input_ff"], table["inl_ff"], marker=".", linewidth=1,
                color=CORNER_COLOURS.get(folder.point.corner), label=folder.point.corner)
        drawn = True
    limit = run_limit(run, "inl")
    for level in (-limit, limit):
        ax.axhline(level, color="black", linestyle="--", linewidth=0.8)
    ax.set_xlim(-80, 80)
    ax.set_xlabel("input CX - CZ (fF)")
    ax.set_ylabel("INL, endpoint-corrected (fF)")
    ax.set_title("Model INL at each corner, 256-cycle conversions, noise off", fontsize=10)
    if drawn:
        ax.legend(fontsize=8)
    else:
        mark_missing(ax, "model not run")
    save(figure, path)


def plot_noise(run: Run, run_text: str, path: Path) -> None:
    figure = plt.figure(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    figure.text(0.01, 0.01, "Run: " + run_text.replace("``", ""), fontsize=6, color="dimgray")
    bars, spread = figure.subplots(1, 2, width_ratios=(3, 2))

    # figures per corner
    model = {entry.point.corner: entry.value for entry in run.judged("noise")
             if entry.point.sample is None}
    bench = {entry.point.corner: entry.value for entry in run.judged("noise_bench")
             if entry.point.sample is None}
    width = 0.35
    for offset, figures, label, colour in ((-width / 2, model, "model", "tab:blue"),
                                           (width / 2, bench, "noise bench", "tab:gray")):
        for index, corner in enumerate(run.corners):
            if corner in figures:
                bars.bar(index + offset, figures[corner], width, color=colour, label=label)
            else:
                bars.text(index + offset, 2, f"{label} {NOT_MEASURED}", rotation=90,
                          ha="center", va="bottom", fontsize=7, color="dimgray")
    bars.axhline(run_limit(run, "noise"), color="black", linestyle="--", linewidth=0.8,
                 label="limit")
    bars.axhline(run_limit(run, "noise_25af"), color="black", linestyle=":", linewidth=0.8,
                 label="stretch")
    bars.set_xticks(range(len(run.corners)), run.corners)
    bars.set_xlim(-0.6, len(run.corners) - 0.4)
    bars.set_ylim(0, 1.4 * run_limit(run, "noise"))
    bars.set_ylabel("noise per 256-cycle conversion (aF rms)")
    bars.set_title("Worse of CX 2.0 and 9.0 pF, estimate from .noise", fontsize=9)
    handles, labels = bars.get_legend_handles_labels()
    unique = dict(zip(labels, handles))
    bars.legend(unique.values(), unique.keys(), fontsize=7, loc="upper left", ncol=2)

    # the model's own readings
    drawn = False
    for folder in run.bench("model", samples=False):
        if not folder.ran:
            continue
        readings = read_columns(folder.path / "model_noise.txt", ["reading_ff"])["reading_ff"]
        middle = sum(readings) / len(readings)
        spread.hist([(reading - middle) * 1e3 for reading in readings], bins=15,
                    histtype="step", color=CORNER_COLOURS.get(folder.point.corner),
                    label=f"{folder.point.corner}, {len(readings)} conversions")
        drawn = True
    spread.set_xlabel("model reading less its mean (aF)")
    spread.set_ylabel("conversions")
    spread.set_title("Model readings, noise on", fontsize=9)
    if drawn:
        spread.legend(fontsize=7)
    else:
        mark_missing(spread, "model not run")
    save(figure, path)


def plot_residual(run: Run, run_text: str, path: Path) -> None:
    figure, ax = new_plot(run_text)
    drawn = False
    for folder in run.bench("model"):
        if not folder.ran:
            continue
        table = read_columns(folder.path / "model_resid.txt", ["cx_pf", "resid_ff"])
        # Points rather than lines, because the residual is a sawtooth of one LSB that the
        # sweep undersamples.
        nominal = folder.point.sample is None
        ax.plot(table["cx_pf"], table["resid_ff"], linestyle="none", marker=".",
                markersize=5 if nominal else 3,
                color=CORNER_COLOURS.get(folder.point.corner) if nominal else "silver",
                label=f"model, {folder.point.corner}" if nominal else "model, samples",
                zorder=2 if nominal else 1)
        drawn = True
    for row in ("residual", "residual_mismatch"):
        for entry in run.judged(row):
            cx = dict(entry.point.at).get("cx")
            if cx is None:
                continue
            nominal = entry.point.sample is None
            ax.plot(cx * 1e12, entry.value, linestyle="none",
                    marker="o" if nominal else "x", markersize=6 if nominal else 4,
                    color=CORNER_COLOURS.get(entry.point.corner) if nominal else "black",
                    label=(f"transistors, {entry.point.corner}" if nominal
                           else "transistors, samples"), zorder=3)
    limit = run_limit(run, "residual")
    for level in (-limit, limit):
        ax.axhline(level, color="black", linestyle="--", linewidth=0.8)
    ax.set_xlabel("baseline CX (pF)")
    ax.set_ylabel("residual CX - CZ (fF)")
    low, high = ax.get_ylim()
    ax.set_ylim(min(low, -1.25 * limit), max(high, 1.25 * limit))
    ax.set_title("Residual after the start-up search", fontsize=10)
    if not drawn:
        mark_missing(ax, "model not run, transistor points only")
    handles, labels = ax.get_legend_handles_labels()
    unique = dict(zip(labels, handles))
    ax.legend(unique.values(), unique.keys(), fontsize=7, ncol=2)
    save(figure, path)


def plot_capdac(run: Run, run_text: str, path: Path) -> None:
    """Each code step from the bits' capacitances, which add because the units are linear."""
    figure, ax = new_plot(run_text)
    folders = [folder for folder in run.bench("capdac", samples=False) if folder.ran]
    for folder in folders:
        bits = [folder.figure(f"bit{index}_ff") for index in range(8)]
        codes = range(1, 256)
        steps = [sum(bits[index] for index in range(8) if code >> index & 1)
                 - sum(bits[index] for index in range(8) if (code - 1) >> index & 1)
                 for code in codes]
        ax.plot(list(codes), steps, linewidth=1, label=folder.point.corner,
                color=CORNER_COLOURS.get(folder.point.corner))
    for code in (16, 32, 64, 128):
        ax.axvline(code, color="lightgray", linewidth=0.6, zorder=0)
    ax.set_xlim(0, 256)
    ax.set_xlabel("CapDAC code (step from code - 1)")
    ax.set_ylabel("code step (fF)")
    ax.set_title("CapDAC code steps from each bit's capacitance, AC run", fontsize=10)
    if folders:
        ax.legend(fontsize=8)
    else:
        mark_missing(ax, "capdac bench not run")
    save(figure, path)


def run_limit(run: Run, row: str) -> float:
    limit = run.limits.get(row)
    if limit is None or limit.high is None:
        raise DatasheetError(f"row {row} has no upper limit in {', '.join(LIMIT_FILES)}")
    return limit.high


def generate(build: Path, run_text: str, doc: Path, root: Path = ROOT) -> None:
    corners, limits = read_limits(root)
    run = Run.read(build, corners, limits)
    sheet = doc / "datasheet.rst"
    text = spliced(read_text(sheet), rst_table(build_lines(run), corners, run_text), sheet)

    plots = {
        "step_bitstream.png": plot_step,
        "inl.png": plot_inl,
        "noise.png": plot_noise,
        "residual.png": plot_residual,
        "capdac_steps.png": plot_capdac,
    }
    for name, plot in plots.items():
        plot(run, run_text, doc / name)
    sheet.write_text(text)


def main() -> int:
    if len(sys.argv) != 3 or not sys.argv[2].strip():
        print("usage: datasheet.py BUILD RUN", file=sys.stderr)
        return 2
    try:
        generate(Path(sys.argv[1]), sys.argv[2].strip(), ROOT / "doc")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print("datasheet: wrote doc/datasheet.rst and its plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
