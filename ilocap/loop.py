"""Behavioural second-order loop of Ilocap, in normalised units of Cref."""

from __future__ import annotations


def modulate(x: float, cycles: int, c: float = 2.0) -> list[int]:
    """Bits d_0 .. d_(cycles-1) (1 or 0) for a constant input x = (CX - CZ) / Cref.

    The latch decides on c u1 + u2 at the rising edge that starts each cycle, int2 adds the
    previous u1 in phase 1 and int1 integrates x - d in phase 2. Reset clears the latch, so
    d_0 is always 0.
    """
    if cycles < 1:
        raise ValueError("at least one cycle")
    u1 = 0.0
    u2 = 0.0
    bits = []
    for n in range(cycles):
        bit = 0 if n == 0 else int(c * u1 + u2 > 0)
        u2 += u1
        u1 += x - (2 * bit - 1)
        bits.append(bit)
    return bits
