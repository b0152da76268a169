# ----------------------------------------------------------------------------
# fit.py   model parameters from the block runs' figures
# ----------------------------------------------------------------------------
"""Each block run prints `name = value` lines. Every figure that the model
needs must be there and be a finite number, or the fit fails; where a run
prints a name more than once, its last line counts."""

import math
import re

from odedrive.model.loop import Parameters

SOURCE_OHM = 100.0
CLOCK_HZ   = 450e3

# figures read from each block run
FIGURES = {
    "integrator_parts": ("rin_kohm", "cint_pf", "rf_lag_ns"),
    "ota_ac":           ("a0_db", "a0_swing_db", "gbw_mhz"),
    "carrier_wave":     ("vpp_ratio", "droop_pct", "freq_khz", "kick_rise_mv", "kick_fall_mv"),
    "comparator_delay": ("rise_delay_ns", "fall_delay_ns"),
    "bridge_switch":    ("ron_p_ohm", "ron_n_ohm", "diode_v", "rise_delay_ns", "fall_delay_ns",
                         "dead_rise_ns", "dead_fall_ns", "node_cap_pf", "test_current_ma"),
    "noise":            ("output_uvrms",),
    "model_dc":         ("load_v",),
}

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")


class FitError(ValueError):
    pass


def read_figures(text, names, run="run"):
    """Values of names from a run's printed lines."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)

    values = {}
    for name in names:
        if name not in found:
            raise FitError(f"{run}: no figure {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise FitError(f"{run}: {name} = {found[name]!r} is not a number") from None
        if not math.isfinite(value):
            raise FitError(f"{run}: {name} = {value}")
        values[name] = value
    return values


def check(name, value, low, high):
    if not low <= value <= high:
        raise FitError(f"{name} = {value:.6g} outside {low:g} to {high:g}")
    return value


def resistors(parts):
    """Rin with its source and Rf, in ohms, from the integrator_parts figures.

    Rf is three Rin units, so its ratio to Rin is exact.
    """
    unit = check("rin_kohm", parts["rin_kohm"], 100, 400) * 1e3
    return unit + SOURCE_OHM, 3 * unit


def parameters(figures, vdd):
    """Parameters of the loop from every block run's figures, keyed by run."""
    missing = [name for name in FIGURES if name != "model_dc" and name not in figures]
    if missing:
        raise FitError(f"no figures from {', '.join(missing)}")
    parts, ota = figures["integrator_parts"], figures["ota_ac"]
    wave, comparator = figures["carrier_wave"], figures["comparator_delay"]
    bridge = figures["bridge_switch"]
    check("carrier frequency", wave["freq_khz"] * 1e3, 0.99 * CLOCK_HZ, 1.01 * CLOCK_HZ)

    rin, rf = resistors(parts)

    # The bench's current-aided edges include the node's charge to VDD/2 at
    # the test current, which the model adds itself while both switches are
    # open; the hard edges follow the on-going switch and keep their time.
    node_cap = check("node_cap_pf", bridge["node_cap_pf"], 0.1, 100) * 1e-12
    current = check("test_current_ma", bridge["test_current_ma"], 1, 1000) * 1e-3
    slew = node_cap * vdd / 2 / current
    rise = check("driver rise delay", bridge["rise_delay_ns"], 0, 200) * 1e-9
    fall = check("driver fall delay", bridge["fall_delay_ns"], 0, 200) * 1e-9
    if min(rise, fall) < slew:
        raise FitError(f"driver delays of {rise * 1e9:.3g} and {fall * 1e9:.3g} ns are shorter than the node's "
                       f"{slew * 1e9:.3g} ns charge to VDD/2")
    return Parameters(
        rin=rin,
        rf=rf,
        cint=check("cint_pf", parts["cint_pf"], 10, 40) * 1e-12,
        a0=10 ** (check("a0_db", min(ota["a0_db"], ota["a0_swing_db"]), 20, 200) / 20),
        gbw=check("gbw_mhz", ota["gbw_mhz"], 0.1, 1000) * 1e6,
        rf_lag=check("rf_lag_ns", parts["rf_lag_ns"], 0.01, 1000) * 1e-9,
        fsw=CLOCK_HZ,
        vpp_ratio=check("vpp_ratio", wave["vpp_ratio"], 0.05, 0.5),
        droop=wave["droop_pct"],
        cmp_rise=check("comparator rise delay", comparator["rise_delay_ns"], 0, 200) * 1e-9,
        cmp_fall=check("comparator fall delay", comparator["fall_delay_ns"], 0, 200) * 1e-9,
        kick_rise=check("kick_rise_mv", wave["kick_rise_mv"], -20, 20) * 1e-3,
        kick_fall=check("kick_fall_mv", wave["kick_fall_mv"], -20, 20) * 1e-3,
        drv_rise=rise - slew,
        drv_fall=fall - slew,
        dead_rise=check("dead_rise_ns", bridge["dead_rise_ns"], 0, 500) * 1e-9 + slew,
        dead_fall=check("dead_fall_ns", bridge["dead_fall_ns"], 0, 500) * 1e-9 + slew,
        node_cap=node_cap,
        ron_p=check("ron_p_ohm", bridge["ron_p_ohm"], 0, 10),
        ron_n=check("ron_n_ohm", bridge["ron_n_ohm"], 0, 10),
        diode=check("diode_v", bridge["diode_v"], 0.1, 1.5),
        vdd=check("vdd", vdd, 0.5, 5),
        noise_uvrms=check("output_uvrms", figures["noise"]["output_uvrms"], 0, 1e4),
    )
