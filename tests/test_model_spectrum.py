# ----------------------------------------------------------------------------
# test_model_spectrum.py   THD+N and tone amplitude of a record
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from odedrive.model import spectrum

RATE = 400e3


def record(parts, seconds=20e-3, offset=0.3):
    time = np.arange(int(round(seconds * RATE))) / RATE
    return offset + sum(amplitude * np.sin(2 * np.pi * frequency * time + 0.3) for frequency, amplitude in parts)


def test_pure_tone_has_no_distortion():
    assert spectrum.thdn_pct(record([(1e3, 0.8)]), RATE, 1e3) < 1e-6


@pytest.mark.parametrize("harmonic, expected", [(0.008, 1.0), (0.016, 2.0), (0.0008, 0.1)])
def test_tone_with_known_harmonic(harmonic, expected):
    values = record([(1e3, 0.8), (3e3, harmonic)])
    assert spectrum.thdn_pct(values, RATE, 1e3) == pytest.approx(expected, rel=1e-6)


def test_two_harmonics_add_as_rms():
    values = record([(1e3, 1.0), (2e3, 0.03), (5e3, 0.04)])
    assert spectrum.thdn_pct(values, RATE, 1e3) == pytest.approx(5.0, rel=1e-6)


def test_out_of_band_tone_left_out():
    values = record([(1e3, 1.0), (60e3, 0.1), (5e3, 0.01)])
    assert spectrum.thdn_pct(values, RATE, 1e3) == pytest.approx(1.0, rel=1e-5)


def test_tone_amplitude_exact_on_whole_cycles():
    time = np.arange(8000) / 8e6
    values = 0.7 + 3e-4 * np.sin(2 * np.pi * 2e3 * time + 1.0) + 0.1 * np.sin(2 * np.pi * 450e3 * time)
    assert spectrum.tone_amplitude(values, 8e6, 2e3) == pytest.approx(3e-4, rel=1e-6)


def test_band_noise_rms_in_band():
    noise = spectrum.band_noise(400000, RATE * 10, 50.0)
    freqs, power = spectrum.bin_power(noise, RATE * 10)
    inside = (freqs >= 20) & (freqs <= 20e3)
    assert np.sqrt(power[inside].sum()) * 1e6 == pytest.approx(50.0, rel=0.05)
    assert np.array_equal(noise, spectrum.band_noise(400000, RATE * 10, 50.0))


def test_partial_cycles_fail():
    values = record([(1e3, 0.8)], seconds=20.5e-3)
    with pytest.raises(spectrum.SpectrumError, match="whole number"):
        spectrum.thdn_pct(values, RATE, 1e3)


@pytest.mark.parametrize("values", [np.full(8000, np.nan), np.zeros(10), np.zeros((2, 4000))])
def test_garbled_record_fails(values):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.thdn_pct(values, RATE, 1e3)


def test_silent_record_fails():
    with pytest.raises(spectrum.SpectrumError, match="fundamental"):
        spectrum.thdn_pct(np.zeros(8000), RATE, 1e3)


def test_thd_of_known_harmonics_on_one_cycle():
    time = np.arange(2000) / 4e6
    values = 0.1 + 0.8 * np.sin(2 * np.pi * 2e3 * time) + 0.004 * np.sin(2 * np.pi * 6e3 * time + 1.1)
    values += 0.003 * np.cos(2 * np.pi * 18e3 * time) + 0.05 * np.sin(2 * np.pi * 22e3 * time)
    assert spectrum.thd_pct(values, 4e6, 2e3) == pytest.approx(100 * 0.005 / 0.8, rel=1e-9)
    assert spectrum.harmonics(values, 4e6, 2e3)[2] == pytest.approx(0.004, rel=1e-9)


def test_thd_of_a_partial_cycle_fails():
    time = np.arange(1500) / 4e6
    with pytest.raises(spectrum.SpectrumError, match="whole number"):
        spectrum.thd_pct(np.sin(2 * np.pi * 2e3 * time), 4e6, 2e3)


def test_thd_without_room_for_harmonics_fails():
    time = np.arange(2000) / 4e6
    with pytest.raises(spectrum.SpectrumError, match="no harmonic"):
        spectrum.thd_pct(np.sin(2 * np.pi * 16e3 * time), 4e6, 16e3)
