# ----------------------------------------------------------------------------
# test_model_check.py   the model against the transistors
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from odedrive import duty_bench
from odedrive.model import check, fit, runs, spectrum

from odedrive.waveform import WaveformError


def fake_tone_run(load, stop):
    """A simulate() that writes tone.txt with load(time) up to stop."""
    def simulate(name, text, folder):
        assert name == "model_tone" and ".param tone_hz=2000" in text
        time = np.linspace(0, stop, 200001)
        np.savetxt(folder / "tone.txt", np.column_stack([time, load(time)]), header="time v_load", comments="")
        return 1.0
    return simulate


def setup(folder):
    return {"header": folder / "h.spice", "netlist": folder / "n.spice", "folder": folder, "vdd": 1.8}


def test_transistor_thd_of_a_known_tone(tmp_path, monkeypatch):
    # a settling tail before the last cycle must not count
    def load(time):
        phase = 2 * np.pi * 2e3 * time
        return 0.8 * np.sin(phase) + 0.004 * np.sin(3 * phase) + 0.05 * np.exp(-time / 10e-6)
    monkeypatch.setattr(duty_bench, "simulate", fake_tone_run(load, 600e-6))
    assert check.transistor_thd(setup(tmp_path), 0.275) == pytest.approx(0.5, rel=1e-3)


def test_tone_peak_from_the_resistor_unit():
    # Rf is three units and Rin one unit and the 100 ohm source; the DCR
    # divider takes 32/33 of the rest
    peak = check.tone_peak({"rin_kohm": 200.0})
    assert peak == pytest.approx(0.8 / (600e3 / 200.1e3 * 32 / 33), rel=1e-9)


def test_tone_run_shorter_than_a_cycle_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(duty_bench, "simulate", fake_tone_run(lambda time: np.sin(2 * np.pi * 2e3 * time), 400e-6))
    with pytest.raises(WaveformError, match="shorter"):
        check.transistor_thd(setup(tmp_path), 0.275)


@pytest.mark.parametrize("model, transistor, expected", [(0.2, 0.1, 6.0206), (0.1, 0.2, -6.0206)])
def test_ratio_in_both_orders(model, transistor, expected):
    assert runs.ratio_db(model, transistor) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("transistor", [0.0, float("nan"), -0.1])
def test_ratio_without_a_figure_fails(transistor):
    with pytest.raises(spectrum.SpectrumError):
        runs.ratio_db(0.1, transistor)


def test_command_with_a_failed_block_run_fails(tmp_path, monkeypatch):
    script = tmp_path / "fake_ngspice"
    # integrator_parts reads, so the tone run starts beside a failing ota_ac
    script.write_text("#!/bin/sh\necho 'rin_kohm = 200'\necho 'cint_pf = 20'\necho 'rf_lag_ns = 17'\n")
    script.chmod(0o755)
    monkeypatch.setattr(duty_bench, "SIMULATOR", str(script))
    environment = {"SIGNOFF_HEADER": str(tmp_path / "h.spice"), "SIGNOFF_NETLIST": str(tmp_path / "n.spice"),
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}
    with pytest.raises(fit.FitError, match="a0_db"):
        check.main(environment)
