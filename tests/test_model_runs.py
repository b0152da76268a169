# ----------------------------------------------------------------------------
# test_model_runs.py   figures of the model runs from known records
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from odedrive.model import modulator, runs
from odedrive.model.loop import Parameters


def fake_simulate(load):
    def simulate(params, periods, vbridge=0.0):
        time = np.arange(periods * modulator.STEPS + 1) * params.period / modulator.STEPS
        return load(params, time)
    return simulate


def test_rejection_of_a_known_ripple(monkeypatch):
    def load(params, time):
        return 0.727 + 0.05 / 10 ** 2.5 * np.sin(2 * np.pi * params.fripple * time + 0.7)
    monkeypatch.setattr(modulator, "simulate", fake_simulate(load))
    rejection, frequency = runs.rejection_db(Parameters())
    assert rejection == pytest.approx(50.0, abs=1e-3)
    assert frequency == pytest.approx(217.0, abs=0.1)


def test_thdn_of_a_known_record(monkeypatch):
    def load(params, time):
        phase = 2 * np.pi * params.fin * time
        peak = params.vin_ac * runs.closed_loop_gain(params)
        return peak * np.sin(phase) + 0.01 * peak * np.sin(3 * phase) + 0.02 * peak * np.sin(7 * phase)
    monkeypatch.setattr(modulator, "simulate", fake_simulate(load))
    thdn, peak = runs.thdn(Parameters(noise_uvrms=0.0))
    assert thdn == pytest.approx(100 * np.hypot(0.01, 0.02), rel=1e-4)
    assert peak == pytest.approx(0.8, rel=1e-6)


def test_dc_window_mean(monkeypatch):
    def load(params, time):
        return np.where(time < 24 * params.period, 5.0, 0.7 + 0.01 * np.sin(2 * np.pi * params.fsw * time))
    monkeypatch.setattr(modulator, "simulate", fake_simulate(load))
    assert runs.dc_load(Parameters()) == pytest.approx(0.7, abs=1e-9)
