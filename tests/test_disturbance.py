# ----------------------------------------------------------------------------
# test_disturbance.py   steps, overload and clock-loss figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from odedrive import disturbance
from odedrive.waveform import WaveformError

TIME = np.arange(0, 160e-6, 10e-9)
EVENT = 41e-6


def pulse(start, width, height):
    return np.where((TIME >= start) & (TIME < start + width), height, 0.0)


def write(tmp_path, columns):
    names = " ".join(["time"] + list(columns))
    np.savetxt(tmp_path / "load.txt", np.column_stack([TIME] + list(columns.values())), header=names, comments="")


def figures(tmp_path, capsys, *argv):
    disturbance.main(["--dir", str(tmp_path), "--vdd", "1.8", *argv])
    lines = capsys.readouterr().out.split("\n")
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def test_step_level_peak_and_settle(tmp_path, capsys):
    write(tmp_path, {"v_load": 0.727 + pulse(EVENT, 10e-6, 0.05)})
    result = figures(tmp_path, capsys, "--event", str(EVENT))
    assert result["level_1_v"] == pytest.approx(0.727, abs=1e-6)
    assert result["peak_1_mv"] == pytest.approx(50, abs=0.1)
    # the period average leaves the band 0.855 periods after the pulse ends
    assert result["settle_1_us"] == pytest.approx(10 + 0.855 * 1e6 / 450e3, abs=0.1)


@pytest.mark.parametrize("first, second", [(0.03, -0.05), (-0.05, 0.03)])
def test_peak_is_the_larger_departure_either_way(tmp_path, capsys, first, second):
    wave = 0.727 + pulse(EVENT, 5e-6, first) + pulse(EVENT + 10e-6, 5e-6, second)
    write(tmp_path, {"v_load": wave})
    assert figures(tmp_path, capsys, "--event", str(EVENT))["peak_1_mv"] == pytest.approx(50, abs=0.1)


def test_two_events_are_judged_apart(tmp_path, capsys):
    wave = 0.727 + pulse(EVENT, 4e-6, 0.02) + pulse(101e-6, 8e-6, -0.04)
    write(tmp_path, {"v_load": wave})
    result = figures(tmp_path, capsys, "--event", "101e-6", "--event", str(EVENT))
    assert result["peak_1_mv"] == pytest.approx(20, abs=0.1)
    assert result["peak_2_mv"] == pytest.approx(40, abs=0.1)
    assert result["settle_2_us"] > result["settle_1_us"] + 3


def test_burst_level_and_recovery(tmp_path, capsys):
    write(tmp_path, {"v_load": 0.727 + pulse(41e-6, 70e-6, 0.7)})
    result = figures(tmp_path, capsys, "--burst", "41e-6", "101e-6")
    assert result["burst_v"] == pytest.approx(1.427, abs=1e-6)
    assert result["level_v"] == pytest.approx(0.727, abs=1e-6)
    # back in the band 0.99 periods after the burst ends at 111 us
    assert result["recovery_us"] == pytest.approx(10 + 0.99 * 1e6 / 450e3, abs=0.1)


def test_departure_inside_the_band_settles_at_once(tmp_path, capsys):
    write(tmp_path, {"v_load": 0.727 + pulse(EVENT, 10e-6, 0.005)})
    result = figures(tmp_path, capsys, "--event", str(EVENT))
    assert result["peak_1_mv"] == pytest.approx(5, abs=0.01)
    assert result["settle_1_us"] == 0


def test_clock_loss_counts_edges_after_the_stop(tmp_path, capsys):
    square = np.where(((TIME - 0.25e-6) % 2e-6) < 1e-6, 1.8, 0.0)
    outp = np.where(TIME < 150e-6, square, 0.0)
    write(tmp_path, {"v_load": np.full_like(TIME, 0.5), "v(outp)": outp, "v(outn)": square, "v(xdut.tri)": np.full_like(TIME, 0.3)})
    result = figures(tmp_path, capsys, "--stop", "40e-6")
    assert result["outn_edges_last_20us"] == 20
    assert result["outp_edges_last_20us"] == 10
    assert result["stopped_v"] == pytest.approx(0.5)
    assert result["tri_final_v"] == pytest.approx(0.3)


def test_never_settling_fails(tmp_path, capsys):
    write(tmp_path, {"v_load": 0.727 + np.where(TIME >= EVENT, 0.05, 0.0)})
    with pytest.raises(WaveformError):
        figures(tmp_path, capsys, "--event", str(EVENT))


def test_missing_column_fails(tmp_path, capsys):
    write(tmp_path, {"v_load": np.full_like(TIME, 0.5)})
    with pytest.raises(WaveformError):
        figures(tmp_path, capsys, "--stop", "40e-6")


def test_garbled_file_fails(tmp_path, capsys):
    (tmp_path / "load.txt").write_text("time v_load\n0 0.7\n1e-6 not-a-number\n")
    with pytest.raises(WaveformError):
        figures(tmp_path, capsys, "--event", str(EVENT))


def test_nothing_to_measure_fails(tmp_path, capsys):
    write(tmp_path, {"v_load": np.full_like(TIME, 0.5)})
    with pytest.raises(WaveformError):
        figures(tmp_path, capsys)
