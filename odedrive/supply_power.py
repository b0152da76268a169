# ----------------------------------------------------------------------------
# supply_power.py   supply power by energy balance over whole periods
# ----------------------------------------------------------------------------
"""Supply power with the filter's stored energy taken out.

The filter's common mode rings for milliseconds, so a plain average over a
few periods moves with its phase. The change in stored energy of both
inductors and both filter capacitors across the window is subtracted from
the energy that the supply delivered.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from odedrive.waveform import WaveformError, last_periods, read_table, window_integral

FILTER_INDUCTANCE = 180e-6
FILTER_CAPACITANCE = 175e-9
RECEIVER_OHMS = 32.0
COLUMNS = ("p_supply", "il_p", "il_n", "vc_p", "vc_n", "v_load")


def stored_energy(il_p, il_n, vc_p, vc_n):
    inductors = 0.5 * FILTER_INDUCTANCE * (np.square(il_p) + np.square(il_n))
    capacitors = 0.5 * FILTER_CAPACITANCE * (np.square(vc_p) + np.square(vc_n))
    return inductors + capacitors


def balance(table, start, stop):
    """Supply power, stored-energy correction and load power over a window, in W."""
    duration = stop - start
    supplied = window_integral(table["time"], table["p_supply"], start, stop)

    ends = {name: np.interp([start, stop], table["time"], table[name]) for name in COLUMNS[1:5]}
    stored = stored_energy(ends["il_p"], ends["il_n"], ends["vc_p"], ends["vc_n"])
    correction = (stored[1] - stored[0]) / duration

    load = window_integral(table["time"], np.square(table["v_load"]) / RECEIVER_OHMS, start, stop)
    return supplied / duration - correction, correction, load / duration


def main(argv=None):
    parser = argparse.ArgumentParser(prog="odedrive.supply_power")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--periods", type=int, required=True)
    parser.add_argument("--fsw", type=float, default=450e3)
    parser.add_argument("--efficiency", action="store_true")
    args = parser.parse_args(argv)

    if args.dir is None:
        raise WaveformError("run folder unknown: set SIGNOFF_DIR or pass --dir")
    table = read_table(Path(args.dir) / "power.txt", COLUMNS)
    start, stop = last_periods(table["time"], args.periods, 1 / args.fsw)
    power, correction, load = balance(table, start, stop)
    if power <= 0:
        raise WaveformError(f"supply power {power:.4g} W is not positive")

    print(f"power_mw = {power * 1e3:.6g}")
    print(f"stored_correction_mw = {correction * 1e3:.6g}")
    print(f"load_power_mw = {load * 1e3:.6g}")
    if args.efficiency:
        print(f"efficiency_pct = {100 * load / power:.6g}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"supply_power: {error}")
