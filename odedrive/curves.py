# ----------------------------------------------------------------------------
# curves.py   typical curves of the datasheet
# ----------------------------------------------------------------------------
"""Small PNG curves from bench runs and from the sign-off report.

    python3 -m odedrive.curves startup RUN_FOLDER PNG
    python3 -m odedrive.curves efficiency PNG RUN_FOLDER [RUN_FOLDER ...]
    python3 -m odedrive.curves duty-codes VALUES_CSV PNG
    python3 -m odedrive.curves spectrum MODEL_FOLDER PNG

thd_sweep draws the model's THD+N sweep for odedrive.model.thd_long.
"""

import argparse
import csv
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from odedrive.model import fit  # noqa: E402
from odedrive.settling import moving_average  # noqa: E402
from odedrive.waveform import WaveformError, read_table  # noqa: E402

TSW = 1 / 450e3
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def axes(title, xlabel, ylabel):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.set_title(title, fontsize=10)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, alpha=0.3)
    return figure, axis


def startup(folder, png):
    ramp = read_table(Path(folder) / "ramp.txt", ("v_source", "v_load"))
    time_us = ramp["time"] * 1e6
    figure, axis = axes("Start-up at 0.25 V input", "time (us)", "voltage (V)")
    axis.plot(time_us, ramp["v_source"], label="supply source")
    axis.plot(time_us, moving_average(ramp["time"], ramp["v_load"], TSW), label="load, period average")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def efficiency(png, folders):
    points = []
    for folder in folders:
        log = Path(folder) / "post.log"
        try:
            values = fit.read_figures(log.read_text(), ("load_power_mw", "efficiency_pct"), log)
        except (OSError, fit.FitError) as error:
            raise WaveformError(str(error)) from error
        points.append((values["load_power_mw"], values["efficiency_pct"]))
    if len(points) < 2:
        raise WaveformError("fewer than two efficiency runs")
    points.sort()
    figure, axis = axes("Efficiency, DC into 32 ohm", "load power (mW)", "efficiency (%)")
    axis.plot([p for p, _ in points], [e for _, e in points], "o-")
    axis.axhline(85, color="gray", linestyle="--", linewidth=1)
    figure.tight_layout()
    figure.savefig(png)


def duty_codes(values_csv, png):
    errors = {}
    with Path(values_csv).open() as handle:
        for row in csv.DictReader(handle):
            if row.get("row") in ("duty_code_a", "duty_code_b"):
                where = row["where"]
                corner = next((c for c in CORNERS if where.startswith(c)), None)
                if corner is None:
                    raise WaveformError(f"{values_csv}: unknown corner in {where!r}")
                key = (row["row"], corner, "0.1 V" if "0.1" in where else "0 V")
                errors[key] = max(errors.get(key, 0.0), float(row["value"]))
    if not errors:
        raise WaveformError(f"{values_csv}: no duty-code values")
    figure, axis = axes("Duty-code error", "corner", "error (% of period)")
    width = 0.2
    series = [(half, vin) for half in ("duty_code_a", "duty_code_b") for vin in ("0 V", "0.1 V")]
    for index, (half, vin) in enumerate(series):
        heights = [errors.get((half, corner, vin), float("nan")) for corner in CORNERS]
        positions = [c + (index - 1.5) * width for c in range(len(CORNERS))]
        axis.bar(positions, heights, width, label=f"{half[-1].upper()} at {vin}")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.axhline(0.2, color="gray", linestyle="--", linewidth=1)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(png)


def spectrum(folder, png, vdd=1.8):
    """Model's load spectrum at 1 kHz and 10 mW, from a model bench's block runs."""
    from odedrive.model import runs, spectrum as model_spectrum, thd_long

    params = thd_long.fitted(Path(folder), vdd)
    load, rate = runs.sine_record(params)
    frequency, power = model_spectrum.bin_power(load, rate)
    reference = power[(frequency > 990) & (frequency < 1010)].max()
    inside = (frequency >= 20) & (frequency <= 20e3)
    figure, axis = axes("Model load spectrum, 1 kHz at 10 mW, tt", "frequency (Hz)", "level against the tone (dB)")
    axis.semilogx(frequency[inside], 10 * np.log10(power[inside] / reference), linewidth=0.7)
    axis.set_ylim(-160, 5)
    figure.tight_layout()
    figure.savefig(png)


def thd_sweep(series, png):
    """Model's THD+N against frequency, one line a level: series of (label, frequencies, values)."""
    if not series:
        raise WaveformError("no THD+N series")
    figure, axis = axes("Model THD+N against frequency, tt", "frequency (Hz)", "THD+N (%)")
    for label, frequencies, values in series:
        if len(frequencies) != len(values) or not len(values):
            raise WaveformError(f"{label}: {len(frequencies)} frequencies and {len(values)} values")
        axis.loglog(frequencies, values, "o-", markersize=3, label=label)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="odedrive.curves")
    commands = parser.add_subparsers(dest="curve", required=True)
    command = commands.add_parser("startup")
    command.add_argument("folder")
    command.add_argument("png")
    command = commands.add_parser("efficiency")
    command.add_argument("png")
    command.add_argument("folders", nargs="+")
    command = commands.add_parser("duty-codes")
    command.add_argument("values_csv")
    command.add_argument("png")
    command = commands.add_parser("spectrum")
    command.add_argument("folder")
    command.add_argument("png")
    args = parser.parse_args(argv)

    if args.curve == "startup":
        startup(args.folder, args.png)
    elif args.curve == "efficiency":
        efficiency(args.png, args.folders)
    elif args.curve == "duty-codes":
        duty_codes(args.values_csv, args.png)
    else:
        spectrum(args.folder, args.png)


if __name__ == "__main__":
    main()
