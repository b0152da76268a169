# ----------------------------------------------------------------------------
# duty_step.py   largest duty change between consecutive periods
# ----------------------------------------------------------------------------
"""PWM loop stability at full scale.

Each half's duty is taken period by period at VDD/2 crossings. A period
whose length is off the switching period by more than a tenth holds a
dropped or extra pulse, which counts as a step of the whole period, and so
does a half that does not switch at all in the window or in a stretch of
it longer than a period at either end.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from odedrive import duty

PERIOD_TOLERANCE = 0.1


def largest_step(periods, highs, period):
    """Largest change of duty between consecutive periods, as a share of the period."""
    if periods.size < 2:
        raise duty.DutyError("fewer than two whole periods")
    if np.any(np.abs(periods - period) > PERIOD_TOLERANCE * period):
        return 1.0
    return float(np.max(np.abs(np.diff(highs / periods))))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="odedrive.duty_step")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--periods", type=int, required=True)
    parser.add_argument("--fsw", type=float, default=450e3)
    args = parser.parse_args(argv)
    if args.dir is None or args.vdd is None:
        raise duty.DutyError("run folder or supply unknown: set SIGNOFF_DIR and SIGNOFF_VDD or pass --dir and --vdd")

    period = 1 / args.fsw
    threshold = float(args.vdd) / 2
    steps = []
    for node in ("outp", "outn"):
        time, value = duty.read_waveform(Path(args.dir) / f"{node}.txt")
        start = time[-1] - args.periods * period
        if start < time[0]:
            raise duty.DutyError(f"{node}: the run holds fewer than {args.periods} periods")
        inside = time >= start
        rising, falling = duty.merge_glitches(*duty.crossings(time[inside], value[inside], threshold))
        if rising.size == 0 and falling.size == 0:
            steps.append(1.0)
            print(f"duty_{node}_pct = {100 * float(value[inside][0] >= threshold):.5g}")
            continue
        periods, highs = duty.high_times(time, value, threshold, start=start)
        stuck = max(rising.min(initial=np.inf), falling.min(initial=np.inf)) - start
        stuck = max(stuck, time[-1] - min(rising.max(initial=-np.inf), falling.max(initial=-np.inf)))
        if stuck > (1 + PERIOD_TOLERANCE) * period:
            steps.append(1.0)
        else:
            steps.append(largest_step(periods, highs, period))
        print(f"duty_{node}_pct = {100 * highs.sum() / periods.sum():.5g}")

    print(f"duty_step_pct = {100 * max(steps):.5g}")


if __name__ == "__main__":
    try:
        main()
    except duty.DutyError as error:
        sys.exit(f"duty_step: {error}")
