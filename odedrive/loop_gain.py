# ----------------------------------------------------------------------------
# loop_gain.py   loop gain and phase margin from injection runs
# ----------------------------------------------------------------------------
"""Middlebrook's double injection.

A deck breaks the loop at one point with a series voltage source and, in a
second run, a shunt current source. Each run is written by ngspice's wrdata
as columns: frequency, real and imaginary part of the two probes.
"""

import sys
from pathlib import Path

import numpy as np


class LoopGainError(ValueError):
    pass


def combine(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios."""
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def crossover(frequency, gain):
    """Unity-gain frequency and phase margin of a loop gain T(f).

    The phase margin is 180 deg plus the phase of T at |T| = 1, with the phase
    unwrapped from the lowest frequency, where T must be positive and large.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 3 or frequency.size != gain.size:
        raise LoopGainError("need matching frequency and gain arrays of 3 or more points")
    if not np.all(np.isfinite(gain)) or np.any(np.diff(frequency) <= 0):
        raise LoopGainError("gain not finite or frequency not rising")

    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopGainError(f"loop gain {magnitude[0]:.3g} at the lowest frequency, no crossover above it")
    if abs(np.angle(gain[0], deg=True)) > 90:
        raise LoopGainError("loop gain is negative at the lowest frequency: positive feedback")

    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise LoopGainError("loop gain stays above 1 over the whole sweep")
    index = below[0]

    log_f = np.log10(frequency[index - 1:index + 1])
    log_m = np.log10(magnitude[index - 1:index + 1])
    share = (0 - log_m[0]) / (log_m[1] - log_m[0])
    unity_hz = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))

    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase_at_unity = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return unity_hz, 180.0 + phase_at_unity


def read_injection(path):
    """Frequency and the ratio -probe2/probe1 from a wrdata file of two probes.

    Voltage injection writes v(after) then v(before) of the series source, so
    the ratio is the return over the drive; current injection likewise.
    """
    path = Path(path)
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopGainError(f"{path}: {error}") from error
    if table.shape[1] != 6 or table.shape[0] < 3:
        raise LoopGainError(f"{path}: expected 6 columns of 3 or more rows, got {table.shape}")
    frequency = table[:, 0]
    drive = table[:, 1] + 1j * table[:, 2]
    ret = table[:, 4] + 1j * table[:, 5]
    if np.any(drive == 0):
        raise LoopGainError(f"{path}: zero drive")
    return frequency, -ret / drive


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: python3 -m odedrive.loop_gain FIGURE_PREFIX VOLTAGE_FILE CURRENT_FILE")
    prefix, voltage_file, current_file = argv[1:]
    frequency, tv = read_injection(voltage_file)
    frequency_i, ti = read_injection(current_file)
    if not np.allclose(frequency, frequency_i):
        raise LoopGainError("the two injection runs have different frequencies")
    unity_hz, margin = crossover(frequency, combine(tv, ti))
    print(f"{prefix}unity_mhz = {unity_hz / 1e6:.6g}")
    print(f"{prefix}phase_margin_deg = {margin:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except LoopGainError as error:
        raise SystemExit(f"loop_gain: {error}")
