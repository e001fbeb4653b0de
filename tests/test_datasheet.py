import importlib.util
import subprocess
import sys
from pathlib import Path

import matplotlib.image
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
sys.modules["datasheet"] = datasheet
SPEC.loader.exec_module(datasheet)

from ilocap.decimator import decimate  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
Point, Entry, DatasheetError = datasheet.Point, datasheet.Entry, datasheet.DatasheetError


def entries(pairs):
    return [Entry(Point(corner, (), sample), value) for corner, sample, value in pairs]


# Run points

def test_where_and_folder_names_agree():
    expected = Point("tt", (("cx", 2e-12),), 1)
    assert datasheet.parse_where("tt cx=2e-12 sample 1", CORNERS, "x") == expected
    assert datasheet.parse_folder("tt_cx_2e-12_sample_1", CORNERS) == expected
    assert datasheet.parse_folder("ss_cold", CORNERS) == Point("ss_cold")
    assert datasheet.parse_folder("ff_hot_fclk_2000000.0", CORNERS) == \
        Point("ff_hot", (("fclk", 2e6),))
    assert datasheet.parse_folder("ss_cold_sample_3", CORNERS) == Point("ss_cold", (), 3)
    assert datasheet.parse_folder("table", CORNERS) is None
    assert datasheet.parse_folder("tt_cx", CORNERS) is None


def test_statistic_of_samples():
    point = datasheet.parse_where("tt, 3sigma of 10 samples", CORNERS, "x")
    assert point == Point("tt", (), None, "3sigma of 10 samples")
    assert point.label() == "tt, 3sigma of 10 samples"


@pytest.mark.parametrize("where", ["", "typical", "tt cx", "tt cx=two", "tt sample x",
                                   "tt cx=nan", "tt, 3sigma", "tt, median of 10 samples",
                                   ", 3sigma of 10 samples"])
def test_garbled_where_fails(where):
    with pytest.raises(DatasheetError, match="values.csv:7"):
        datasheet.parse_where(where, CORNERS, "values.csv:7")


# Files

def test_values_read_by_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "residual,tt cx=2e-12,3.08,fF,schematic\n"
                    "residual,ss_cold cx=2e-12,-14.3,fF,schematic\n"
                    "idd,tt,260.8,uA,schematic\n")
    values = datasheet.read_values(path, CORNERS)
    assert [entry.value for entry in values["residual"]] == [3.08, -14.3]
    assert values["idd"][0].point == Point("tt")


@pytest.mark.parametrize("text", [
    "row,where,value\nidd,tt,1\n",
    "row,where,value,unit,netlist\nidd,tt,abc,uA,schematic\n",
    "row,where,value,unit,netlist\nidd,tt,1,uA\n",
    "row,where,value,unit,netlist\nidd,slow,1,uA,schematic\n",
])
def test_garbled_values_fail_naming_the_file(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError, match="values.csv"):
        datasheet.read_values(path, CORNERS)


def test_missing_file_is_named(tmp_path):
    with pytest.raises(DatasheetError, match="missing .*values.csv"):
        datasheet.read_values(tmp_path / "values.csv", CORNERS)


def test_figures_among_other_lines(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("note: estimate\ncx 2 pF code 14: gain 74.89 dB\n"
                    "cref_ff = 167.9206\n    6.5%  onoise_r\nerr_pct = -0.0789\n")
    assert datasheet.read_figures(path) == {"cref_ff": 167.9206, "err_pct": -0.0789}


@pytest.mark.parametrize("text", ["cref_ff = 1p\n", "cref_ff = 1\ncref_ff = 2\n",
                                  "cref_ff = inf\n"])
def test_garbled_figures_fail(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(DatasheetError, match="command.log:"):
        datasheet.read_figures(path)


def test_columns_with_words_after_the_header(tmp_path):
    path = tmp_path / "model_inl.txt"
    path.write_text("# input_ff reading_ff inl_ff about code 203, noise off\n"
                    "-80 -79.98 0.0\n0 0.01 -0.02\n")
    columns = datasheet.read_columns(path, ["inl_ff", "input_ff"])
    assert columns == {"inl_ff": [0.0, -0.02], "input_ff": [-80.0, 0.0]}
    path.write_text("# input_ff reading_ff inl_ff\n-80 -79.98 0.0\n0 0.01\n")
    with pytest.raises(DatasheetError, match="model_inl.txt:3"):
        datasheet.read_columns(path, ["inl_ff"])
    with pytest.raises(DatasheetError, match="no column resid_ff"):
        datasheet.read_columns(path, ["resid_ff"])


def test_bit_pairs(tmp_path):
    path = tmp_path / "bits_9p.txt"
    path.write_text("# d_n\n0 0\n1 0\n0 1\n")
    assert datasheet.read_bit_pairs(path) == ([0, 1, 0], [0, 0, 1])
    path.write_text("# d_n\n0 0\n1 2\n")
    with pytest.raises(DatasheetError, match="bits_9p.txt:3"):
        datasheet.read_bit_pairs(path)


# Minimum, typical and maximum

def test_summary_in_either_order():
    pairs = [("tt", None, 3.0), ("ss_cold", None, -5.0), ("ff_hot", None, 7.0)]
    assert datasheet.summary(entries(pairs)) == (-5.0, 3.0, 7.0)
    assert datasheet.summary(entries(list(reversed(pairs)))) == (-5.0, 3.0, 7.0)


def test_summary_samples_widen_but_are_not_typical():
    pairs = [("tt", 1, 9.0), ("tt", None, 2.0), ("ss_cold", None, 4.0), ("tt", 2, -1.0)]
    assert datasheet.summary(entries(pairs)) == (-1.0, 2.0, 9.0)


def test_summary_missing_corner():
    low, typical, high = datasheet.summary(entries([("ss_cold", None, 4.0),
                                                    ("ff_hot", None, 6.0)]))
    assert (low, typical, high) == (4.0, None, 6.0)
    assert datasheet.number(typical, 1, False) == "not measured"
    assert datasheet.summary([]) == (None, None, None)


def test_two_typical_figures_fail():
    with pytest.raises(DatasheetError, match="more than one typical"):
        datasheet.summary(entries([("tt", None, 1.0), ("tt", None, 2.0)]))


def test_number_format():
    assert datasheet.number(0.0873, 3, True) == "+0.087"
    assert datasheet.number(-0.0789, 3, True) == "-0.079"
    assert datasheet.number(-0.0001, 2, True) == "0.00"
    assert datasheet.number(260.81, 1, False) == "260.8"


def test_energy_per_conversion():
    # 260.81 uA at 1.8 V for 256 us
    assert datasheet.energy_nj(260.81, 1.8) == pytest.approx(120.18, abs=0.01)


def test_limits_and_misses():
    window = datasheet.Limit("step", -1, 1, False, None)
    assert window.text() == "within ±1"
    assert window.misses(entries([("tt", None, 0.5), ("ss_cold", None, -1.2)]))
    assert not window.misses(entries([("tt", None, 0.5), ("ss_cold", None, -0.9)]))
    current = datasheet.Limit("idd", None, 360, False, ("tt",))
    assert current.text() == "at most 360 at tt"
    assert not current.misses(entries([("tt", None, 300.0), ("ff_hot", None, 400.0)]))
    assert current.misses(entries([("tt", None, 361.0)]))
    assert datasheet.Limit("noise_25af", None, 25, True, None).text() == "stretch at most 25"
    assert datasheet.Limit("gain", 70, None, False, None).text() == "at least 70"


# A whole run

def make_run(build: Path) -> None:
    """tt and ss_cold of the step bench, ff_hot failed at 2 MHz, loop1 at two corners."""
    spec = build / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "ota1_gain,ss_cold,73.6,dB,schematic\n"
                                     "ota1_gain,tt,74.9,dB,schematic\n")
    low = [0, 1, 1, 0, 1, 0, 0, 1, 1, 0]
    high = [0, 1, 1, 1, 1, 0, 1, 1, 1, 0]
    for corner, error, vdd in (("tt", -0.08, 1.8), ("ss_cold", 0.54, 1.62)):
        folder = spec / "step" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            f"cref_ff = 168.0\ncode_9p = 203\nx_low_9p = {decimate(low):.6f}\n"
            f"x_high_9p = {decimate(high):.6f}\nerr_2p_pct = 0.09\nerr_9p_pct = {error}\n"
            "err_pct = 0.09\nidd_ua = 260.81\n")
        (folder / "header.spice").write_text(f"* {corner}\n.param vdd={vdd}\n")
        (folder / "cells.spice").write_text("* The cells of bench step\n"
                                            "* int1, extracted by Magic\n* int2\n")
        (folder / "bits_9p.txt").write_text(
            "# d_n\n" + "".join(f"{a} {b}\n" for a, b in zip(low, high)))
    failed = spec / "step" / "ff_hot_fclk_2000000.0"
    failed.mkdir()
    (failed / "command.log").write_text("Traceback (most recent call last):\nMeasureError\n")
    for corner in ("tt", "ss_cold"):
        folder = spec / "loop1" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("gain_db = 74.9\n")
        (folder / "cells.spice").write_text("* int1\n* int2\n")


def make_doc(doc: Path) -> Path:
    doc.mkdir()
    sheet = doc / "datasheet.rst"
    sheet.write_text("Title\n=====\n\n.. characteristics start\nstale table\n"
                     ".. characteristics end\n\nPlots\n")
    return sheet


def test_whole_run(tmp_path):
    make_run(tmp_path / "build")
    sheet = make_doc(tmp_path / "doc")
    datasheet.generate(tmp_path / "build", "run 42", tmp_path / "doc")
    text = sheet.read_text()
    assert text.startswith("Title\n") and text.endswith("\nPlots\n")
    assert "stale" not in text and "come from run 42." in text
    table = text[text.index("Reference capacitance"):]
    cref, step_9p = table.split("   * - ")[0], table.split("   * - ")[2]
    assert "not run at ff_hot" in cref and "- 168.0" in cref
    assert "- -0.080\n     - -0.080\n     - +0.540" in step_9p
    assert "OTA1 DC gain" in text and "- schematic" in text
    assert "transistors, int1 extracted" in cref
    two_mhz = table[table.index("Step error, CLK 2 MHz"):]
    assert two_mhz.startswith("Step error, CLK 2 MHz\n     - worse of 2.00 and 9.00 pF "
                               "(ff_hot gave no figure)\n     - not measured")
    inl = table[table.index("   * - INL"):]
    assert "- not measured\n     - not measured\n     - not measured" in inl
    energy = table[table.index("Energy per conversion"):]
    assert "- 120.2\n     - 120.2\n     - 120.2\n     - nJ" in energy
    for name in ("step_bitstream", "inl", "noise", "residual", "capdac_steps"):
        height, width = matplotlib.image.imread(tmp_path / "doc" / f"{name}.png").shape[:2]
        assert (width, height) == (700, 450)
        assert (tmp_path / "doc" / f"{name}.png").stat().st_size < 100_000


def test_bits_that_do_not_match_the_log_fail(tmp_path):
    make_run(tmp_path / "build")
    make_doc(tmp_path / "doc")
    bits = tmp_path / "build" / "spec" / "step" / "tt" / "bits_9p.txt"
    bits.write_text(bits.read_text().replace("1 1\n", "0 1\n", 1))
    with pytest.raises(DatasheetError, match="bits_9p.txt does not decimate"):
        datasheet.generate(tmp_path / "build", "run 42", tmp_path / "doc")


def test_log_without_a_needed_figure_fails(tmp_path):
    make_run(tmp_path / "build")
    make_doc(tmp_path / "doc")
    log = tmp_path / "build" / "spec" / "step" / "ss_cold" / "command.log"
    log.write_text(log.read_text().replace("idd_ua", "idd"))
    with pytest.raises(DatasheetError, match="ss_cold/command.log has figures but no idd_ua"):
        datasheet.generate(tmp_path / "build", "run 42", tmp_path / "doc")


def test_run_folder_without_log_fails(tmp_path):
    make_run(tmp_path / "build")
    make_doc(tmp_path / "doc")
    (tmp_path / "build" / "spec" / "loop1" / "ss_cold" / "command.log").unlink()
    with pytest.raises(DatasheetError, match="loop1/ss_cold/command.log"):
        datasheet.generate(tmp_path / "build", "run 42", tmp_path / "doc")


def test_datasheet_without_markers_fails_before_any_plot(tmp_path):
    make_run(tmp_path / "build")
    make_doc(tmp_path / "doc").write_text("Title\n=====\n\n.. characteristics start\n")
    with pytest.raises(DatasheetError, match="datasheet.rst must hold"):
        datasheet.generate(tmp_path / "build", "run 42", tmp_path / "doc")
    assert not (tmp_path / "doc" / "inl.png").exists()


def test_command_line_names_the_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "datasheet.py"),
                             str(tmp_path / "nothing"), "run 42"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert str(tmp_path / "nothing" / "spec" / "values.csv") in result.stderr


def test_figures_of_a_bench_that_left_no_folder_fail(tmp_path):
    make_run(tmp_path / "build")
    make_doc(tmp_path / "doc")
    values = tmp_path / "build" / "spec" / "values.csv"
    values.write_text(values.read_text() + "quant_resolve,tt,7.4,ns,schematic\n")
    with pytest.raises(DatasheetError, match="no folder of bench quant ran"):
        datasheet.generate(tmp_path / "build", "run 42", tmp_path / "doc")
