from pathlib import Path

import pytest

from ilocap.bench import Setup
from ilocap.conversion import reset_faults
from ilocap.measure import MeasureError, register_faults

PERIOD = 1e-6
VDD = 1.8
SETTLE = 15e-9


def _wave(changes, stop=8e-6, start_level=0, rise=1e-9):
    """A 0/VDD waveform that moves to each level at each time in changes, [(time, level)]."""
    xs, ys = [0.0], [VDD * start_level]
    for time, level in changes:
        xs += [time, time + rise]
        ys += [ys[-1], VDD * level]
    xs.append(stop)
    ys.append(ys[-1])
    return xs, ys


# rising CLK edges at T/2 + kT, as the benches drive CLK
RISING = [PERIOD / 2 + cycle * PERIOD for cycle in range(7)]
# RST high for the first three edges, as a conversion deck holds it
LEVELS = [1, 1, 1, 0, 0, 0, 0]


def test_register_follows_its_edges():
    xs, ys = _wave([(RISING[0] + 2e-9, 1), (RISING[3] + 3e-9, 0)])
    assert register_faults(xs, ys, RISING, LEVELS, SETTLE, VDD) == []


def test_register_late_or_early_release():
    # released one edge late, so wrong from the end of one settle time into the next
    xs, ys = _wave([(RISING[0] + 2e-9, 1), (RISING[4] + 3e-9, 0)])
    faults = register_faults(xs, ys, RISING, LEVELS, SETTLE, VDD)
    assert len(faults) == 2 and faults[0] == pytest.approx(RISING[3] + SETTLE)
    assert RISING[4] < faults[1] < RISING[4] + SETTLE
    # released one edge early
    xs, ys = _wave([(RISING[0] + 2e-9, 1), (RISING[2] + 3e-9, 0)])
    faults = register_faults(xs, ys, RISING, LEVELS, SETTLE, VDD)
    assert len(faults) == 1 and RISING[2] <= faults[0] < RISING[3]


def test_flip_at_a_rising_edge():
    # rises 4 ns after an edge with RST low, inside the settle time
    flip = RISING[5] + 4e-9
    xs, ys = _wave([(RISING[0] + 2e-9, 1), (RISING[3] + 3e-9, 0), (flip, 1), (flip + 300e-9, 0)])
    faults = register_faults(xs, ys, RISING, LEVELS, SETTLE, VDD)
    assert len(faults) == 1 and flip <= faults[0] <= flip + 1e-9


def test_flip_at_a_falling_edge():
    flip = RISING[4] + PERIOD / 2 + 1.5e-9
    xs, ys = _wave([(RISING[0] + 2e-9, 1), (RISING[3] + 3e-9, 0), (flip, 1), (flip + 3e-9, 0)])
    faults = register_faults(xs, ys, RISING, LEVELS, SETTLE, VDD)
    assert len(faults) == 1 and flip <= faults[0] <= flip + 1e-9


def test_register_faults_garbled():
    xs, ys = _wave([(RISING[0] + 2e-9, 1)])
    with pytest.raises(MeasureError):
        register_faults(xs, ys, RISING, LEVELS[:-1], SETTLE, VDD)
    with pytest.raises(MeasureError):
        register_faults(xs, ys[:-1], RISING, LEVELS, SETTLE, VDD)
    with pytest.raises(MeasureError):
        register_faults(xs, ys, RISING[::-1], LEVELS, SETTLE, VDD)
    with pytest.raises(MeasureError):
        register_faults(xs, ys, RISING, [2] + LEVELS[1:], SETTLE, VDD)
    with pytest.raises(MeasureError):
        register_faults(xs, ys, RISING, LEVELS, PERIOD, VDD)
    with pytest.raises(MeasureError):
        register_faults(xs, ys, [edge + 5e-6 for edge in RISING], LEVELS, SETTLE, VDD)
    with pytest.raises(MeasureError):
        register_faults([], [], RISING, LEVELS, SETTLE, VDD)


def _setup(tmp_path):
    return Setup("tt", Path("header"), Path("netlist"), tmp_path, VDD, 1 / PERIOD)


def _write(path, xs, columns):
    """wrdata's layout: an x, y pair for every vector on each row."""
    rows = []
    for index, x in enumerate(xs):
        rows.append(" ".join(f"{x:.9e} {column[index]:.6e}" for column in columns))
    path.write_text("\n".join(rows) + "\n")


def _resample(wave, xs):
    from ilocap.measure import interpolate
    return [interpolate(wave[0], wave[1], x) for x in xs]


def _conversion_waves(rsti_changes, clr_changes):
    release = 3 * PERIOD + 0.1 * PERIOD
    rst = _wave([(release, 0)], start_level=1)
    rsti = _wave(rsti_changes)
    clr = _wave(clr_changes)
    xs = sorted(set(rst[0] + rsti[0] + clr[0]))
    return xs, [_resample(wave, xs) for wave in (rst, rsti, clr)]


GOOD_RSTI = [(RISING[0] + 2e-9, 1), (RISING[3] + 2e-9, 0)]
GOOD_CLR = [(RISING[0] + PERIOD / 2 + 2e-9, 1), (RISING[3] + PERIOD / 2 + 2e-9, 0)]


def test_reset_faults_known_answer(tmp_path):
    xs, columns = _conversion_waves(GOOD_RSTI, GOOD_CLR)
    _write(tmp_path / "reset.txt", xs, columns)
    assert reset_faults(_setup(tmp_path), str(tmp_path / "reset.txt")) == []


def test_reset_faults_clr_flip_and_swapped_vectors(tmp_path):
    flip = RISING[5] + PERIOD / 2 + 1.5e-9
    xs, columns = _conversion_waves(GOOD_RSTI, GOOD_CLR + [(flip, 1), (flip + 400e-9, 0)])
    _write(tmp_path / "reset.txt", xs, columns)
    faults = reset_faults(_setup(tmp_path), str(tmp_path / "reset.txt"))
    assert len(faults) == 1 and faults[0].startswith("CLR at 6.00")
    # CLR where RSTI belongs: both are half a period off
    xs, columns = _conversion_waves(GOOD_RSTI, GOOD_CLR)
    _write(tmp_path / "swapped.txt", xs, [columns[0], columns[2], columns[1]])
    faults = reset_faults(_setup(tmp_path), str(tmp_path / "swapped.txt"))
    assert any(fault.startswith("RSTI") for fault in faults)
    assert any(fault.startswith("CLR") for fault in faults)


def test_reset_faults_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        reset_faults(_setup(tmp_path), str(tmp_path / "none.txt"))
    xs, columns = _conversion_waves(GOOD_RSTI, GOOD_CLR)
    _write(tmp_path / "two.txt", xs, columns[:2])
    with pytest.raises(MeasureError):
        reset_faults(_setup(tmp_path), str(tmp_path / "two.txt"))
    short = [x for x in xs if x < 1.2e-6]
    _write(tmp_path / "short.txt", short, [column[:len(short)] for column in columns])
    with pytest.raises(MeasureError):
        reset_faults(_setup(tmp_path), str(tmp_path / "short.txt"))
