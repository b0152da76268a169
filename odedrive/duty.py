# ----------------------------------------------------------------------------
# duty.py   duty of a switching node at VDD/2 crossings
# ----------------------------------------------------------------------------
"""Duty of a bridge node over whole switching periods.

Waveforms come from ngspice's wrdata, one node a file, as two columns: time
and voltage. Periods run from one rising crossing to the next, and each
crossing is placed by linear interpolation between the two samples around it.

At light load the bridge node rises by itself in the dead time, and the
Miller kick of the pfet turning on can pull it back under VDD/2 for tens of
picoseconds. A pair of crossings closer than GLITCH_S is taken as part of
the edge beside it.
"""

from pathlib import Path

import numpy as np

STEADY_S = 1e-9
GLITCH_S = 1e-9


class DutyError(ValueError):
    pass


def read_waveform(path):
    """Time and value columns of a wrdata file, with or without a name row."""
    path = Path(path)
    try:
        with path.open() as handle:
            first = handle.readline().split()
        if not first:
            raise ValueError("empty file")
        try:
            float(first[0])
            skip = 0
        except (IndexError, ValueError):
            skip = 1
        table = np.loadtxt(path, ndmin=2, skiprows=skip)
    except (OSError, ValueError) as error:
        raise DutyError(f"{path}: {error}") from error

    if table.shape[1] != 2 or table.shape[0] < 3:
        raise DutyError(f"{path}: expected 2 columns of 3 or more rows, got {table.shape}")
    time, value = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(table)):
        raise DutyError(f"{path}: values not finite")
    if np.any(np.diff(time) < 0):
        raise DutyError(f"{path}: time not rising")
    return time, value


def crossings(time, value, threshold):
    """Rising and falling times at which value crosses threshold."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 2:
        raise DutyError("need matching time and value arrays of 2 or more points")

    above = value >= threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    before, after = value[index], value[index + 1]
    share = (threshold - before) / (after - before)
    at = time[index] + share * (time[index + 1] - time[index])
    rising = after > before
    return at[rising], at[~rising]


def merge_glitches(rising, falling, width=GLITCH_S):
    """Rising and falling times with each pair of crossings closer than width removed.

    The closest pair goes first, so a dip just after an edge leaves that
    edge's first crossing and a dip just before an edge leaves its last.
    """
    edges = sorted([(at, True) for at in rising] + [(at, False) for at in falling])
    while len(edges) > 1:
        gaps = np.diff([at for at, _ in edges])
        closest = int(np.argmin(gaps))
        if gaps[closest] >= width:
            break
        del edges[closest:closest + 2]
    return (np.array([at for at, up in edges if up]),
            np.array([at for at, up in edges if not up]))


def high_times(time, value, threshold, start=None, stop=None):
    """Period and high time of each whole period inside [start, stop]."""
    rising, falling = merge_glitches(*crossings(time, value, threshold))
    if start is not None:
        rising = rising[rising >= start]
    if stop is not None:
        rising = rising[rising <= stop]
    if rising.size < 2:
        raise DutyError(f"fewer than two rising crossings of {threshold:.4g} V in the window")

    periods = np.diff(rising)
    highs = np.empty(periods.size)
    for k, (begin, end) in enumerate(zip(rising[:-1], rising[1:])):
        fall = falling[(falling > begin) & (falling < end)]
        if fall.size != 1:
            raise DutyError(f"{fall.size} falling crossings in the period from {begin:.6g} s")
        highs[k] = fall[0] - begin
    return periods, highs


def steady_duty(time, value, threshold, start=None, stop=None, steady_s=STEADY_S):
    """Duty over whole periods, refused unless every high time lies within steady_s."""
    periods, highs = high_times(time, value, threshold, start, stop)
    spread = highs.max() - highs.min()
    if spread > steady_s:
        raise DutyError(
            f"high time spreads by {spread * 1e9:.3g} ns over {periods.size} periods, "
            f"more than {steady_s * 1e9:.3g} ns: the node is not steady"
        )
    return highs.sum() / periods.sum()
