# ----------------------------------------------------------------------------
# test_ota_loop.py   the OTA's common-mode loops from half-loop and injection runs
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from odedrive import loop_gain, ota_loop

FREQUENCY = np.logspace(3, 9, 601)


def pole(p_hz):
    return 1 / (1 + 1j * FREQUENCY / p_hz)


def write(path, ratio):
    """An injection file whose -return/drive is ratio, as the bench writes it."""
    drive = np.exp(1j * np.linspace(0, 1, FREQUENCY.size))
    back = -ratio * drive
    np.savetxt(path, np.column_stack([FREQUENCY, drive.real, drive.imag, FREQUENCY, back.real, back.imag]))


def middlebrook(path_v, path_i, gain, impedance_ratio):
    write(path_v, gain * (1 + impedance_ratio) + impedance_ratio)
    write(path_i, gain * (1 + 1 / impedance_ratio) + 1 / impedance_ratio)


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_cmfb_gain_is_the_product_of_the_halves(tmp_path):
    forward = 1.3 * pole(30e6)
    backward = 4e3 * pole(1e3) * pole(20e6)
    write(tmp_path / "cm_f.txt", forward)
    write(tmp_path / "cm_b.txt", backward)
    frequency, gain = ota_loop.cmfb_gain(tmp_path / "cm_f.txt", tmp_path / "cm_b.txt")
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(gain, forward * backward)


def test_main_prints_cmfb_margin_and_outer_peak(tmp_path, capsys):
    cmfb = 1.3 * pole(30e6) * 4e3 * pole(1e3) * pole(20e6)
    write(tmp_path / "cm_f.txt", 1.3 * pole(30e6))
    write(tmp_path / "cm_b.txt", 4e3 * pole(1e3) * pole(20e6))
    outer = 0.2 * pole(50e3)
    middlebrook(tmp_path / "cmo_v.txt", tmp_path / "cmo_i.txt", outer, 0.4)
    ota_loop.main(["ota_loop", str(tmp_path)])
    figures = printed(capsys)
    unity, margin = loop_gain.crossover(FREQUENCY, cmfb)
    assert figures["cm_phase_margin_deg"] == pytest.approx(margin, abs=0.01)
    assert figures["cm_unity_mhz"] == pytest.approx(unity / 1e6, rel=1e-4)
    assert figures["cm_outer_peak_db"] == pytest.approx(20 * np.log10(0.2), abs=0.01)
    assert "cm_outer_phase_margin_deg" not in figures


def test_outer_loop_above_unity_gets_its_margin(tmp_path, capsys):
    write(tmp_path / "cm_f.txt", 1.3 * pole(30e6))
    write(tmp_path / "cm_b.txt", 4e3 * pole(1e3) * pole(20e6))
    outer = 30 * pole(1e4) * pole(5e6)
    middlebrook(tmp_path / "cmo_v.txt", tmp_path / "cmo_i.txt", outer, 2.0)
    ota_loop.main(["ota_loop", str(tmp_path)])
    figures = printed(capsys)
    assert figures["cm_outer_peak_db"] > 0
    assert figures["cm_outer_phase_margin_deg"] == pytest.approx(loop_gain.crossover(FREQUENCY, outer)[1], abs=0.01)


def test_positive_cmfb_loop_is_refused(tmp_path):
    write(tmp_path / "cm_f.txt", -1.3 * pole(30e6))
    write(tmp_path / "cm_b.txt", 4e3 * pole(1e3) * pole(20e6))
    write(tmp_path / "cmo_v.txt", 0.2 * pole(5e4))
    write(tmp_path / "cmo_i.txt", 0.2 * pole(5e4))
    with pytest.raises(loop_gain.LoopGainError, match="positive feedback"):
        ota_loop.main(["ota_loop", str(tmp_path)])
