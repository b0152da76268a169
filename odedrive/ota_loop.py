# ----------------------------------------------------------------------------
# ota_loop.py   the OTA's common-mode loops from the ota_loop bench's runs
# ----------------------------------------------------------------------------
"""Common-mode loop gains of the OTA in its integrator network.

The CMFB loop closes inside the OTA cell, so no injection at its pins breaks
it. benches/ota_loop.sp measures its two halves in the closed loop, each with
an AC current into the node where that half starts, and writes them as
injection files (see loop_gain.read_injection): cm_f.txt gives the forward half
F, from the sense node to the mirror node, and cm_b.txt the return half B. The
loop gain is their product, T = F B.

The outer common-mode loop, through Cint and the OTA's input common mode, does
pass the output pins; the bench breaks it there by Middlebrook's double
injection in common mode (cmo_v.txt, cmo_i.txt) with the CMFB closed. Its
gain should stay below 1, so it is reported by its peak; should it cross 1,
its phase margin is printed too.
"""

import sys
from pathlib import Path

import numpy as np

from odedrive import loop_gain


def cmfb_gain(forward_file, return_file):
    """Frequency and the CMFB loop gain F B from the two half-loop runs."""
    frequency, forward = loop_gain.read_injection(forward_file)
    frequency_b, backward = loop_gain.read_injection(return_file)
    if not np.allclose(frequency, frequency_b):
        raise loop_gain.LoopGainError("the two half-loop runs have different frequencies")
    return frequency, forward * backward


def outer_gain(voltage_file, current_file):
    """Frequency and the outer common-mode loop gain from Middlebrook's two runs."""
    frequency, tv = loop_gain.read_injection(voltage_file)
    frequency_i, ti = loop_gain.read_injection(current_file)
    if not np.allclose(frequency, frequency_i):
        raise loop_gain.LoopGainError("the two injection runs have different frequencies")
    return frequency, loop_gain.combine(tv, ti)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m odedrive.ota_loop RUN_FOLDER")
    folder = Path(argv[1])
    frequency, gain = cmfb_gain(folder / "cm_f.txt", folder / "cm_b.txt")
    unity_hz, margin = loop_gain.crossover(frequency, gain)
    print(f"cm_unity_mhz = {unity_hz / 1e6:.6g}")
    print(f"cm_phase_margin_deg = {margin:.4g}")
    frequency, outer = outer_gain(folder / "cmo_v.txt", folder / "cmo_i.txt")
    peak_db = 20 * np.log10(np.abs(outer).max())
    print(f"cm_outer_peak_db = {peak_db:.4g}")
    if peak_db >= 0:
        print(f"cm_outer_phase_margin_deg = {loop_gain.crossover(frequency, outer)[1]:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except loop_gain.LoopGainError as error:
        raise SystemExit(f"ota_loop: {error}")
