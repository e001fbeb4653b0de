"""Charge noise per cycle and per conversion, estimated from static .noise runs of int1.

The quantity is the charge on SNS held by everything but Cint (sensor, CapDAC, pad, Cref and
OTA1's input gate). SNS is isolated in phase 2, so whatever this charge loses between the end of
phase 1 and the end of phase 2 lands on Cint. The benches give its spectral density in C^2/Hz
for each phase, one spectrum per noise source.
"""

from __future__ import annotations

import math
from collections.abc import Mapping, Sequence

from ilocap.measure import MeasureError

def read_spectra(path: str) -> tuple[list[float], dict[str, list[float]]]:
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale set.

    Returns the frequencies and each named column. A missing, short or garbled file fails.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except (FileNotFoundError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read noise file {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no spectrum")
    names = lines[0]
    # wrdata of "all" repeats the scale as a vector
    if names[:2] == ["frequency", "frequency"]:
        names = names[1:]
        lines = [lines[0][1:]] + [fields[1:] for fields in lines[1:]]
    if names[0] != "frequency" or len(names) < 2 or len(set(names)) != len(names):
        raise MeasureError(f"{path}: header {' '.join(names[:3])} ... is not a noise table")
    columns: dict[str, list[float]] = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number") from error
        if any(not math.isfinite(value) or value < 0 for value in values):
            raise MeasureError(f"{path}:{number}: negative or not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    frequency = columns.pop("frequency")
    if any(high <= low for low, high in zip(frequency, frequency[1:])):
        raise MeasureError(f"{path}: frequencies do not rise")
    return frequency, columns


def cycle_variance(frequency: Sequence[float], phase1: Sequence[float],
                   phase2: Sequence[float], delay: float) -> float:
    """Variance of q(t) - q(t + delay) for one source seen in phase 1 and phase 2.

    phase1 and phase2 are one-sided densities of the same source's charge, as powers. The
    source is taken to reach the charge with the same sign and phase in both phases, so
    var = integral of S1 + S2 - 2 sqrt(S1 S2) cos(2 pi f delay) df. Its low-frequency part
    (offset, flicker) cancels, as in correlated double sampling. The densities are linear in f
    between points, and the cosine term is integrated exactly on each segment, so a coarse
    grid does not alias it.
    """
    if not len(frequency) == len(phase1) == len(phase2) or len(frequency) < 2:
        raise MeasureError("spectra of unequal length or fewer than two points")
    if delay <= 0:
        raise MeasureError("the delay between the samples must be positive")
    wave = 2 * math.pi * delay
    total = 0.0
    for index in range(len(frequency) - 1):
        low, high = frequency[index], frequency[index + 1]
        width = high - low
        if width <= 0:
            raise MeasureError("frequencies do not rise")
        power = (phase1[index] + phase2[index] + phase1[index + 1] + phase2[index + 1]) / 2
        cross_low = math.sqrt(phase1[index] * phase2[index])
        cross_high = math.sqrt(phase1[index + 1] * phase2[index + 1])
        total += power * width - 2 * _cosine_segment(low, high, cross_low, cross_high, wave)
    return max(total, 0.0)


def _cosine_segment(low: float, high: float, start: float, stop: float, wave: float) -> float:
    """Integral of g(f) cos(wave f) over low .. high, with g linear from start to stop."""
    slope = (stop - start) / (high - low)

    def primitive(f: float, g: float) -> float:
        return g * math.sin(wave * f) / wave + slope * math.cos(wave * f) / wave ** 2

    return primitive(high, stop) - primitive(low, start)


def source_totals(columns: Mapping[str, Sequence[float]]) -> dict[str, Sequence[float]]:
    """Each noise source's own density from ngspice's per-device vectors (onoise_*).

    ngspice also writes a source's parts (1overf, id, thermal) under its name plus a suffix,
    and these are dropped, as is the total onoise_spectrum.
    """
    names = [name for name in columns if name.startswith("onoise") and name != "onoise_spectrum"]
    listed = set(names)
    parts = {name for name in names
             for cut in range(len(name) - 1, 0, -1)
             if name[cut] in "._" and name[:cut] in listed}
    totals = {name: columns[name] for name in names if name not in parts}
    if not totals:
        raise MeasureError("no per-source noise vectors")
    return totals


def check_total(total: Sequence[float], sources: Mapping[str, Sequence[float]],
                tolerance: float = 0.02) -> None:
    """The sources' powers must add up to the total, or some were missed or counted twice."""
    for index, value in enumerate(total):
        summed = sum(values[index] ** 2 for values in sources.values())
        if abs(summed - value ** 2) > tolerance * value ** 2:
            raise MeasureError(f"sources sum to {summed:g} against {value ** 2:g} at point {index}")


def charge_density(frequency: Sequence[float], current: Sequence[float]) -> list[float]:
    """Charge power density (C^2/Hz) from a current's amplitude density (A/sqrt(Hz))."""
    if len(frequency) != len(current):
        raise MeasureError("spectra of unequal length")
    if any(f <= 0 for f in frequency):
        raise MeasureError("a charge density needs positive frequencies")
    return [(value / (2 * math.pi * f)) ** 2 for f, value in zip(frequency, current)]


def sources_variance(frequency: Sequence[float], phase1: Mapping[str, Sequence[float]],
                     phase2: Mapping[str, Sequence[float]], delay: float) -> dict[str, float]:
    """Per-cycle variance of each source. A source missing from one phase is silent there."""
    if not phase1 and not phase2:
        raise MeasureError("no noise sources")
    silent = [0.0] * len(frequency)
    return {name: cycle_variance(frequency, phase1.get(name, silent), phase2.get(name, silent),
                                 delay)
            for name in sorted(set(phase1) | set(phase2))}


def coi_weights(cycles: int) -> list[float]:
    """Cascade-of-integrators weights N - n over N (N + 1) / 2, for n = 0 .. N - 1."""
    if cycles < 1:
        raise MeasureError("at least one cycle")
    scale = cycles * (cycles + 1) / 2
    return [(cycles - index) / scale for index in range(cycles)]


def coi_factor(cycles: int) -> float:
    """The share of white per-cycle noise that a conversion passes, sqrt(sum of w^2)."""
    return math.sqrt(sum(weight * weight for weight in coi_weights(cycles)))


def worst(figures: Mapping[str, float]) -> tuple[str, float]:
    """The name and value of the largest figure."""
    if not figures:
        raise MeasureError("no figures")
    if any(not math.isfinite(value) for value in figures.values()):
        raise MeasureError("a figure is not finite")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


def charge_to_farad(charge: float, vdd: float) -> float:
    """Refer a charge to the input as a capacitance: the sensor's charge is VDD times CX."""
    if vdd <= 0:
        raise MeasureError("VDD must be positive")
    return charge / vdd

