# ----------------------------------------------------------------------------
# bridge_cm.py   bridge common mode over whole switching periods
# ----------------------------------------------------------------------------
"""Common mode of the two bridge nodes, averaged over each switching period.

The bridge nodes switch rail to rail, so the mean of (OUTP + OUTN)/2 over a
period is VDD times the common-mode duty, plus the rails' own offset. Each
period's mean is given in percent of the supply above its midpoint, taken at
the bridge nodes and not at the load, whose common mode rings through the
filter.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from odedrive.waveform import WaveformError, read_table, window_integral

COLUMNS = ("v_outp", "v_outn", "v_vdd", "v_vss")


def period_cm(table, period, start=0.0):
    """Bridge common mode of each whole period from start, in % of VDD from VDD/2."""
    time = table["time"]
    count = int(np.floor((time[-1] - start) / period + 1e-9))
    if period <= 0 or start < time[0] or count < 1:
        raise WaveformError(f"no whole period of {period:.4g} s from {start:.4g} s in the run")
    node = (table["v_outp"] + table["v_outn"]) / 2
    middle = (table["v_vdd"] + table["v_vss"]) / 2
    span = table["v_vdd"] - table["v_vss"]
    values = []
    for k in range(count):
        low, high = start + k * period, min(start + (k + 1) * period, time[-1])
        offset = window_integral(time, node - middle, low, high)
        values.append(100 * offset / window_integral(time, span, low, high))
    return np.array(values)


def settle_periods(values, final, tolerance):
    """Periods from the first until every later one lies within tolerance of final.

    A record whose last period is still outside gives its whole length, a
    bound that the run did not show settling within.
    """
    outside = np.abs(np.asarray(values) - final) > tolerance
    if outside.size == 0:
        raise WaveformError("no periods")
    return int(np.nonzero(outside)[0][-1] + 1) if outside.any() else 0


def worst_offset(values):
    """Largest distance of any period from the midpoint of the supply, signed."""
    values = np.asarray(values)
    if values.size == 0:
        raise WaveformError("no periods")
    return float(values[np.argmax(np.abs(values))])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="odedrive.bridge_cm")
    parser.add_argument("mode", choices=("settle", "offset"))
    parser.add_argument("table")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--fsw", type=float, default=450e3)
    parser.add_argument("--start", type=float, default=0.0, help="first period starts here (s)")
    parser.add_argument("--final", type=int, default=48, help="last periods that give the final value")
    parser.add_argument("--final-from", help="table whose last periods give the final value (default: TABLE's)")
    parser.add_argument("--tolerance", type=float, default=0.1, help="% of VDD")
    parser.add_argument("--name", default="cm")
    args = parser.parse_args(argv)

    if args.dir is None:
        raise WaveformError("run folder unknown: set SIGNOFF_DIR or pass --dir")
    table = read_table(Path(args.dir) / args.table, COLUMNS)
    values = period_cm(table, 1 / args.fsw, args.start)

    if args.mode == "settle":
        if args.final_from:
            reference = period_cm(read_table(Path(args.dir) / args.final_from, COLUMNS), 1 / args.fsw)
            if not 1 <= args.final <= reference.size:
                raise WaveformError(f"{args.final_from}: {reference.size} periods, not {args.final}")
        else:
            reference = values
            if not 1 <= args.final < values.size:
                raise WaveformError(f"{values.size} periods leave no {args.final} for the final value")
        final = float(np.mean(reference[-args.final:]))
        print(f"{args.name}_final_pct = {final:.5g}")
        print(f"{args.name}_settle_periods = {settle_periods(values, final, args.tolerance)}")
    else:
        print(f"{args.name}_periods = {values.size}")
        print(f"{args.name}_worst_pct = {worst_offset(values):.5g}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"bridge_cm: {error}")
