# ----------------------------------------------------------------------------
# thd_long.py   THD+N over level and frequency, from one fit
# ----------------------------------------------------------------------------
"""Record of the model's THD+N from 1 mW to full scale and from 20 Hz to
20 kHz. It reads the block runs that a model bench left in its folder, fits
once, and writes doc/thd_long.rst and doc/thd_long.png. A point that fails is
kept in the table with its reason."""

import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from odedrive import curves
from odedrive.model import bench, fit, runs
from odedrive.waveform import WaveformError

ROOT        = Path(__file__).resolve().parents[2]
LEVELS_MW   = (1, 3, 10, 20)
FULL_SCALE  = 0.5
FREQUENCIES = (20, 100, 1e3, 5e3, 10e3, 20e3)


def load_peaks(params):
    """(label, peak load voltage) from 1 mW up to a full-scale input."""
    peaks = [(f"{level} mW", np.sqrt(2 * level * 1e-3 * params.rload)) for level in LEVELS_MW]
    full = FULL_SCALE * runs.closed_loop_gain(params)
    return peaks + [(f"full scale ({full ** 2 / (2 * params.rload) * 1e3:.0f} mW)", full)]


def point(args):
    params, peak, frequency = args
    start = time.monotonic()
    try:
        thdn, _ = runs.thdn(params, frequency=frequency, load_peak=peak)
        return thdn, None, time.monotonic() - start
    except Exception as error:
        return float("nan"), f"{type(error).__name__}: {error}", time.monotonic() - start


def fitted(folder, vdd):
    figures = {}
    for name in bench.BLOCKS:
        figures[name] = fit.read_figures((folder / f"{name}.log").read_text(errors="replace"), fit.FIGURES[name], name)
    return fit.parameters(figures, vdd)


def table(params, peaks, results, command, seconds):
    def cell(value, reason):
        return f"{value:.4f}" if reason is None else f"failed ({reason})"

    header = ["level", "peak (V)"] + [f"{frequency:g} Hz" for frequency in FREQUENCIES]
    rows = []
    for (label, peak), row in zip(peaks, results):
        rows.append([label, f"{peak:.3f}"] + [cell(value, reason) for value, reason, _ in row])
    widths = [max(len(line[column]) for line in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def join(line):
        return "  ".join(entry.ljust(width) for entry, width in zip(line, widths)).rstrip()

    failures = sum(reason is not None for row in results for _, reason, _ in row)
    lines = [
        "THD+N over level and frequency",
        "==============================",
        "",
        "1. Record",
        "---------",
        "",
        "The table gives the model's THD+N in % from one fit of the block runs at tt",
        "(1.8 V, 27 C). The input is a sine sized for each peak at the load, and each",
        "record holds at least 20 ms and two whole cycles after a 2 ms settle. Besides",
        "the harmonics, the residue holds the modulator's idle tones and, as an",
        "estimate of the noise, a seeded sequence sized from the noise bench's .noise",
        f"figure ({params.noise_uvrms:.1f} uVrms at the load). The sweep ran in {seconds / 60:.1f} minutes",
        f"under ``{command}``, and {failures} points failed.",
        "",
        "THD+N (%) at each level and frequency is given below.",
        "",
        rule, join(header), rule, *[join(row) for row in rows], rule,
        "",
        "2. Fit",
        "------",
        "",
        "The fit that every point shares is listed below.",
        "",
    ]
    values = [("Rin", f"{params.rin / 1e3:.2f} kohm"), ("Rf", f"{params.rf / 1e3:.2f} kohm"),
              ("Cint", f"{params.cint * 1e12:.2f} pF"), ("A0", f"{20 * np.log10(params.a0):.1f} dB"),
              ("GBW", f"{params.gbw / 1e6:.2f} MHz"), ("Vpp / VDD", f"{params.vpp_ratio:.4f}"),
              ("droop", f"{params.droop:.2f} %"), ("comparator delay, rise and fall",
              f"{params.cmp_rise * 1e9:.2f} and {params.cmp_fall * 1e9:.2f} ns"),
              ("dead time, rise and fall", f"{params.dead_rise * 1e9:.2f} and {params.dead_fall * 1e9:.2f} ns"),
              ("Ron, pfet and nfet", f"{params.ron_p:.3f} and {params.ron_n:.3f} ohm")]
    width = max(len(name) for name, _ in values)
    rule = "=" * width + "  " + "=" * 16
    lines += [rule, "parameter".ljust(width) + "  value", rule]
    lines += [name.ljust(width) + "  " + value for name, value in values] + [rule, "", ".. image:: thd_long.png", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="odedrive.model.thd_long")
    parser.add_argument("folder", type=Path, help="model bench folder holding the block runs' logs")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)

    start = time.monotonic()
    params = fitted(args.folder, args.vdd)
    peaks = load_peaks(params)
    jobs = [(params, peak, frequency) for _, peak in peaks for frequency in FREQUENCIES]
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        flat = list(pool.map(point, jobs))
    results = [flat[index:index + len(FREQUENCIES)] for index in range(0, len(flat), len(FREQUENCIES))]
    seconds = time.monotonic() - start

    command = "make thd-long"
    (args.out / "thd_long.rst").write_text(table(params, peaks, results, command, seconds))
    series = [(label.split(" (")[0], FREQUENCIES, [value for value, _, _ in row]) for (label, _), row in zip(peaks, results)]
    curves.thd_sweep(series, args.out / "thd_long.png")
    for (label, _), row in zip(peaks, results):
        print(label, " ".join(f"{value:.4g}" if reason is None else "failed" for value, reason, _ in row))
    print(f"thd_long: {len(jobs)} points in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (fit.FitError, WaveformError, OSError) as error:
        sys.exit(f"thd_long: {error}")
