# ----------------------------------------------------------------------------
# frame.py   serial frame decoder of the duty counter
# ----------------------------------------------------------------------------
"""Decoder of the duty counter's frame.

The counter shifts count A then count B, 12 bits each and MSB first, one bit
a TCLK cycle, with sdo_valid high for exactly those 24 cycles. Both outputs
change just after a rising TCLK edge, so each bit is read at the next one.
"""

import numpy as np

from odedrive.duty import crossings

WIDTH = 12
BITS = 2 * WIDTH


class FrameError(ValueError):
    pass


def _levels(time, value, at, threshold, name):
    sample = np.interp(at, time, value)
    # A sample between a quarter and three quarters of the swing means the
    # signal moved on the clock edge itself, which no receiver could read.
    if np.any(np.abs(sample - threshold) < 0.5 * threshold):
        raise FrameError(f"{name} is in transition at a TCLK rising edge")
    return sample > threshold


def decode(clock, data, valid, threshold):
    """(code_a, code_b) from (time, value) pairs of TCLK, sdo and sdo_valid."""
    for name, (time, value) in (("TCLK", clock), ("sdo", data), ("sdo_valid", valid)):
        if np.size(time) != np.size(value) or np.size(time) < 2:
            raise FrameError(f"{name}: need matching time and value arrays")

    edges, _ = crossings(*clock, threshold)
    if edges.size == 0:
        raise FrameError("TCLK never rises")
    span = (max(data[0][0], valid[0][0]), min(data[0][-1], valid[0][-1]))
    edges = edges[(edges >= span[0]) & (edges <= span[1])]

    enabled = _levels(*valid, edges, threshold, "sdo_valid")
    bits = _levels(*data, edges, threshold, "sdo")

    runs = np.diff(np.concatenate([[0], enabled.astype(int), [0]]))
    starts, ends = np.nonzero(runs == 1)[0], np.nonzero(runs == -1)[0]
    if starts.size == 0:
        raise FrameError("sdo_valid never high at a TCLK edge: no frame")
    if starts.size > 1:
        raise FrameError(f"{starts.size} frames, expected one")
    if starts[0] == 0:
        raise FrameError("frame already running at the start of the waveform")
    if ends[0] == enabled.size:
        raise FrameError("frame still running at the end of the waveform")
    count = ends[0] - starts[0]
    if count != BITS:
        raise FrameError(f"frame of {count} bits, expected {BITS}")

    frame = bits[starts[0]:ends[0]]
    weights = 1 << np.arange(WIDTH - 1, -1, -1)
    return int(frame[:WIDTH] @ weights), int(frame[WIDTH:] @ weights)
