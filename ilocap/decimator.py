"""Cascade-of-integrators decimation of Ilocap's bitstream."""

from __future__ import annotations

from collections.abc import Iterable, Sequence


class BitstreamError(ValueError):
    """A bitstream that is missing, empty or holds something other than bits."""


def check_bits(bits: Iterable[object]) -> list[int]:
    """Return the bits as a list of 0 and 1, or raise BitstreamError."""
    if bits is None:
        raise BitstreamError("no bitstream")
    checked = []
    for index, bit in enumerate(bits):
        if isinstance(bit, bool) or bit not in (0, 1):
            raise BitstreamError(f"bit {index} is {bit!r}, not 0 or 1")
        checked.append(int(bit))
    if not checked:
        raise BitstreamError("empty bitstream")
    return checked


def decimate(bits: Sequence[int]) -> float:
    """x = sum (N - n) d_n / (N (N + 1) / 2) over d_0 .. d_(N-1), with d_n = +-1.

    The result is (CX - CZ) / Cref.
    """
    checked = check_bits(bits)
    count = len(checked)
    weighted = sum((count - n) * (2 * bit - 1) for n, bit in enumerate(checked))
    return weighted / (count * (count + 1) / 2)


def read_bitstream(path: str) -> list[int]:
    """Read one bit a line (d_0 first); blank lines and '#' comments are skipped."""
    bits = []
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError as error:
        raise BitstreamError(f"no bitstream file {path}") from error
    except UnicodeDecodeError as error:
        raise BitstreamError(f"{path} is not text") from error
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if text not in ("0", "1"):
            raise BitstreamError(f"{path}:{number}: {text!r} is not a bit")
        bits.append(int(text))
    if not bits:
        raise BitstreamError(f"{path} holds no bits")
    return bits


def step_error_pct(first: Sequence[int], second: Sequence[int], cref: float,
                   step: float = 40e-15) -> float:
    """Error of the step read from two conversions, in percent of step / Cref."""
    if not cref > 0:
        raise ValueError(f"Cref must be positive, got {cref!r}")
    expected = step / cref
    measured = decimate(second) - decimate(first)
    return 100.0 * (measured - expected) / expected
