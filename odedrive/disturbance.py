# ----------------------------------------------------------------------------
# disturbance.py   load voltage through steps, overload and clock loss
# ----------------------------------------------------------------------------
"""Figures of the supply-step, overload and clock-loss benches.

Each deck writes load.txt with the differential load voltage v_load (and,
for clock loss, the bridge nodes and the triangle). The load voltage is
averaged over one switching period before its level is compared.
"""

import argparse
import os
from pathlib import Path

import numpy as np

from odedrive.settling import moving_average, settle_time
from odedrive.waveform import WaveformError, read_table

TSW = 1 / 450e3
BAND = 0.01


def level(time, values, start, stop):
    """Mean of values from start to stop."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise WaveformError(f"no samples from {start:.4g} to {stop:.4g} s")
    return float(np.mean(values[inside]))


def event_response(time, smoothed, event, stop, reference=None):
    """Level before an event, the largest departure from it and the settle time.

    The event is the end of a 1 us ramp. The level is taken over the ten
    periods before the ramp that ends at reference (the event itself unless
    given), and the departure and settling from the event's ramp up to stop.
    A departure that stays inside the band settles at once.
    """
    reference = event if reference is None else reference
    before = level(time, smoothed, reference - 1e-6 - 10 * TSW, reference - 1e-6)
    after = (time >= event - 1e-6) & (time <= stop)
    peak = float(np.max(np.abs(smoothed[after] - before)))
    if peak <= BAND * abs(before):
        return before, peak, 0.0
    window = (time >= event) & (time <= stop)
    settle = settle_time(time[window], smoothed[window], before, BAND, event)
    return before, peak, settle


def edges(time, values, threshold, start):
    """Number of crossings of threshold after start, either way."""
    above = values[time >= start] > threshold
    return int(np.count_nonzero(above[1:] != above[:-1]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="odedrive.disturbance")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--event", type=float, action="append", default=[])
    parser.add_argument("--burst", type=float, nargs=2, metavar=("ON", "OFF"))
    parser.add_argument("--stop", type=float)
    args = parser.parse_args(argv)

    if args.dir is None:
        raise WaveformError("run folder unknown: set SIGNOFF_DIR or pass --dir")
    if not (args.event or args.burst or args.stop):
        raise WaveformError("nothing to measure: give --event, --burst or --stop")
    columns = ("v_load", "v(outp)", "v(outn)", "v(xdut.tri)") if args.stop else ("v_load",)
    table = read_table(Path(args.dir) / "load.txt", columns)
    time = table["time"]
    smoothed = moving_average(time, table["v_load"], TSW)

    # steps
    ends = sorted(args.event) + [time[-1]]
    for number, event in enumerate(sorted(args.event), start=1):
        before, peak, settle = event_response(time, smoothed, event, ends[number])
        print(f"level_{number}_v = {before:.6g}")
        print(f"peak_{number}_mv = {1e3 * peak:.6g}")
        print(f"settle_{number}_us = {1e6 * settle:.6g}")

    # overload: held level, then recovery to the level before the burst
    if args.burst:
        on, off = args.burst
        print(f"burst_v = {level(time, smoothed, off - 1e-6 - 10 * TSW, off - 1e-6):.6g}")
        before, peak, settle = event_response(time, smoothed, off, time[-1], reference=on)
        print(f"level_v = {before:.6g}")
        print(f"recovery_us = {1e6 * settle:.6g}")

    # clock loss
    if args.stop:
        if args.vdd is None:
            raise WaveformError("supply unknown: set SIGNOFF_VDD or pass --vdd")
        last = time[-1] - 20e-6
        print(f"running_v = {level(time, smoothed, args.stop - 10 * TSW, args.stop):.6g}")
        print(f"stopped_v = {level(time, smoothed, last, time[-1]):.6g}")
        after = time >= args.stop
        print(f"stopped_peak_v = {float(np.max(np.abs(table['v_load'][after]))):.6g}")
        for node, name in (("v(outp)", "outp"), ("v(outn)", "outn")):
            print(f"{name}_edges_last_20us = {edges(time, table[node], args.vdd / 2, last)}")
        print(f"tri_final_v = {table['v(xdut.tri)'][-1]:.6g}")


if __name__ == "__main__":
    main()
