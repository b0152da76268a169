# ----------------------------------------------------------------------------
# settling.py   start-up settling against an independent run
# ----------------------------------------------------------------------------
"""Settling after a supply ramp.

The final values come from a run of the same corner that was started from a
written running state, not from the end of the ramp itself, so a block that
never starts cannot count as settled.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from odedrive.waveform import WaveformError, last_periods, read_table


def settle_time(time, values, final, tolerance, start):
    """Time from start after which values stay within tolerance x |final| of final."""
    if final == 0:
        raise WaveformError("final value is zero, a relative band is undefined")
    outside = np.abs(values - final) > tolerance * abs(final)
    if outside[-1]:
        raise WaveformError(f"ends at {values[-1]:.4g}, not within {100 * tolerance:g}% of {final:.4g}")
    if not outside.any():
        raise WaveformError("never outside the band: the run does not show a start")
    last_out = np.nonzero(outside)[0][-1]
    return max(time[last_out + 1] - start, 0.0)


def crossing(time, values, level):
    """First time values rise through level."""
    above = np.nonzero(values >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise WaveformError(f"never rises through {level:.4g}")
    i = above[0]
    return np.interp(level, values[i - 1:i + 1], time[i - 1:i + 1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="odedrive.settling")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--periods", type=int, default=10)
    parser.add_argument("--fsw", type=float, default=450e3)
    args = parser.parse_args(argv)

    if args.dir is None or args.vdd is None:
        raise WaveformError("run folder or supply unknown: set SIGNOFF_DIR and SIGNOFF_VDD or pass --dir and --vdd")
    columns = ("v_source", "i_bias", "v_load")
    reference = read_table(Path(args.dir) / "reference.txt", columns)
    start, stop = last_periods(reference["time"], args.periods, 1 / args.fsw)
    inside = (reference["time"] >= start) & (reference["time"] <= stop)
    final_bias = np.mean(reference["i_bias"][inside])
    final_load = np.mean(reference["v_load"][inside])

    ramp = read_table(Path(args.dir) / "ramp.txt", columns)
    supply_up = crossing(ramp["time"], ramp["v_source"], 0.9 * float(args.vdd))

    bias = settle_time(ramp["time"], ramp["i_bias"], final_bias, 0.05, supply_up)
    smoothed = moving_average(ramp["time"], ramp["v_load"], 1 / args.fsw)
    load = settle_time(ramp["time"], smoothed, final_load, 0.01, supply_up)

    print(f"bias_final_ua = {final_bias * 1e6:.6g}")
    print(f"load_final_v = {final_load:.6g}")
    print(f"bias_settle_us = {bias * 1e6:.6g}")
    print(f"output_settle_us = {load * 1e6:.6g}")


def moving_average(time, values, width):
    """Average over one switching period ending at each sample."""
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    earlier = np.interp(time - width, time, integral, left=np.nan)
    averaged = (integral - earlier) / width
    keep = np.isfinite(averaged)
    return np.where(keep, averaged, values)


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"settling: {error}")
