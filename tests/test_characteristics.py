# ----------------------------------------------------------------------------
# test_characteristics.py   datasheet table from a sign-off run
# ----------------------------------------------------------------------------
import pytest

from odedrive import characteristics
from odedrive.waveform import WaveformError

MIN_ROW = {"name": "efficiency", "figure": "efficiency.efficiency_pct", "min": 85, "unit": "%"}
MAX_ROW = {"name": "supply_dc", "figure": "supply_dc.shift_mv", "max": 1.1, "unit": "mV"}
SIGMA_ROW = {"name": "offset", "figure": "offset.offset_mv", "min": -20, "max": 20, "statistic": "3sigma"}
MODEL_ROW = {"name": "thd_n", "figure": "model.thdn_pct", "max": 0.5, "unit": "%"}


def values(*items):
    return [(where, value, "schematic") for where, value in items]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_minimum_row_is_the_least(order):
    cells = characteristics.row_cells(MIN_ROW, values(("tt", 92.4), ("ff_hot", 89.1), ("ss_cold", 90.2))[::order])
    assert cells[2] == "92.4"
    assert cells[3] == "89.1 at ff_hot"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_maximum_row_is_the_greatest(order):
    cells = characteristics.row_cells(MAX_ROW, values(("tt", 0.34), ("ff_hot", 0.45))[::order])
    assert cells[3] == "0.45 at ff_hot"


@pytest.mark.parametrize("order", [1, -1])
def test_three_sigma_span(order):
    bounds = values(("tt, 3sigma of 20 samples", 8.1), ("tt, 3sigma of 20 samples", -6.2))[::order]
    assert characteristics.row_cells(SIGMA_ROW, bounds)[2] == "-6.2 to 8.1 (tt, 3sigma of 20 samples)"


def test_three_sigma_needs_two_bounds():
    with pytest.raises(WaveformError):
        characteristics.row_cells(SIGMA_ROW, values(("tt", 1.0)))


def test_model_rows_are_marked_model():
    assert characteristics.row_cells(MODEL_ROW, values(("tt", 0.1)))[4] == "model"


def test_row_without_values_says_so():
    assert characteristics.row_cells(MAX_ROW, [])[2] == "not run"


def test_garbled_values_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nsupply_dc,tt,half,mV,schematic\n")
    with pytest.raises(WaveformError):
        characteristics.read_values(tmp_path / "values.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(WaveformError):
        characteristics.read_values(tmp_path / "values.csv")


def test_markdown_table_has_a_line_a_row():
    rows = {"efficiency": values(("tt", 92.4), ("ff_hot", 89.1))}
    lines = characteristics.markdown([MIN_ROW, MAX_ROW], rows).splitlines()
    assert lines[2] == "| efficiency | 85 or more | 92.4 | 89.1 at ff_hot | schematic | % |"
    assert lines[3] == "| supply_dc | 1.1 or less | not run |  |  | mV |"
    assert len(lines) == 4


def test_markdown_needs_dash_as_out(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nefficiency,tt,92.4,%,schematic\n")
    with pytest.raises(SystemExit):
        characteristics.main(["--markdown", str(tmp_path / "values.csv"), "run", "out.md", "limits.toml"])

