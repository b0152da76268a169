# ----------------------------------------------------------------------------
# test_curves.py   datasheet curves from bench runs and the report
# ----------------------------------------------------------------------------
import pytest

from odedrive import curves
from odedrive.waveform import WaveformError


def test_garbled_figure_fails(tmp_path):
    for name in ("a", "b"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "post.log").write_text("load_power_mw = 20\nefficiency_pct = eighty\n")
    with pytest.raises(WaveformError):
        curves.efficiency(tmp_path / "out.png", [tmp_path / "a", tmp_path / "b"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(WaveformError):
        curves.efficiency(tmp_path / "out.png", [tmp_path / "a", tmp_path / "b"])


def test_missing_figure_fails(tmp_path):
    for name in ("a", "b"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "post.log").write_text("power_mw = 23.1\n")
    with pytest.raises(WaveformError):
        curves.efficiency(tmp_path / "out.png", [tmp_path / "a", tmp_path / "b"])


def test_efficiency_curve_is_drawn(tmp_path):
    for name, power, value in (("a", 5.0, 80.0), ("b", 20.0, 91.0)):
        (tmp_path / name).mkdir()
        (tmp_path / name / "post.log").write_text(f"load_power_mw = {power}\nefficiency_pct = {value}\n")
    curves.efficiency(tmp_path / "out.png", [tmp_path / "b", tmp_path / "a"])
    assert (tmp_path / "out.png").stat().st_size > 1000


def test_duty_codes_need_values(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,2.9,V/V,schematic\n")
    with pytest.raises(WaveformError):
        curves.duty_codes(tmp_path / "values.csv", tmp_path / "out.png")


def test_duty_codes_unknown_corner_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nduty_code_a,fast vin=0,0.01,%,schematic\n")
    with pytest.raises(WaveformError):
        curves.duty_codes(tmp_path / "values.csv", tmp_path / "out.png")


def test_thd_sweep_is_drawn(tmp_path):
    curves.thd_sweep([("1 mW", [20, 2e4], [0.1, 0.01]), ("20 mW", [20, 2e4], [0.2, float("nan")])], tmp_path / "out.png")
    assert (tmp_path / "out.png").read_bytes().startswith(b"\x89PNG\r\n\x1a\n")


def test_thd_sweep_of_unequal_lengths_fails(tmp_path):
    with pytest.raises(WaveformError):
        curves.thd_sweep([("1 mW", [20, 100, 2e4], [0.1, 0.01])], tmp_path / "out.png")


def test_thd_sweep_without_series_fails(tmp_path):
    with pytest.raises(WaveformError):
        curves.thd_sweep([], tmp_path / "out.png")

