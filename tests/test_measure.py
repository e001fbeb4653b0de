import pytest

from ilocap.bench import gate_devices, model_instances
from ilocap.measure import (MeasureError, capdac_capacitance, interpolate, late_moves, mean,
                            nearest_code, parse_figures, read_wrdata, sample_bits,
                            worst_error)


def test_interpolate_known():
    assert interpolate([0, 1, 3], [0, 2, 6], 2.0) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        interpolate([0, 1], [0, 1], 1.5)


def test_sample_bits_levels():
    xs = [0, 1, 2, 3]
    volts = [0.0, 1.8, 1.8, 0.1]
    assert sample_bits(xs, volts, [0.1, 1.5, 2.95], 1.8) == [0, 1, 0]
    with pytest.raises(MeasureError, match="no logic level"):
        sample_bits(xs, volts, [0.5], 1.8)


def test_mean_of_ramp_and_window():
    xs = [0.0, 1.0, 2.0]
    ys = [0.0, 2.0, 2.0]
    assert mean(xs, ys, 0.0, 2.0) == pytest.approx(1.5)
    assert mean(xs, ys, 0.5, 1.5) == pytest.approx(0.75 + 1.0)
    assert mean(xs, [-y for y in ys], 0.0, 2.0) == pytest.approx(-1.5)
    with pytest.raises(MeasureError):
        mean(xs, ys, 1.0, 3.0)
    with pytest.raises(MeasureError):
        mean(xs, ys, 1.0, 1.0)


def test_capdac_and_nearest_code_unequal_bits():
    bits = [1.0, 2.1, 3.9, 8.0]
    assert capdac_capacitance(10.0, bits, 0b0101) == pytest.approx(14.9)
    assert nearest_code(10.0, bits, 14.8) == 0b0101
    assert nearest_code(10.0, bits, 13.0) == 0b0011
    assert nearest_code(10.0, list(reversed(bits)), 13.0) == 0b1100
    assert nearest_code(10.0, bits, 0.0) == 0
    assert nearest_code(10.0, bits, 100.0) == 15
    with pytest.raises(MeasureError):
        capdac_capacitance(10.0, bits, 16)
    with pytest.raises(MeasureError):
        nearest_code(10.0, [], 1.0)


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" 0 1.0 0 -2.0\n 1e-9 1.5 1e-9 -2.5\n")
    xs, (first, second) = read_wrdata(str(path), 2)
    assert xs == [0, 1e-9]
    assert first == [1.0, 1.5] and second == [-2.0, -2.5]


@pytest.mark.parametrize("text", ["", "0 1\n", "0 1 0 2\n1 x 1 2\n", "1 1 1 1\n0 1 0 1\n",
                                  "0 nan 0 1\n1 1 1 1\n"])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(str(path), 2)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError, match="no data file"):
        read_wrdata(str(tmp_path / "none.txt"), 1)


def test_parse_figures():
    text = "noise\ncref = 1.6e-13\nother = 3\nc0 = 2e-12 at 1e5\n"
    assert parse_figures(text, ["cref", "c0"]) == {"cref": 1.6e-13, "c0": 2e-12}
    with pytest.raises(MeasureError, match="missing"):
        parse_figures(text, ["cref", "c9"])
    with pytest.raises(MeasureError, match="twice"):
        parse_figures(text + "cref = 1\n", ["cref"])
    with pytest.raises(MeasureError):
        parse_figures("cref = abc\n", ["cref"])


def _bit_wave(edges, levels, rise=1e-9, stop=10e-6):
    """A 0/1.8 V waveform that moves to levels[k] at edges[k]."""
    xs, ys = [0.0], [0.0]
    for edge, level in zip(edges, levels):
        xs += [edge, edge + rise]
        ys += [ys[-1], 1.8 * level]
    xs.append(stop)
    ys.append(ys[-1])
    return xs, ys


WINDOWS = [(0.52e-6, 1.5e-6), (1.52e-6, 2.5e-6), (2.52e-6, 3.5e-6)]


def test_late_moves_quiet_when_decisions_are_early():
    xs, ys = _bit_wave([1.505e-6, 2.505e-6], [1, 0])
    assert late_moves(xs, ys, WINDOWS, 1.8) == []


def test_late_moves_finds_a_late_bit():
    # moved 480 ns after its decision, at the next falling clock edge
    xs, ys = _bit_wave([1.505e-6, 1.985e-6], [1, 0])
    moves = late_moves(xs, ys, WINDOWS, 1.8)
    assert len(moves) == 1
    assert 1.985e-6 <= moves[0] <= 1.987e-6


def test_late_moves_each_window_and_order():
    xs, ys = _bit_wave([0.9e-6, 2.9e-6], [1, 0])
    assert [round(t * 1e7) for t in late_moves(xs, ys, WINDOWS, 1.8)] == [9, 29]
    xs, ys = _bit_wave([2.9e-6, 0.9e-6][::-1], [1, 0])
    assert len(late_moves(xs, ys, WINDOWS, 1.8)) == 2


def test_late_moves_garbled():
    xs, ys = _bit_wave([1.505e-6], [1])
    with pytest.raises(MeasureError):
        late_moves(xs, ys, [(5e-6, 20e-6)], 1.8)
    with pytest.raises(MeasureError):
        late_moves(xs, ys, [(2e-6, 2e-6)], 1.8)
    with pytest.raises(MeasureError):
        late_moves([], [], WINDOWS, 1.8)


def test_worst_error_keeps_sign_in_both_orders():
    assert worst_error([0.3, -0.7]) == -0.7
    assert worst_error([-0.7, 0.3]) == -0.7
    assert worst_error([0.9, -0.2]) == 0.9
    assert worst_error([-0.2, 0.9]) == 0.9
    with pytest.raises(MeasureError):
        worst_error([])


SCHEMATIC = """.subckt other A B
XM1 FB SNS TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1 W=10
.ends
.subckt int1 VDD SNS
XMINA FA VCMF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1 W=240 nf=24
XMINB FB SNS TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1 W=240 nf=24
+ ad=1 as=1
XS1N Y1 P1 SNS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6
XD1 SNS SNS SNS SNS sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
"""

EXTRACTED = """.subckt int1 VDD VSS SNS
X8 net_n15 SNS well_n22 well_n22 sky130_fd_pr__pfet_01v8_lvt ad=1.45 w=10 l=1
X10 well_n22 SNS net_n15 well_n22 sky130_fd_pr__pfet_01v8_lvt ad=1.45 w=10 l=1
X11 well_n22 vcmf net_n16 well_n22 sky130_fd_pr__pfet_01v8_lvt ad=1.45 w=10 l=1
X12 net_a net_b VSS sky130_fd_pr__res_high_po_0p35 l=100
C0 SNS VSS 1f
.ends
"""


def test_gate_devices_schematic_and_extracted():
    assert gate_devices(SCHEMATIC, "int1", "SNS", "pfet_01v8_lvt") == ["xminb"]
    assert gate_devices(SCHEMATIC, "int1", "sns", "nfet_01v8") == ["xd1"]
    assert gate_devices(EXTRACTED, "int1", "SNS", "pfet_01v8_lvt") == ["x8", "x10"]
    assert gate_devices(EXTRACTED, "int1", "VCMF", "pfet_01v8_lvt") == ["x11"]


def test_gate_devices_missing():
    with pytest.raises(MeasureError):
        gate_devices(SCHEMATIC, "int2", "SNS", "pfet_01v8_lvt")
    with pytest.raises(MeasureError):
        gate_devices(EXTRACTED, "int1", "Y1", "pfet_01v8_lvt")
    with pytest.raises(MeasureError):
        gate_devices("", "int1", "SNS", "pfet_01v8_lvt")


def test_model_instances():
    assert model_instances(EXTRACTED, "int1", "res_high_po") == ["x12"]
    assert model_instances(SCHEMATIC, "int1", "nfet_01v8") == ["xs1n", "xd1"]
    assert model_instances(EXTRACTED, "int1", "pfet_01v8_lvt") == ["x8", "x10", "x11"]
    with pytest.raises(MeasureError):
        model_instances(SCHEMATIC, "int1", "res_high_po")
