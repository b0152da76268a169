# ----------------------------------------------------------------------------
# duty_code.py   duty codes against the bridge nodes' duty
# ----------------------------------------------------------------------------
"""Figures of the duty code benches, as a post script or from duty_bench.

The counting deck writes five wrdata files into its run folder: outp.txt
and outn.txt (the bridge nodes of halves A and B over the counting window),
and tclk.txt, sdo.txt and sdo_valid.txt (the counter's frame). Each node's
duty is taken at VDD/2 crossings and must be steady within 1 ns before its
code is compared.
"""

import argparse
import os
import sys
from pathlib import Path

from odedrive import duty, frame

WINDOW = 2049
NODES = ("outp", "outn")
FRAME_FILES = ("tclk", "sdo", "sdo_valid")


class DutyCodeError(ValueError):
    pass


def errors_pct(codes, duties):
    """Distance of each code from its node's duty, in % of the period."""
    return tuple(abs(code / WINDOW - value) * 100 for code, value in zip(codes, duties))


def measure(folder, vdd):
    folder = Path(folder)
    threshold = vdd / 2

    duties = []
    for node in NODES:
        time, value = duty.read_waveform(folder / f"{node}.txt")
        duties.append(duty.steady_duty(time, value, threshold))

    clock, data, valid = (duty.read_waveform(folder / f"{name}.txt") for name in FRAME_FILES)
    codes = frame.decode(clock, data, valid, threshold)
    return duties, codes


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m odedrive.duty_code")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder of the deck")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), help="supply in V")
    args = parser.parse_args(argv[1:])
    if args.dir is None or args.vdd is None:
        raise DutyCodeError("run folder or supply unknown: set SIGNOFF_DIR and SIGNOFF_VDD or pass --dir and --vdd")
    vdd = float(args.vdd)
    if not 0.5 < vdd < 5:
        raise DutyCodeError(f"supply of {vdd} V")

    report(*measure(args.dir, vdd))


def report(duties, codes):
    error_a, error_b = errors_pct(codes, duties)
    print(f"duty_a_pct = {duties[0] * 100:.5f}")
    print(f"duty_b_pct = {duties[1] * 100:.5f}")
    print(f"code_a = {codes[0]}")
    print(f"code_b = {codes[1]}")
    print(f"error_a_pct = {error_a:.5f}")
    print(f"error_b_pct = {error_b:.5f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (DutyCodeError, duty.DutyError, frame.FrameError) as error:
        raise SystemExit(f"duty_code: {error}")
