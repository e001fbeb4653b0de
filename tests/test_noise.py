import math

import pytest

from ilocap.measure import MeasureError
from ilocap.noise import (charge_density, charge_to_farad, check_total, coi_factor, coi_weights,
                          cycle_variance, read_spectra, source_totals, sources_variance, worst)

DELAY = 0.5e-6


def log_grid(low, high, per_decade=20):
    count = round(math.log10(high / low) * per_decade)
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


def test_white_source_in_both_phases():
    # the same white charge noise sampled twice, half a cycle apart
    frequency = log_grid(1.0, 1e9)
    density = 1e-36
    flat = [density] * len(frequency)
    low, high = frequency[0], frequency[-1]
    wave = 2 * math.pi * DELAY
    expected = 2 * density * (high - low) - 2 * density * (
        math.sin(wave * high) - math.sin(wave * low)) / wave
    assert cycle_variance(frequency, flat, flat, DELAY) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(2 * density * 1e9, rel=1e-3)


def test_source_in_one_phase_only():
    frequency = log_grid(1.0, 1e9)
    density = 1e-36
    variances = sources_variance(frequency, {"switch": [density] * len(frequency)}, {}, DELAY)
    assert variances == {"switch": pytest.approx(density * (1e9 - 1.0), rel=1e-9)}


def test_flicker_cancels_in_correlated_sampling():
    frequency = log_grid(1.0, 1e4)
    flicker = [1e-30 / f for f in frequency]
    kept = cycle_variance(frequency, flicker, flicker, DELAY)
    alone = cycle_variance(frequency, flicker, [0.0] * len(frequency), DELAY)
    assert alone == pytest.approx(1e-30 * math.log(1e4), rel=0.01)
    assert kept < 1e-4 * alone


def test_unequal_phases_leave_their_difference():
    frequency = log_grid(1.0, 1e3)
    first = [4e-36] * len(frequency)
    second = [1e-36] * len(frequency)
    # at low frequency only (sqrt(S1) - sqrt(S2))^2 = S2 is left, in either order
    for pair in ((first, second), (second, first)):
        assert cycle_variance(frequency, *pair, DELAY) == pytest.approx(1e-36 * 1e3, rel=0.01)


def test_coi_weights_and_factor():
    weights = coi_weights(256)
    assert sum(weights) == pytest.approx(1.0)
    assert weights[0] == pytest.approx(256 / (256 * 257 / 2))
    assert weights[-1] == pytest.approx(1 / (256 * 257 / 2))
    assert coi_factor(256) == pytest.approx(math.sqrt(2 * 513 / (3 * 256 * 257)), rel=1e-12)
    assert coi_factor(256) == pytest.approx(math.sqrt(4 / (3 * 256)), rel=0.01)
    assert 0.0715 < coi_factor(256) < 0.0725
    with pytest.raises(MeasureError):
        coi_weights(0)


def test_charge_density_and_farad():
    # 2 pi nA/sqrt(Hz) at 1 kHz is 1e-12 C/sqrt(Hz)
    assert charge_density([1e3], [2 * math.pi * 1e-9]) == [pytest.approx(1e-24)]
    assert charge_to_farad(1.8e-16, 1.8) == pytest.approx(1e-16)
    with pytest.raises(MeasureError):
        charge_density([0.0], [1.0])
    with pytest.raises(MeasureError):
        charge_to_farad(1e-16, 0.0)


def test_worst_in_both_orders():
    assert worst({"2pf": 30.0, "9pf": 35.0}) == ("9pf", 35.0)
    assert worst({"9pf": 35.0, "2pf": 30.0}) == ("9pf", 35.0)
    assert worst({"2pf": 36.0, "9pf": 35.0}) == ("2pf", 36.0)
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"2pf": math.nan})


def test_source_totals_drop_parts():
    columns = {
        "onoise_spectrum": [5.0],
        "onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8": [3.0],
        "onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8.1overf": [2.0],
        "onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8.id": [2.2],
        "onoise_r.x1.xr1.rbody": [4.0],
        "onoise_r.x1.xr1.rbody_thermal": [4.0],
        "inoise_spectrum": [1.0],
    }
    totals = source_totals(columns)
    assert sorted(totals) == ["onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8", "onoise_r.x1.xr1.rbody"]
    check_total(columns["onoise_spectrum"], totals)
    with pytest.raises(MeasureError):
        check_total(columns["onoise_spectrum"], {"onoise_r.x1.xr1.rbody": [4.0]})
    with pytest.raises(MeasureError):
        source_totals({"onoise_spectrum": [1.0]})


def test_read_spectra(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency frequency onoise_spectrum onoise_r1\n"
                    " 1.0e0 1.0e0 2.0e-9 2.0e-9\n 1.0e1 1.0e1 1.0e-9 1.0e-9\n")
    frequency, columns = read_spectra(str(path))
    assert frequency == [1.0, 10.0]
    assert columns == {"onoise_spectrum": [2e-9, 1e-9], "onoise_r1": [2e-9, 1e-9]}


@pytest.mark.parametrize("text", [
    "",
    "frequency onoise_spectrum\n1 1e-9\n",
    "time onoise_spectrum\n1 1e-9\n2 1e-9\n",
    "frequency onoise_spectrum\n1 1e-9\n2 x\n",
    "frequency onoise_spectrum\n1 1e-9\n2 1e-9 3\n",
    "frequency onoise_spectrum\n2 1e-9\n1 1e-9\n",
    "frequency onoise_spectrum\n1 1e-9\n2 -1e-9\n",
    "frequency onoise_spectrum\n1 nan\n2 1e-9\n",
])
def test_read_spectra_garbled(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_spectra(str(path))


def test_read_spectra_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_spectra(str(tmp_path / "absent.txt"))
