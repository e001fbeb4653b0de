"""Measurements on ngspice results for Ilocap's benches."""

from __future__ import annotations

import math
from collections.abc import Sequence


class MeasureError(ValueError):
    """A result that is missing, garbled or cannot give the figure asked for."""


def read_wrdata(path: str, count: int) -> tuple[list[float], list[list[float]]]:
    """Read ngspice wrdata output of `count` real vectors: x, y pairs on each row.

    Returns the x values and one list per vector.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError as error:
        raise MeasureError(f"no data file {path}") from error
    xs: list[float] = []
    columns: list[list[float]] = [[] for _ in range(count)]
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * count}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number") from error
        if any(not math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite")
        if xs and values[0] < xs[-1]:
            raise MeasureError(f"{path}:{number}: time runs backwards")
        xs.append(values[0])
        for index in range(count):
            columns[index].append(values[2 * index + 1])
    if len(xs) < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    return xs, columns


def interpolate(xs: Sequence[float], ys: Sequence[float], at: float) -> float:
    """Linear interpolation of ys at x = at, inside the data only."""
    if not xs[0] <= at <= xs[-1]:
        raise MeasureError(f"{at:g} lies outside the data, {xs[0]:g} to {xs[-1]:g}")
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= at:
            low = middle
        else:
            high = middle
    span = xs[high] - xs[low]
    if span <= 0:
        return ys[high]
    return ys[low] + (ys[high] - ys[low]) * (at - xs[low]) / span


def sample_bits(xs: Sequence[float], volts: Sequence[float], times: Sequence[float],
                vdd: float) -> list[int]:
    """Logic levels at the given times; a level between 30% and 70% of vdd is an error."""
    bits = []
    for time in times:
        level = interpolate(xs, volts, time) / vdd
        if level < 0.3:
            bits.append(0)
        elif level > 0.7:
            bits.append(1)
        else:
            raise MeasureError(f"{level * vdd:.3f} V at {time:g} s is no logic level")
    return bits


def mean(xs: Sequence[float], ys: Sequence[float], start: float, stop: float) -> float:
    """Time average of a piecewise-linear waveform from start to stop."""
    if not stop > start:
        raise MeasureError("empty window")
    if start < xs[0] or stop > xs[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the data")
    points = [(start, interpolate(xs, ys, start))]
    points += [(x, y) for x, y in zip(xs, ys) if start < x < stop]
    points.append((stop, interpolate(xs, ys, stop)))
    area = sum((x1 - x0) * (y0 + y1) / 2 for (x0, y0), (x1, y1) in zip(points, points[1:]))
    return area / (stop - start)


def capdac_capacitance(fixed: float, bits: Sequence[float], code: int) -> float:
    """CapDAC capacitance at a code, from the fixed part and each bit's capacitance."""
    if not 0 <= code < 2 ** len(bits):
        raise MeasureError(f"code {code} outside 0 to {2 ** len(bits) - 1}")
    return fixed + sum(value for index, value in enumerate(bits) if code >> index & 1)


def nearest_code(fixed: float, bits: Sequence[float], target: float) -> int:
    """The code whose CapDAC capacitance lies nearest the target (the lower on a tie)."""
    if not bits:
        raise MeasureError("no bit capacitances")
    codes = range(2 ** len(bits))
    return min(codes, key=lambda code: (abs(capdac_capacitance(fixed, bits, code) - target),
                                        code))


def parse_figures(text: str, names: Sequence[str]) -> dict[str, float]:
    """Pick 'name = number' lines out of an ngspice log; every name must be there once."""
    found: dict[str, float] = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        key, _, value = line.partition("=")
        key = key.strip()
        if key not in names:
            continue
        if key in found:
            raise MeasureError(f"{key} printed twice")
        try:
            number = float(value.split()[0])
        except (ValueError, IndexError) as error:
            raise MeasureError(f"{key}: {value.strip()!r} is not a number") from error
        if not math.isfinite(number):
            raise MeasureError(f"{key} is not finite")
        found[key] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("missing " + ", ".join(missing))
    return found


def late_moves(xs: Sequence[float], volts: Sequence[float],
               windows: Sequence[tuple[float, float]], vdd: float) -> list[float]:
    """Times at which a logic signal crosses half of vdd inside any window (start, stop).

    A bit that must hold through each window shows up here when it moves late.
    """
    if not xs:
        raise MeasureError("no data")
    half = vdd / 2
    moves = []
    index = 0
    for start, stop in windows:
        if not stop > start:
            raise MeasureError(f"empty window {start:g} to {stop:g}")
        high = interpolate(xs, volts, start) > half
        interpolate(xs, volts, stop)
        while index < len(xs) and xs[index] <= start:
            index += 1
        scan = index
        while scan < len(xs) and xs[scan] < stop:
            if (volts[scan] > half) != high:
                moves.append(xs[scan])
                break
            scan += 1
        else:
            if (interpolate(xs, volts, stop) > half) != high:
                moves.append(stop)
    return moves


def worst_error(errors: Sequence[float]) -> float:
    """The error farthest from zero, with its sign."""
    if not errors:
        raise MeasureError("no errors to compare")
    return max(errors, key=abs)


def register_faults(xs: Sequence[float], volts: Sequence[float], edges: Sequence[float],
                    levels: Sequence[int], settle: float, vdd: float) -> list[float]:
    """Times at which a register's output leaves the level that its clock edges demand.

    levels[k] is what the register takes at edges[k] and must hold until edges[k + 1]. Within
    `settle` after an edge it may still show the level of the edge before, and nothing else.
    Checking starts at the first edge, since the state before it is the operating point's.
    The first departure in each cycle is reported.
    """
    if not xs or len(xs) != len(volts):
        raise MeasureError("no data, or vectors of unequal length")
    if len(edges) != len(levels) or not edges:
        raise MeasureError("one level is needed for every edge")
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise MeasureError("edges must rise in time")
    if any(level not in (0, 1) for level in levels):
        raise MeasureError("levels must be 0 or 1")
    if not settle > 0 or any(later - earlier <= settle for earlier, later in zip(edges, edges[1:])):
        raise MeasureError("settle time must be positive and shorter than a cycle")
    if edges[0] < xs[0] or edges[-1] > xs[-1]:
        raise MeasureError(f"edges {edges[0]:g} to {edges[-1]:g} lie outside the data")
    half = vdd / 2
    faults = []
    index = 0
    for cycle, edge in enumerate(edges):
        stop = edges[cycle + 1] if cycle + 1 < len(edges) else xs[-1]
        new = levels[cycle]
        allowed_early = {0, 1} if cycle == 0 else {new, levels[cycle - 1]}
        while index < len(xs) and xs[index] < edge:
            index += 1
        scan = index
        while scan < len(xs) and xs[scan] < stop:
            level = int(volts[scan] > half)
            allowed = allowed_early if xs[scan] < edge + settle else {new}
            if level not in allowed:
                faults.append(xs[scan])
                break
            scan += 1
        else:
            # the level at the end of the settle time, for data with no point after it
            if edge + settle < min(stop, xs[-1]) \
                    and int(interpolate(xs, volts, edge + settle) > half) != new:
                faults.append(edge + settle)
    return faults
