# ----------------------------------------------------------------------------
# tone.py   one frequency's part of a waveform
# ----------------------------------------------------------------------------
"""Supply rejection at one frequency.

Both the source and the load voltage are resampled over whole cycles of the
tone, which are also whole switching periods, and correlated with it. The
bench runs twice with the ripple in opposite phases, and the rejection is
taken from half the difference of the two runs' tones. Whatever the two
runs share, such as the load's settling from the written state, drops out
of that difference; it is printed as the floor.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from odedrive.waveform import WaveformError, read_table, resample

RUNS = ("ripple.txt", "ripple_inverted.txt")


def phasor(time, values, frequency, start, stop, step=5e-9):
    """Complex peak amplitude of the tone over a window of whole cycles."""
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise WaveformError(f"window holds {cycles:.4g} cycles of {frequency:.4g} Hz, not a whole number")
    grid, samples = resample(time, values, start, stop, step)
    grid, samples = grid[:-1], samples[:-1]
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def run_phasors(path, frequency, cycles):
    """Source and load phasors over the last cycles of one run."""
    table = read_table(path, ("v_source", "v_load"))
    stop = table["time"][-1]
    start = stop - cycles / frequency
    if start < table["time"][0]:
        raise WaveformError(f"{path.name}: the run is shorter than {cycles} cycles")
    return (phasor(table["time"], table["v_source"], frequency, start, stop),
            phasor(table["time"], table["v_load"], frequency, start, stop))


def rejection(folder, frequency, cycles):
    """Source and load ripple, the runs' shared floor (peak V each) and the rejection in dB."""
    (source, load), (source_inv, load_inv) = (run_phasors(Path(folder) / name, frequency, cycles) for name in RUNS)

    # odd part: the ripple's own; even part: what both runs share
    floor = abs(load + load_inv) / 2
    source, load = abs(source - source_inv) / 2, abs(load - load_inv) / 2
    if source <= 0 or load <= 0:
        raise WaveformError("no tone found at the source or the load")
    return source, load, floor, 20 * np.log10(source / load)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="odedrive.tone")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    args = parser.parse_args(argv)

    if args.dir is None:
        raise WaveformError("run folder unknown: set SIGNOFF_DIR or pass --dir")
    source, load, floor, decibels = rejection(args.dir, args.frequency, args.cycles)
    print(f"source_mv = {source * 1e3:.6g}")
    print(f"load_mv = {load * 1e3:.6g}")
    print(f"floor_mv = {floor * 1e3:.6g}")
    print(f"rejection_db = {decibels:.6g}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"tone: {error}")
