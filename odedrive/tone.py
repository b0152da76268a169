# ----------------------------------------------------------------------------
# tone.py   one frequency's part of a waveform
# ----------------------------------------------------------------------------
"""Supply rejection at one frequency.

Both the source and the load voltage are resampled over whole cycles of the
tone, which are also whole switching periods, and correlated with it.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from odedrive.waveform import WaveformError, read_table, resample


def amplitude(time, values, frequency, start, stop, step=5e-9):
    """Peak amplitude of the tone over a window of whole cycles."""
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise WaveformError(f"window holds {cycles:.4g} cycles of {frequency:.4g} Hz, not a whole number")
    grid, samples = resample(time, values, start, stop, step)
    grid, samples = grid[:-1], samples[:-1]
    phasor = np.exp(-2j * np.pi * frequency * grid)
    return 2 * abs(np.mean(samples * phasor))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="odedrive.tone")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    args = parser.parse_args(argv)

    if args.dir is None:
        raise WaveformError("run folder unknown: set SIGNOFF_DIR or pass --dir")
    table = read_table(Path(args.dir) / "ripple.txt", ("v_source", "v_load"))
    stop = table["time"][-1]
    start = stop - args.cycles / args.frequency
    if start < table["time"][0]:
        raise WaveformError(f"the run is shorter than {args.cycles} cycles")

    source = amplitude(table["time"], table["v_source"], args.frequency, start, stop)
    load = amplitude(table["time"], table["v_load"], args.frequency, start, stop)
    if source <= 0 or load <= 0:
        raise WaveformError("no tone found at the source or the load")

    print(f"source_mv = {source * 1e3:.6g}")
    print(f"load_mv = {load * 1e3:.6g}")
    print(f"rejection_db = {20 * np.log10(source / load):.6g}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"tone: {error}")
