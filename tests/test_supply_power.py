# ----------------------------------------------------------------------------
# test_supply_power.py   energy balance over whole periods
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from odedrive import supply_power
from odedrive.waveform import WaveformError

PERIOD = 1 / 450e3
HEADER = "time p_supply il_p il_n vc_p vc_n v_load"


def ringing_table(power, load_volts=0.8, ring_amps=3e-3, ring_volts=0.2):
    """A supply at constant power plus the power that a 28 kHz ring stores."""
    time = np.linspace(0, 20 * PERIOD, 20001)
    omega = 2 * np.pi * 28e3
    il_p = 25e-3 + ring_amps * np.sin(omega * time)
    il_n = -25e-3 + ring_amps * np.sin(omega * time)
    vc_p = 1.3 + ring_volts * np.sin(omega * time)
    vc_n = 0.5 + ring_volts * np.sin(omega * time)
    stored_rate = (supply_power.FILTER_INDUCTANCE * (il_p + il_n) * ring_amps
                   + supply_power.FILTER_CAPACITANCE * (vc_p + vc_n) * ring_volts) * omega * np.cos(omega * time)
    v_load = np.full_like(time, load_volts)
    return np.column_stack([time, power + stored_rate, il_p, il_n, vc_p, vc_n, v_load])


def write(path, rows, header=HEADER):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")
    return path


def test_ring_is_taken_out(tmp_path, capsys):
    write(tmp_path / "power.txt", ringing_table(25e-3))
    supply_power.main(["--dir", str(tmp_path), "--periods", "10", "--efficiency"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["power_mw"]) == pytest.approx(25.0, rel=1e-3)
    assert abs(float(printed["stored_correction_mw"])) > 1.0
    assert float(printed["load_power_mw"]) == pytest.approx(20.0, rel=1e-4)
    assert float(printed["efficiency_pct"]) == pytest.approx(80.0, rel=1e-3)


def test_correction_sign(tmp_path):
    rows = ringing_table(25e-3)
    table = {name: rows[:, i] for i, name in enumerate(HEADER.split())}
    start, stop = 10 * PERIOD, 20 * PERIOD
    power, correction, _ = supply_power.balance(table, start, stop)
    plain = np.mean(rows[(rows[:, 0] >= start), 1])
    assert power == pytest.approx(plain - correction, rel=1e-3)
    assert power == pytest.approx(25e-3, rel=1e-3)


def test_window_longer_than_run_fails(tmp_path):
    write(tmp_path / "power.txt", ringing_table(25e-3))
    with pytest.raises(WaveformError):
        supply_power.main(["--dir", str(tmp_path), "--periods", "30"])


def test_missing_column_fails(tmp_path):
    rows = ringing_table(25e-3)[:, :6]
    write(tmp_path / "power.txt", rows, header="time p_supply il_p il_n vc_p vc_n")
    with pytest.raises(WaveformError, match="v_load"):
        supply_power.main(["--dir", str(tmp_path), "--periods", "10"])


def test_garbled_or_missing_file_fails(tmp_path):
    (tmp_path / "power.txt").write_text(HEADER + "\n1 2 3 x 5 6 7\n")
    with pytest.raises(WaveformError):
        supply_power.main(["--dir", str(tmp_path), "--periods", "1"])
    with pytest.raises(WaveformError):
        supply_power.main(["--dir", str(tmp_path / "none"), "--periods", "1"])
