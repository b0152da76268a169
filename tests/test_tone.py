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
    assert tone.amplitude(time, values, 10e3, 0, 200e-6) == pytest.approx(2e-3, rel=1e-3)


def test_rejection_printed(tmp_path, capsys):
    time = np.linspace(0, 300e-6, 60001)
    source = 1.8 + 0.05 * np.sin(2 * np.pi * 10e3 * time)
    load = 0.727 + 0.5e-3 * np.cos(2 * np.pi * 10e3 * time)
    np.savetxt(tmp_path / "ripple.txt", np.column_stack([time, source, load]), header="time v_source v_load", comments="")
    tone.main(["--dir", str(tmp_path), "--frequency", "10e3", "--cycles", "2"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rejection_db"]) == pytest.approx(40.0, abs=0.01)
    assert float(printed["load_mv"]) == pytest.approx(0.5, rel=1e-3)


def test_partial_cycles_fail():
    time = np.linspace(0, 150e-6, 1001)
    with pytest.raises(WaveformError, match="whole number"):
        tone.amplitude(time, np.sin(2 * np.pi * 10e3 * time), 10e3, 0, 150e-6)


def test_short_or_garbled_table_fails(tmp_path):
    time = np.linspace(0, 100e-6, 1001)
    path = tmp_path / "ripple.txt"
    np.savetxt(path, np.column_stack([time, time, time]), header="time v_source v_load", comments="")
    with pytest.raises(WaveformError, match="shorter"):
        tone.main(["--dir", str(tmp_path), "--frequency", "10e3", "--cycles", "2"])
    path.write_text("time v_source\n0 1\n1 2\n")
    with pytest.raises(WaveformError, match="v_load"):
        tone.main(["--dir", str(tmp_path), "--frequency", "10e3", "--cycles", "1"])
