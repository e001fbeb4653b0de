import math
import random
import shutil

import pytest

from ilocap.decimator import decimate
from ilocap.measure import MeasureError
from ilocap.model import (ParameterError, Parameters, bypass_filter, conversion_bits,
                          endpoint_inl, largest_magnitude, residuals, rms_deviation,
                          rms_uncertainty, search_code, slew_current, summing_branch,
                          vcm_resistors, vcm_variance)

UNIT = 37e-15
FIXED = 1.48e-12
BITS = [UNIT * 2 ** bit for bit in range(8)]
CREF = 160e-15


def ideal_values(**changes):
    """A modulator with a high, flat OTA1 gain, no latch offset and no noise."""
    values = {"vdd_v": 1.8, "clock_period_s": 1e-6, "phase2_s": 0.5e-6, "cint_f": 4e-12,
              "cref_f": CREF, "capdac_fixed_f": FIXED, "sns_other_f": 2.5e-12,
              "ota1_levels": 2, "ota1_level0_v": -0.2, "ota1_gain0_db": 100,
              "ota1_level1_v": 0.2, "ota1_gain1_db": 100,
              "crossover_low_cx_f": 15e-12, "crossover_low_hz": 6e6,
              "crossover_high_cx_f": 23e-12, "crossover_high_hz": 4e6,
              "ota1_slew_current_a": 100e-6, "y1_load_f": 0.7e-12, "int2_gain": 1.0,
              "sum_c1_f": 400e-15, "sum_c2_f": 200e-15, "latch_trip_v": 0.0, "ota1_offset_v": 0.0,
              "noise_low_cx_f": 2e-12, "noise_low_cycle_f": 0.4e-15,
              "noise_high_cx_f": 9e-12, "noise_high_cycle_f": 0.5e-15}
    values.update({f"capdac_bit{bit}_f": value for bit, value in enumerate(BITS)})
    values.update(changes)
    return values


def write_params(tmp_path, **changes):
    path = tmp_path / "model.params"
    Parameters(ideal_values(**changes), ["test"]).write(path)
    return path


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="no Icarus")


# --- measurements

def test_endpoint_inl_leaves_only_the_bow():
    inputs = [-80e-15, -40e-15, 0.0, 40e-15, 80e-15]
    for gain, bow in ((1.0, 0.1e-15), (2.0, -0.1e-15)):
        readings = [gain * value + 0.5e-15 for value in inputs]
        readings[2] += bow
        errors = endpoint_inl(inputs, readings)
        assert errors[2] == pytest.approx(bow, abs=1e-21)
        assert errors[0] == errors[-1] == pytest.approx(0.0, abs=1e-21)


def test_endpoint_inl_refuses_bad_input():
    with pytest.raises(MeasureError):
        endpoint_inl([0.0, 1.0], [0.0, 1.0])
    with pytest.raises(MeasureError):
        endpoint_inl([0.0, 1.0, 2.0], [0.0, 1.0])
    with pytest.raises(MeasureError):
        endpoint_inl([0.0, 1.0, 2.0], [0.0, math.nan, 2.0])
    with pytest.raises(MeasureError):
        endpoint_inl([1.0, 0.0, 1.0], [0.0, 0.0, 0.0])


def test_largest_magnitude_in_both_orders():
    assert largest_magnitude([0.1, -0.3]) == -0.3
    assert largest_magnitude([-0.3, 0.1]) == -0.3
    assert largest_magnitude([0.3, -0.1]) == 0.3
    assert largest_magnitude([-0.1, 0.3]) == 0.3
    with pytest.raises(MeasureError):
        largest_magnitude([])
    with pytest.raises(MeasureError):
        largest_magnitude([0.1, math.inf])


def test_residuals_keep_their_sign():
    # code 10 is 1.85 pF, so 1.87 pF leaves +20 fF and 1.83 pF leaves -20 fF
    found = residuals([1.87e-12, 1.83e-12], [10, 10], FIXED, BITS)
    assert found == pytest.approx([20e-15, -20e-15], abs=1e-21)
    with pytest.raises(MeasureError):
        residuals([1e-12], [], FIXED, BITS)
    with pytest.raises(MeasureError):
        residuals([1e-12], [256], FIXED, BITS)


def test_rms_deviation_is_about_the_mean():
    assert rms_deviation([0.0, 2.0]) == pytest.approx(1.0)
    assert rms_deviation([11.0, 9.0, 11.0, 9.0]) == pytest.approx(1.0)
    assert rms_deviation([1e-18, -1e-18]) == pytest.approx(1e-18)
    with pytest.raises(MeasureError):
        rms_deviation([1.0])
    with pytest.raises(MeasureError):
        rms_deviation([1.0, math.nan])


def test_rms_uncertainty_from_the_fourth_moment():
    # rms sqrt(5); m4 = 41 and m2^2 = 25, so sqrt(16 / 4) / (2 sqrt(5))
    assert rms_uncertainty([-3.0, -1.0, 1.0, 3.0]) == pytest.approx(1 / math.sqrt(5))
    assert rms_uncertainty([-3e-18, -1e-18, 1e-18, 3e-18]) == pytest.approx(1e-18 / math.sqrt(5))
    draw = random.Random(5)
    readings = [draw.gauss(0.0, 30e-18) for _ in range(4000)]
    expected = rms_deviation(readings) / math.sqrt(2 * len(readings))
    assert rms_uncertainty(readings) == pytest.approx(expected, rel=0.1)


def test_rms_uncertainty_refuses_bad_input():
    with pytest.raises(MeasureError):
        rms_uncertainty([1.0])
    with pytest.raises(MeasureError):
        rms_uncertainty([1.0, 1.0, 1.0])
    with pytest.raises(MeasureError):
        rms_uncertainty([1.0, math.inf, 2.0])


def test_slew_current_is_the_smaller_magnitude():
    assert slew_current(22.4e-6, -29.8e-6) == pytest.approx(22.4e-6)
    assert slew_current(29.8e-6, -22.4e-6) == pytest.approx(22.4e-6)
    assert slew_current(30e-6, -30e-6) == pytest.approx(30e-6)


@pytest.mark.parametrize("source, sink", [(-22.4e-6, 29.8e-6), (22.4e-6, 29.8e-6),
                                          (-22.4e-6, -29.8e-6), (0.0, -29.8e-6),
                                          (math.nan, -29.8e-6), (22.4e-6, -math.inf)])
def test_slew_current_refuses_a_wrong_sign_or_value(source, sink):
    with pytest.raises(MeasureError):
        slew_current(source, sink)


# --- parameter file

def test_parameter_file_round_trip(tmp_path):
    path = write_params(tmp_path)
    params = Parameters.read(path)
    assert params["cref_f"] == CREF
    assert params.notes == ["test"]
    assert params.code_for(5.5e-12) == round((5.5e-12 - FIXED) / UNIT)
    with pytest.raises(ParameterError):
        params["no_such_name"]


@pytest.mark.parametrize("text", ["cref_f\n", "cref_f 1e-13 2\n", "cref_f abc\n",
                                  "cref_f nan\n", "cref_f 1\ncref_f 2\n", "# nothing\n"])
def test_parameter_file_refuses_garbled_lines(tmp_path, text):
    path = tmp_path / "bad.params"
    path.write_text(text)
    with pytest.raises(ParameterError):
        Parameters.read(path)


def test_parameter_file_missing(tmp_path):
    with pytest.raises(ParameterError):
        Parameters.read(tmp_path / "absent.params")


# --- netlist helpers

NETLIST = """* test
.subckt int1 VDD VSS VCM SNS
XRF0 net1 VCM VSS sky130_fd_pr__res_high_po W=0.35 L=100 mult=1
XRF1 VCMF net1 VSS sky130_fd_pr__res_high_po W=0.35 L=100 mult=1
XRB TB VSS VSS sky130_fd_pr__res_high_po W=0.35 L=50 mult=1
XMINA FA VCMF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1 W=240 nf=24
XMINB FB SNS TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1 W=240 nf=24
.ends
.subckt int2 VDD VSS SUM
XCS CSR CSL sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XCI VG Y2 sky130_fd_pr__cap_mim_m3_1 W=14 L=7 MF=1
XC1 SUM C1B sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC2 SUM C2B sky130_fd_pr__cap_mim_m3_1 W=10 L=5 MF=1
CW1 SUM VSS 20f
.ends
"""


def test_vcm_filter_found_and_bypassed():
    assert vcm_resistors(NETLIST) == ["xrf0", "xrf1"]
    copy = bypass_filter(NETLIST)
    assert "XMINA FA vcm TAIL TAIL" in copy
    assert "XMINB FB SNS TAIL TAIL" in copy
    with pytest.raises(MeasureError):
        bypass_filter(NETLIST.replace("FA VCMF", "FA VBIAS"))


def test_vcm_variance_takes_the_source_and_the_filter():
    variances = {"onoise_rvcm": 1.0, "onoise_r.xint1.xrf0.rbody": 2.0,
                 "onoise_r.xint1.xrb.rbody": 4.0}
    assert vcm_variance(variances, ["xrf0"]) == 3.0
    with pytest.raises(MeasureError):
        vcm_variance({"onoise_r.xint1.xrf0.rbody": 2.0}, ["xrf0"])


def test_summing_branch_from_areas():
    branch = summing_branch(NETLIST, 2e-15)
    assert branch["int2_gain"] == pytest.approx(2.0)
    assert branch["sum_c1_f"] == pytest.approx(200e-15)
    assert branch["sum_c2_f"] == pytest.approx(100e-15)
    assert branch["sum_wire_f"] == pytest.approx(20e-15)
    with pytest.raises(MeasureError, match="c2b"):
        summing_branch(NETLIST.replace("XC2 SUM C2B", "XC2 SUM C3B"), 2e-15)
    with pytest.raises(MeasureError):
        summing_branch(NETLIST.replace(" W=10 L=5", ""), 2e-15)


def test_summing_branch_as_extracted():
    # Magic's names, C1 split in two squares, fringe to each plate and SUM's wiring to VSS
    extracted = NETLIST.split(".subckt int2")[0] + """.subckt int2 VDD VSS SUM
X5 vg y2 sky130_fd_pr__cap_mim_m3_1 l=7 w=14
X16 SUM c1b sky130_fd_pr__cap_mim_m3_1 l=10 w=5
X17 c1b SUM sky130_fd_pr__cap_mim_m3_1 l=10 w=5
X24 SUM c2b sky130_fd_pr__cap_mim_m3_1 l=5 w=10
X49 csr csl sky130_fd_pr__cap_mim_m3_1 l=14 w=14
C3 SUM c1b 30f
C4 c2b SUM 3f
C5 SUM VSS 7f
C6 SUM P1S 1f
C7 y2 VSS 70f
.ends
"""
    branch = summing_branch(extracted, 2e-15)
    assert branch["int2_gain"] == pytest.approx(2.0)
    assert branch["sum_c1_f"] == pytest.approx(230e-15)
    assert branch["sum_c2_f"] == pytest.approx(103e-15)
    assert branch["sum_wire_f"] == pytest.approx(8e-15)


# --- the model in Icarus

@needs_icarus
@pytest.mark.parametrize("offset", [40e-15, -40e-15])
def test_model_converts_cx_minus_cz(tmp_path, offset):
    path = write_params(tmp_path)
    code = 203
    cz = FIXED + code * UNIT
    bits = conversion_bits(path, cz + offset, code, 256, tmp_path)
    assert len(bits) == 256 and bits[0] == 0
    assert decimate(bits) * CREF == pytest.approx(offset, abs=0.05e-15)


@needs_icarus
def test_model_noise_spreads_conversions(tmp_path):
    path = write_params(tmp_path)
    code = 203
    cx = FIXED + code * UNIT
    quiet = conversion_bits(path, cx, code, 64, tmp_path)
    assert conversion_bits(path, cx, code, 64, tmp_path) == quiet
    noisy = [conversion_bits(path, cx, code, 64, tmp_path, seed=seed) for seed in (1, 2, 3)]
    assert any(bits != quiet for bits in noisy)
    assert conversion_bits(path, cx, code, 64, tmp_path, seed=2) == noisy[1]


@needs_icarus
def test_model_refuses_a_missing_parameter(tmp_path):
    values = ideal_values()
    del values["cref_f"]
    path = tmp_path / "short.params"
    Parameters(values).write(path)
    with pytest.raises(SystemExit):
        conversion_bits(path, 5e-12, 100, 8, tmp_path)


@needs_icarus
@pytest.mark.parametrize("cx", [2.0e-12, 5.5e-12, 9.0e-12])
def test_search_finds_the_nearest_code(tmp_path, cx):
    path = write_params(tmp_path)
    code = search_code(path, cx, tmp_path)
    assert abs(cx - (FIXED + code * UNIT)) <= 0.6 * UNIT


@needs_icarus
def test_model_needs_noise_figures_only_with_noise_on(tmp_path):
    values = ideal_values()
    for name in ("noise_low_cx_f", "noise_low_cycle_f", "noise_high_cx_f", "noise_high_cycle_f"):
        del values[name]
    path = tmp_path / "quiet.params"
    Parameters(values).write(path)
    code = 203
    assert len(conversion_bits(path, FIXED + code * UNIT, code, 8, tmp_path)) == 8
    with pytest.raises(SystemExit):
        conversion_bits(path, FIXED + code * UNIT, code, 8, tmp_path, seed=1)
