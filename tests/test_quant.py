import pytest

from ilocap.measure import MeasureError
from ilocap.quant import (late_moves, next_bracket, resolve_time, rising_edges,
                          wrong_decisions)

VDD = 1.8


def test_next_bracket_in_both_orders():
    values = [-2.0, -1.0, 0.5, 3.0]
    assert next_bracket(values, [True, True, False, False]) == (-1.0, 0.5)
    assert next_bracket(list(reversed(values)), [False, False, True, True]) == (-1.0, 0.5)
    assert next_bracket(values, [True, False, False, False]) == (-2.0, -1.0)


def test_next_bracket_refuses_bad_decisions():
    with pytest.raises(MeasureError, match="outside"):
        next_bracket([0.0, 1.0, 2.0], [True, True, True])
    with pytest.raises(MeasureError, match="monotonic"):
        next_bracket([0.0, 1.0, 2.0, 3.0], [True, False, True, False])
    with pytest.raises(MeasureError, match="swapped"):
        next_bracket([0.0, 1.0], [False, True])
    with pytest.raises(MeasureError):
        next_bracket([0.0, 1.0], [True])


def test_rising_edges_interpolated():
    xs = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    clk = [0.0, 1.8, 1.8, 0.0, 0.0, 1.8]
    assert rising_edges(xs, clk, VDD) == pytest.approx([0.5, 4.5])
    assert rising_edges(xs, [1.8 - level for level in clk], VDD) == pytest.approx([2.5])


def step_wave(times, levels):
    """BS as straight segments between (time, level) points, ns apart."""
    return [time * 1e-9 for time in times], levels


def test_late_moves_counts_only_after_valid_time():
    # edges at 0 and 100 ns; BS rises 5 ns after the first edge, falls 50 ns after it
    xs, bs = step_wave([0, 4, 6, 49, 51, 100, 104, 106, 200],
                       [0, 0, VDD, VDD, 0, 0, 0, 0, 0])
    assert late_moves(xs, bs, [0.0, 100e-9, 200e-9], VDD) == 1
    xs, bs = step_wave([0, 4, 6, 104, 106, 200], [0, 0, VDD, VDD, 0, 0])
    assert late_moves(xs, bs, [0.0, 100e-9, 200e-9], VDD) == 0


def test_late_moves_catches_a_sag_and_a_jump():
    xs, bs = step_wave([0, 30, 31, 32, 100], [VDD, VDD, 0.8, VDD, VDD])
    assert late_moves(xs, bs, [0.0, 100e-9], VDD) == 1
    xs, bs = step_wave([0, 30, 60, 100], [0, 0, VDD, VDD])
    assert late_moves(xs, bs, [0.0, 100e-9], VDD) == 1
    with pytest.raises(MeasureError):
        late_moves(xs, bs, [0.0], VDD)


def test_resolve_time_from_bs_and_from_latch():
    xs, bs = step_wave([-5, 0, 7, 8, 9, 100], [0, 0, 0, 1.0, VDD, VDD])
    separation = [0.0] * len(xs)
    assert resolve_time(xs, bs, separation, 0.0, 100e-9, VDD) == pytest.approx(8e-9)
    falling = [VDD - level for level in bs]
    assert resolve_time(xs, falling, separation, 0.0, 100e-9, VDD) == pytest.approx(8e-9)

    xs, bs = step_wave([-5, 0, 3, 12, 100], [VDD, VDD, VDD, VDD, VDD])
    separation = [0.0, 0.0, 0.5, -1.7, -1.7]
    assert resolve_time(xs, bs, separation, 0.0, 100e-9, VDD) == pytest.approx(12e-9)
    assert resolve_time(xs, bs, [0.0, 0.0, 0.5, 1.0, 0.2], 0.0, 100e-9, VDD) is None
    with pytest.raises(MeasureError):
        resolve_time(xs, bs, separation, 0.0, 200e-9, VDD)


def test_wrong_decisions_fit_one_trip_point():
    offsets = [1e-3, -1e-3, 1e-5, -1e-5, 1e-6, -1e-6, 0.0]
    assert wrong_decisions(offsets, [0, 1, 0, 1, 0, 1, 1], 50e-6) == (0, 0.0)
    # the trip point of this run lies 1 to 10 uV low
    errors, shift = wrong_decisions(offsets, [0, 1, 0, 1, 0, 0, 0], 50e-6)
    assert (errors, shift) == (0, pytest.approx(-1e-6))
    reordered = list(reversed(offsets))
    assert wrong_decisions(reordered, [0, 0, 0, 1, 0, 1, 0], 50e-6) == (0, pytest.approx(-1e-6))


def test_wrong_decisions_counts_swaps_and_window():
    offsets = [1e-3, -1e-3, 1e-4, -1e-4]
    assert wrong_decisions(offsets, [1, 0, 1, 0], 50e-6)[0] == 4
    assert wrong_decisions(offsets, [0, 1, 1, 0], 50e-6)[0] == 2
    # a trip point 500 uV away is outside the window, so the two inner decisions count
    assert wrong_decisions(offsets, [0, 1, 1, 1], 50e-6)[0] == 1
    assert wrong_decisions(offsets, [0, 1, 1, 1], 1e-3) == (0, pytest.approx(1e-4))
    with pytest.raises(MeasureError):
        wrong_decisions(offsets, [0, 1, 1], 50e-6)
    with pytest.raises(MeasureError):
        wrong_decisions([0.0, 0.0], [0, 1], 50e-6)
    with pytest.raises(MeasureError):
        wrong_decisions(offsets, [0, 1, 2, 0], 50e-6)
