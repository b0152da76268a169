# ----------------------------------------------------------------------------
# test_settling.py   start-up settling against an independent run
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from odedrive import settling
from odedrive.waveform import WaveformError

HEADER = "time v_source i_bias v_load"


def ramp_run(time, bias_tau=2e-6, load_tau=20e-6, final_bias=20e-6, final_load=0.727):
    source = np.clip(time / 10e-6, 0, 1) * 1.8
    up = np.clip(time - 10e-6, 0, None)
    bias = final_bias * (1 - np.exp(-up / bias_tau))
    load = final_load * (1 - np.exp(-up / load_tau))
    return np.column_stack([time, source, bias, load])


def reference_run(final_bias=20e-6, final_load=0.727):
    time = np.linspace(0, 30 / 450e3, 3001)
    return np.column_stack([time, np.full_like(time, 1.8), np.full_like(time, final_bias), np.full_like(time, final_load)])


def run(tmp_path, ramp, reference):
    for name, rows in (("ramp.txt", ramp), ("reference.txt", reference)):
        np.savetxt(tmp_path / name, rows, header=HEADER, comments="")
    settling.main(["--dir", str(tmp_path), "--vdd", "1.8"])


def test_known_time_constants(tmp_path, capsys):
    time = np.linspace(0, 200e-6, 200001)
    run(tmp_path, ramp_run(time), reference_run())
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # from 90% supply at 9 us: 1 us of ramp left, then 3 and 4.6 time constants
    assert float(printed["bias_settle_us"]) == pytest.approx(1 + 2 * np.log(20), rel=0.02)
    assert float(printed["output_settle_us"]) == pytest.approx(1 + 20 * np.log(100) + 1.1, rel=0.03)


def test_dead_block_fails_against_reference(tmp_path):
    time = np.linspace(0, 200e-6, 20001)
    dead = ramp_run(time)
    dead[:, 2] = 1e-12
    with pytest.raises(WaveformError, match="not within"):
        run(tmp_path, dead, reference_run())


def test_late_excursion_counts():
    time = np.linspace(0, 100e-6, 10001)
    values = np.ones_like(time)
    values[:100] = 0
    values[6000] = 2
    assert settling.settle_time(time, values, 1.0, 0.05, 0) == pytest.approx(time[6001])
    values[6000] = 1
    values[3000] = 2
    assert settling.settle_time(time, values, 1.0, 0.05, 0) == pytest.approx(time[3001])


def test_missing_reference_fails(tmp_path):
    time = np.linspace(0, 200e-6, 2001)
    np.savetxt(tmp_path / "ramp.txt", ramp_run(time), header=HEADER, comments="")
    with pytest.raises(WaveformError):
        settling.main(["--dir", str(tmp_path), "--vdd", "1.8"])
