# ----------------------------------------------------------------------------
# carrier.py   triangle carrier with ramps bent by Rcen
# ----------------------------------------------------------------------------
"""Each ramp is the carrier capacitor charged by its source or sink current
and discharged through Rcen towards the centre, so relative to the centre

    dTRI/dt = (+-A - TRI) / tau,     tau = Rcen Ccar

and a steady triangle of Vpp between centre +- Vpp/2 needs

    A = Vpp/2 (1 + e) / (1 - e),     e = exp(-T/(2 tau)).

The carrier_wave bench gives the droop as the slope over the last sixteenth
of a ramp against its middle eighth, which fixes tau.
"""

import numpy as np
from scipy.optimize import brentq

# chord windows of carrier_wave, in periods from the start of a ramp
MIDDLE = (1 / 4 - 1 / 16, 1 / 4 + 1 / 16)
END    = (1 / 2 - 1 / 16, 1 / 2 - 1 / 64)
LINEAR = 1e6


class CarrierError(ValueError):
    pass


def chord_slope(start, stop, tau):
    """Mean slope of exp(-t/tau) over [start, stop], sign dropped."""
    return (np.exp(-start / tau) - np.exp(-stop / tau)) / (stop - start)


def droop_pct(tau, period=1.0):
    """Droop of a ramp with time constant tau, as carrier_wave reads it."""
    middle = chord_slope(MIDDLE[0] * period, MIDDLE[1] * period, tau)
    end = chord_slope(END[0] * period, END[1] * period, tau)
    return 100 * (1 - end / middle)


def ramp_constant(droop, period):
    """tau of a ramp whose droop is droop (%); a ramp without droop is linear."""
    if not np.isfinite(droop) or not -0.5 < droop < 60:
        raise CarrierError(f"carrier droop of {droop} %")
    if droop < 1e-3:
        return LINEAR * period
    return period * brentq(lambda tau: droop_pct(tau) - droop, 1e-2, LINEAR, xtol=1e-12)


def asymptote_ratio(vpp_ratio, tau, period):
    """A / VDD for a triangle of vpp_ratio VDD peak to peak."""
    if not 0 < vpp_ratio < 1:
        raise CarrierError(f"carrier of {vpp_ratio} VDD peak to peak")
    e = np.exp(-period / (2 * tau))
    return vpp_ratio / 2 * (1 + e) / (1 - e)
