import pytest

from ilocap.decimator import (BitstreamError, decimate, read_bitstream, step_error_pct)
from ilocap.loop import modulate

CREF = 160e-15
STEP = 40e-15
CYCLES = 100


@pytest.mark.parametrize("x", [-0.5, -0.2, 0.0, 0.06, 0.31, 0.5])
def test_known_answer(x):
    # 100-cycle quantisation stays near 1/N(N+1)/2 of the second integrator's bound
    assert decimate(modulate(x, CYCLES)) == pytest.approx(x, abs=0.004)


def test_factor_and_sign():
    estimate = decimate(modulate(0.3, CYCLES))
    assert abs(estimate - 0.3) < 0.004
    assert abs(estimate - 0.6) > 0.2
    assert abs(estimate + 0.3) > 0.5


def test_weights_by_hand():
    # N = 3: weights 3, 2, 1 over 6
    assert decimate([1, 0, 0]) == pytest.approx((3 - 2 - 1) / 6)
    assert decimate([0, 1, 1]) == pytest.approx((-3 + 2 + 1) / 6)
    assert decimate([1, 1, 0]) == pytest.approx((3 + 2 - 1) / 6)
    assert decimate([0, 0, 1]) == pytest.approx((-3 - 2 + 1) / 6)


@pytest.mark.parametrize("x0", [0.0, 0.07, -0.11])
def test_step_in_window(x0):
    first = modulate(x0, CYCLES)
    second = modulate(x0 + STEP / CREF, CYCLES)
    assert abs(step_error_pct(first, second, CREF)) < 1.0


@pytest.mark.parametrize("x0", [0.0, 0.07, -0.11])
@pytest.mark.parametrize("shift", [-1, 1])
def test_shifted_window_shows(x0, shift):
    """A window one cycle early or late reads the step about 2% off."""
    first = modulate(x0, CYCLES + 1)
    second = modulate(x0 + STEP / CREF, CYCLES + 1)
    if shift > 0:
        late = step_error_pct(first[1:], second[1:], CREF)
        assert 1.5 < abs(late) < 3.0
    else:
        # one cycle early: the reset cycle's cleared bit leads the window
        early = step_error_pct([0] + first[:CYCLES], [0] + second[:CYCLES], CREF)
        assert 1.5 < abs(early) < 3.0


def test_step_sign_and_order():
    first = modulate(0.05, CYCLES)
    second = modulate(0.05 + STEP / CREF, CYCLES)
    assert step_error_pct(first, second, CREF) == pytest.approx(
        -200 - step_error_pct(second, first, CREF), abs=1e-9)
    assert step_error_pct(second, first, CREF) < -150


@pytest.mark.parametrize("bad", [None, [], [0, 1, 2], [0, "1"], [0.5], [True, False]])
def test_garbled_bits(bad):
    with pytest.raises(BitstreamError):
        decimate(bad)


def test_missing_file(tmp_path):
    with pytest.raises(BitstreamError, match="no bitstream file"):
        read_bitstream(str(tmp_path / "absent.txt"))


@pytest.mark.parametrize("text", ["", "# only a comment\n", "0\n1\nx\n", "0 1\n", "01\n"])
def test_garbled_file(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(BitstreamError):
        read_bitstream(str(path))


def test_file_round_trip(tmp_path):
    bits = modulate(0.2, CYCLES)
    path = tmp_path / "bits.txt"
    path.write_text("# d_0 first\n" + "\n".join(map(str, bits)) + "\n")
    assert read_bitstream(str(path)) == bits


def test_bad_cref():
    with pytest.raises(ValueError):
        step_error_pct([0, 1], [1, 1], 0.0)
