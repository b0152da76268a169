# ----------------------------------------------------------------------------
# runs.py   the model's THD+N, supply rejection and DC runs
# ----------------------------------------------------------------------------
from fractions import Fraction

import numpy as np

from odedrive.model import modulator, spectrum

LOAD_PEAK   = 0.8
SETTLE_S    = 2e-3
RECORD_S    = 20e-3
RIPPLE_V    = 0.05
RIPPLE_HZ   = 217.0
DC_INPUT    = 0.25
DC_WINDOW   = (24, 36)


def closed_loop_gain(params):
    """Ideal DC gain from the input to the load: Rf/Rin, then the DCR divider."""
    return params.rf / params.rin * params.rload / (params.rload + 2 * params.dcr)


def whole_periods(params, seconds, frequency, least=2):
    """Carrier periods nearest to seconds, at least least cycles, that hold whole cycles of frequency."""
    ratio = Fraction(params.fsw / frequency).limit_denominator(100)
    if abs(float(ratio) * frequency - params.fsw) > 1e-9 * params.fsw:
        raise spectrum.SpectrumError(f"{frequency:.6g} Hz has no short whole number of carrier periods")
    units = max(-(-least // ratio.denominator), round(seconds * frequency / ratio.denominator))
    return ratio.numerator * units


def sine_record(params, frequency=1e3, load_peak=LOAD_PEAK, settle_s=SETTLE_S, record_s=RECORD_S):
    """Load voltage and its sample rate for a sine sized for load_peak, noise added."""
    params = params.at(vin_ac=load_peak / closed_loop_gain(params), fin=frequency, vin_dc=0.0, ripple=0.0)
    settle = int(round(settle_s * params.fsw))
    record = whole_periods(params, record_s, frequency)
    load = modulator.simulate(params, settle + record)[settle * modulator.STEPS:-1]
    rate = modulator.STEPS * params.fsw
    return load + spectrum.band_noise(load.size, rate, params.noise_uvrms), rate


def thdn(params, frequency=1e3, load_peak=LOAD_PEAK, settle_s=SETTLE_S, record_s=RECORD_S):
    """THD+N in % at the load for a sine sized for load_peak, and its measured peak."""
    load, rate = sine_record(params, frequency, load_peak, settle_s, record_s)
    return spectrum.thdn_pct(load, rate, frequency), spectrum.tone_amplitude(load, rate, frequency)


def thd(params, frequency, load_peak=LOAD_PEAK, settle_s=SETTLE_S):
    """THD in % of one cycle of a noiseless sine sized for load_peak, after settle_s."""
    params = params.at(vin_ac=load_peak / closed_loop_gain(params), fin=frequency, vin_dc=0.0, ripple=0.0)
    settle = int(round(settle_s * params.fsw))
    load = modulator.simulate(params, settle + whole_periods(params, 1 / frequency, frequency, least=1))
    return spectrum.thd_pct(load[settle * modulator.STEPS:-1], modulator.STEPS * params.fsw, frequency)


def ripple_frequency(params, nominal=RIPPLE_HZ):
    """Nearest frequency to nominal with a whole number of carrier periods a cycle."""
    return params.fsw / round(params.fsw / nominal)


def rejection_db(params, nominal=RIPPLE_HZ, cycles=2, settle_s=1e-3):
    """Supply ripple over its part in the load voltage at DC_INPUT, in dB, and the frequency."""
    frequency = ripple_frequency(params, nominal)
    params = params.at(vin_dc=DC_INPUT, vin_ac=0.0, ripple=RIPPLE_V, fripple=frequency)
    per_cycle = int(round(params.fsw / frequency))
    settle = int(round(settle_s * params.fsw))
    load = modulator.simulate(params, settle + cycles * per_cycle, vbridge=DC_INPUT * params.rf / params.rin)
    load = load[settle * modulator.STEPS:-1]
    part = spectrum.tone_amplitude(load, modulator.STEPS * params.fsw, frequency)
    if part <= 0:
        raise spectrum.SpectrumError("no ripple at the load")
    return 20 * np.log10(RIPPLE_V / part), frequency


def dc_load(params, vin=DC_INPUT, window=DC_WINDOW):
    """Mean load voltage over window (periods) from the written state at vin."""
    params = params.at(vin_dc=vin, vin_ac=0.0, ripple=0.0)
    load = modulator.simulate(params, window[1], vbridge=vin * params.rf / params.rin)
    return float(np.mean(load[window[0] * modulator.STEPS:window[1] * modulator.STEPS]))


def ratio_db(model, transistor):
    """The model's figure over the transistors', in dB of an amplitude."""
    if not (model > 0 and transistor > 0):
        raise spectrum.SpectrumError(f"figures of {model} and {transistor} have no ratio in dB")
    return 20 * np.log10(model / transistor)


def match_pct(model_v, transistor_v):
    """Magnitude of the model's departure from the transistors, in % of the latter."""
    if not abs(transistor_v) >= 1e-3:
        raise spectrum.SpectrumError(f"whole driver gives {transistor_v} V at the load")
    return 100 * abs(model_v - transistor_v) / abs(transistor_v)
