# ----------------------------------------------------------------------------
# test_tone.py   one frequency's part of a waveform
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from odedrive import tone
from odedrive.waveform import WaveformError


def uneven_time(stop, count=40001, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def test_known_amplitude_beside_switching_ripple():
    time = uneven_time(200e-6)
    values = 0.727 + 2e-3 * np.sin(2 * np.pi * 10e3 * time + 0.4) + 5e-3 * np.sin(2 * np.pi * 450e3 * time)
    assert abs(tone.phasor(time, values, 10e3, 0, 200e-6)) == pytest.approx(2e-3, rel=1e-3)


def write_pair(folder, time, load, inverted_load, source_peak=0.05):
    header = "time v_source v_load"
    for name, sign, values in (("ripple.txt", 1, load), ("ripple_inverted.txt", -1, inverted_load)):
        source = 1.8 + sign * source_peak * np.sin(2 * np.pi * 10e3 * time)
        np.savetxt(folder / name, np.column_stack([time, source, values]), header=header, comments="")


def test_rejection_printed_from_the_pair(tmp_path, capsys):
    # the settling tail is the same in both runs and must not count
    time = np.linspace(0, 300e-6, 60001)
    tail = 2e-3 * np.exp(-time / 60e-6)
    ripple = 0.5e-3 * np.cos(2 * np.pi * 10e3 * time)
    write_pair(tmp_path, time, 0.727 + tail + ripple, 0.727 + tail - ripple)
    tone.main(["--dir", str(tmp_path), "--frequency", "10e3", "--cycles", "2"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rejection_db"]) == pytest.approx(40.0, abs=0.01)
    assert float(printed["load_mv"]) == pytest.approx(0.5, rel=1e-3)
    assert float(printed["floor_mv"]) > 0.01


def test_ripple_that_follows_the_source_reads_the_same_either_way(tmp_path):
    time = np.linspace(0, 200e-6, 40001)
    write_pair(tmp_path, time, 0.727 + 1e-3 * np.sin(2 * np.pi * 10e3 * time), 0.727 - 1e-3 * np.sin(2 * np.pi * 10e3 * time))
    assert tone.rejection(tmp_path, 10e3, 1)[3] == pytest.approx(20 * np.log10(50), abs=1e-3)
    write_pair(tmp_path, time, 0.727 + 1e-3 * np.sin(2 * np.pi * 10e3 * time), 0.727 + 1e-3 * np.sin(2 * np.pi * 10e3 * time))
    with pytest.raises(WaveformError, match="no tone"):
        tone.rejection(tmp_path, 10e3, 1)


def test_partial_cycles_fail():
    time = np.linspace(0, 150e-6, 1001)
    with pytest.raises(WaveformError, match="whole number"):
        tone.phasor(time, np.sin(2 * np.pi * 10e3 * time), 10e3, 0, 150e-6)


def test_short_garbled_or_missing_table_fails(tmp_path):
    time = np.linspace(0, 100e-6, 1001)
    write_pair(tmp_path, time, time, time)
    with pytest.raises(WaveformError, match="shorter"):
        tone.main(["--dir", str(tmp_path), "--frequency", "10e3", "--cycles", "2"])
    (tmp_path / "ripple.txt").write_text("time v_source\n0 1\n1 2\n")
    with pytest.raises(WaveformError, match="v_load"):
        tone.main(["--dir", str(tmp_path), "--frequency", "10e3", "--cycles", "1"])
    write_pair(tmp_path, time, time, time)
    (tmp_path / "ripple_inverted.txt").unlink()
    with pytest.raises(WaveformError, match="ripple_inverted"):
        tone.main(["--dir", str(tmp_path), "--frequency", "10e3", "--cycles", "1"])
