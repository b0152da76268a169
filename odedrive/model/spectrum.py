# ----------------------------------------------------------------------------
# spectrum.py   THD+N and single tones of a sampled record
# ----------------------------------------------------------------------------
"""THD+N of a model record.

The record holds a whole number of cycles of the fundamental on a uniform
grid. Its mean is removed, a Hann window applied, and each bin's power taken
with the window's power gain, so that a sum of bins is a mean square. THD+N
is the RMS of every bin from 20 Hz to 20 kHz outside the fundamental's main
lobe (its bin and two on each side) over the RMS of that lobe.

What the N holds is an estimate. The model's switching is noiseless, so its
residue holds the harmonics, the modulator's idle tones and intermodulation
products that fold into the band, and the record's settling. Circuit noise
is added as a seeded white sequence whose RMS in the band is the noise
bench's .noise figure at the load, which leaves out the comparators' and the
carrier's noise as that bench does.
"""

import numpy as np

BAND = (20.0, 20e3)
LOBE = 2
SEED = 1


class SpectrumError(ValueError):
    pass


def bin_power(record, rate):
    """Frequencies and mean-square power of each bin of a Hann-windowed record."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 64 or not np.all(np.isfinite(record)):
        raise SpectrumError("record is short, not one-dimensional or not finite")
    window = np.hanning(record.size + 1)[:-1]
    spectrum = np.fft.rfft((record - record.mean()) * window)
    power = 2 * np.abs(spectrum) ** 2 / (record.size ** 2 * np.mean(window ** 2))
    power[0] /= 2
    return np.fft.rfftfreq(record.size, 1 / rate), power


def whole_cycles(record, rate, frequency, least=2):
    cycles = record.size * frequency / rate
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < least:
        raise SpectrumError(f"record holds {cycles:.6g} cycles of {frequency:.6g} Hz, not a whole number")
    return int(round(cycles))


def thdn_pct(record, rate, frequency, band=BAND):
    """THD+N in % of the fundamental's RMS, over band."""
    centre = whole_cycles(record, rate, frequency)
    freqs, power = bin_power(record, rate)
    if band[1] > freqs[-1]:
        raise SpectrumError(f"band reaches {band[1]:.6g} Hz, above half the rate")
    lobe = np.zeros(power.size, dtype=bool)
    lobe[max(centre - LOBE, 0):centre + LOBE + 1] = True
    inside = (freqs >= band[0]) & (freqs <= band[1]) & ~lobe
    fundamental = power[lobe].sum()
    if fundamental <= 0:
        raise SpectrumError("no fundamental in the record")
    return 100 * np.sqrt(power[inside].sum() / fundamental)


def harmonics(record, rate, frequency, band=BAND):
    """Peak amplitudes of the fundamental and each harmonic up to band's top.

    The record holds whole cycles on a uniform grid, so each harmonic sits on
    a bin of the unwindowed transform.
    """
    record = np.asarray(record, dtype=float)
    cycles = whole_cycles(record, rate, frequency, least=1)
    if record.ndim != 1 or not np.all(np.isfinite(record)):
        raise SpectrumError("record is not one-dimensional or not finite")
    count = int(band[1] // frequency)
    if count < 2 or count * cycles >= record.size / 2:
        raise SpectrumError(f"no harmonic of {frequency:.6g} Hz within {band[1]:.6g} Hz and half the rate")
    spectrum = np.fft.rfft(record) * 2 / record.size
    return np.abs(spectrum[cycles * np.arange(1, count + 1)])


def thd_pct(record, rate, frequency, band=BAND):
    """THD in %: every harmonic within band over the fundamental, noise left out."""
    parts = harmonics(record, rate, frequency, band)
    if parts[0] <= 0:
        raise SpectrumError("no fundamental in the record")
    return 100 * np.sqrt(np.sum(parts[1:] ** 2)) / parts[0]


def tone_amplitude(record, rate, frequency):
    """Peak amplitude at frequency from the Hann-windowed record."""
    whole_cycles(record, rate, frequency)
    record = np.asarray(record, dtype=float)
    window = np.hanning(record.size + 1)[:-1]
    phasor = np.exp(-2j * np.pi * frequency * np.arange(record.size) / rate)
    return 2 * abs(np.sum((record - record.mean()) * window * phasor)) / window.sum()


def band_noise(count, rate, uvrms, seed=SEED, band=BAND):
    """Seeded white noise whose RMS within band is uvrms."""
    if uvrms < 0 or not np.isfinite(uvrms):
        raise SpectrumError(f"noise of {uvrms} uVrms")
    share = (band[1] - band[0]) / (rate / 2)
    return np.random.default_rng(seed).normal(0.0, uvrms * 1e-6 / np.sqrt(share), count)
