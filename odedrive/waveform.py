# ----------------------------------------------------------------------------
# waveform.py   reading ngspice wrdata tables
# ----------------------------------------------------------------------------
"""Tables written with `set wr_singlescale` and `set wr_vecnames`."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path, columns):
    """The named columns of a wrdata table, as arrays keyed by name.

    The first column is the scale (time) and must rise strictly.
    """
    path = Path(path)
    try:
        with path.open() as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from error

    if not header or data.shape[0] < 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: no header or fewer than two rows of {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: the scale {header[0]} does not rise")

    table = {"time": data[:, 0]}
    for name in columns:
        if name not in header[1:]:
            raise WaveformError(f"{path}: no column {name}; it has {' '.join(header)}")
        table[name] = data[:, header.index(name)]
    return table


def last_periods(time, periods, period):
    """Start and stop of the last whole periods of a run that ends on a period."""
    stop = time[-1]
    start = stop - periods * period
    if periods < 1 or start < time[0] - 1e-15:
        raise WaveformError(f"the run of {stop:.4g} s holds no {periods} periods of {period:.4g} s")
    return start, stop


def resample(time, values, start, stop, step):
    """Values on a uniform grid from start to stop, by linear interpolation."""
    count = int(round((stop - start) / step))
    if count < 2:
        raise WaveformError("window shorter than two steps")
    grid = start + step * np.arange(count + 1)
    return grid, np.interp(grid, time, values)


def window_integral(time, values, start, stop):
    """Integral of a piecewise linear waveform from start to stop."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s is not inside the run")
    inside = (time > start) & (time < stop)
    knots = np.concatenate([[start], time[inside], [stop]])
    return np.trapezoid(np.interp(knots, time, values), knots)
