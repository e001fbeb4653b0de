"""Measurements of the quantizer bench: the trip point search and the checks on BS."""

from __future__ import annotations

import math
from collections.abc import Sequence

from ilocap.measure import MeasureError, interpolate

# BS must hold from this long after a rising CLK edge until the next rising edge
VALID_AFTER = 20e-9


def next_bracket(values: Sequence[float], ones: Sequence[bool]) -> tuple[float, float]:
    """The neighbouring probes between which the decision turns from one to zero.

    BS is one when SUM lies below VCM, so the probes, sorted by input, must read ones and then
    zeros. Anything else means the trip point lies outside the probes or the decisions are not
    monotonic, and the search cannot go on.
    """
    if len(values) != len(ones) or len(values) < 2:
        raise MeasureError("need at least two probes, each with one decision")
    pairs = sorted(zip(values, ones))
    decisions = [one for _, one in pairs]
    turns = [index for index in range(len(pairs) - 1) if decisions[index] != decisions[index + 1]]
    if not turns:
        raise MeasureError(f"every probe from {pairs[0][0]:g} to {pairs[-1][0]:g} reads "
                           f"{int(decisions[0])}; the trip point lies outside")
    if len(turns) > 1:
        raise MeasureError("decisions are not monotonic in the input: "
                           + " ".join(str(int(one)) for one in decisions))
    index = turns[0]
    if not decisions[index]:
        raise MeasureError("BS reads zero below the trip point and one above; the sign is swapped")
    return pairs[index][0], pairs[index + 1][0]


def wrong_decisions(offsets: Sequence[float], bits: Sequence[int],
                    window: float) -> tuple[int, float]:
    """Fewest decisions that disagree with a single trip point lying within window of zero.

    Offsets are inputs about a trip point found in another run, and a one is due below the trip
    point. Zero offsets are not judged. Returns that count and the shift of the best trip point,
    taken at its bound nearest zero.
    """
    if len(offsets) != len(bits):
        raise MeasureError(f"{len(offsets)} inputs but {len(bits)} decisions")
    judged = [(offset, bit) for offset, bit in zip(offsets, bits) if offset != 0]
    if not judged:
        raise MeasureError("no non-zero input to judge")
    if any(bit not in (0, 1) for _, bit in judged):
        raise MeasureError("decisions must be 0 or 1")
    values = sorted({offset for offset, _ in judged})
    bounds = [-math.inf] + values + [math.inf]
    best = None
    for low, high in zip(bounds, bounds[1:]):
        if high < -window or low > window:
            continue
        errors = (sum(bit != 1 for offset, bit in judged if offset <= low)
                  + sum(bit != 0 for offset, bit in judged if offset >= high))
        shift = 0.0 if low < 0 < high else (high if high <= 0 else low)
        if best is None or (errors, abs(shift)) < (best[0], abs(best[1])):
            best = (errors, shift)
    if best is None:
        raise MeasureError("no trip point fits inside the window")
    return best


def rising_edges(xs: Sequence[float], volts: Sequence[float], vdd: float) -> list[float]:
    """Times at which a clock crosses half the supply going up."""
    threshold = vdd / 2
    edges = []
    for index in range(1, len(xs)):
        before, after = volts[index - 1], volts[index]
        if before < threshold <= after:
            edges.append(xs[index - 1] + (threshold - before) / (after - before)
                         * (xs[index] - xs[index - 1]))
    return edges


def window(xs: Sequence[float], ys: Sequence[float], start: float, stop: float) -> list[float]:
    """Values from start to stop, both ends interpolated."""
    inside = [y for x, y in zip(xs, ys) if start < x < stop]
    return [interpolate(xs, ys, start)] + inside + [interpolate(xs, ys, stop)]


def held(xs: Sequence[float], bs: Sequence[float], start: float, stop: float,
         vdd: float) -> bool:
    """True when BS stays below 10% or above 90% of the supply over the whole window."""
    levels = window(xs, bs, start, stop)
    return all(level < 0.1 * vdd for level in levels) or all(level > 0.9 * vdd for level in levels)


def late_moves(xs: Sequence[float], bs: Sequence[float], edges: Sequence[float],
               vdd: float) -> int:
    """Cycles in which BS moves or sags between its valid time and the next rising edge."""
    if len(edges) < 2:
        raise MeasureError("need at least two rising edges")
    return sum(not held(xs, bs, edge + VALID_AFTER, following, vdd)
               for edge, following in zip(edges, edges[1:]))


def resolve_time(xs: Sequence[float], bs: Sequence[float], separation: Sequence[float],
                 edge: float, following: float, vdd: float) -> float | None:
    """Time from a rising edge until the decision is complete, or None if it never is.

    When BS changes, the decision is complete once BS has settled past 10% or 90% of the supply
    for the rest of the cycle. When it keeps its level, it is complete once the latch outputs
    lie 90% of the supply apart (separation is v(outp) - v(outn)).
    """
    if not xs[0] <= edge - 1e-9 < following <= xs[-1]:
        raise MeasureError(f"cycle from {edge:g} s to {following:g} s lies outside the data")
    before = interpolate(xs, bs, edge - 1e-9) > vdd / 2
    after = interpolate(xs, bs, following) > vdd / 2
    span = [(x, index) for index, x in enumerate(xs) if edge < x < following]
    if before != after:
        wrong = [x for x, index in span
                 if (bs[index] < 0.9 * vdd if after else bs[index] > 0.1 * vdd)]
        return (wrong[-1] if wrong else edge) - edge
    for x, index in span:
        if abs(separation[index]) > 0.9 * vdd:
            return x - edge
    return None
