# ----------------------------------------------------------------------------
# duty_bench.py   settle run, then counting run, of the duty codes
# ----------------------------------------------------------------------------
"""Command of the duty_code bench.

Any XSPICE device makes ngspice take the whole transient at trtol = 1, so
the loop settles in a first run without the counter and hands its node
voltages to a second run that adds the counter and counts. Both decks are a
bench body from benches/ placed behind the corner's header and cells, and run
in the bench's own folder.

The step-size jitter of the settle run keeps the filter's common mode
ringing at 28 kHz (tens of mV at ff_hot), and with its Q near 35 the ring
would outlast the counting window and move the duty by about 1 ns. Before the
hand-over the common mode of the load capacitors and of the inductor fluxes
is therefore set to its mean over the last 32 clock edges, which is its
ring-free value at that phase. The differential parts are kept as written.
The supply inductors' currents, which wrnodev does not write, are passed on
as parameters.
"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from odedrive import duty, duty_code, frame

ROOT = Path(__file__).resolve().parents[1]
SIMULATOR = "ngspice"
RUNS = (("settle", "benches/duty_settle.sp"), ("count", "benches/duty_code.sp"))
SETTINGS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VIN")
FAILURES = ("error", "aborted", "timestep too small", "singular matrix")
SETTLE_TAIL = 16
RING_EDGES = 32
FILTER_PAIRS = (("loadp", "loadn"), ("xflt.flux_p", "xflt.flux_n"))
SUPPLY_CURRENTS = ("start_ivdd", "start_ipvdd", "start_ivss", "start_ipvss")


class BenchError(RuntimeError):
    pass


def settings(environ, names=SETTINGS):
    """Folder, decks' includes, supply and, where asked for, input from the bench's environment."""
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
        vin = float(environ["SIGNOFF_VIN"]) if "SIGNOFF_VIN" in names else None
    except ValueError as error:
        raise BenchError(f"supply or input is not a number: {error}") from error
    if not 0.5 < vdd < 5:
        raise BenchError(f"supply of {vdd} V")
    if vin is not None and not -1 <= vin <= 1:
        raise BenchError(f"input of {vin} V")
    return {
        "header": Path(environ["SIGNOFF_HEADER"]),
        "netlist": Path(environ["SIGNOFF_NETLIST"]),
        "folder": Path(environ["SIGNOFF_DIR"]),
        "vdd": vdd,
        "vin": vin,
    }


def deck(body, header, netlist, vin, root=ROOT, params=None):
    """Deck text: the body's title line, header, cells, input and params, then the body.

    A bench's own include without a folder (ota_network.spice) is taken from
    benches/, because the deck runs in the bench's folder; one that benches/
    does not hold (start.ic, written by the settle run) stays in that folder.
    """
    title, newline, rest = body.partition("\n")
    if not newline or not title.strip() or title.startswith(("*", ".")):
        raise BenchError("bench body does not start with a title line")
    lines = [title, f".include {header}", f".include {netlist}"]
    if vin is not None:
        lines.append(f".param vin={vin}")
    lines += [f".param {name}={value:.9g}" for name, value in (params or {}).items()]

    def bench_file(match):
        name = match.group(1)
        return f".include {root}/benches/{name}" if (Path(root) / "benches" / name).is_file() else match.group(0)

    rest = re.sub(r"^\.include\s+([^/$\s]+)\s*$", bench_file, rest, flags=re.MULTILINE)
    return "\n".join(lines) + "\n" + rest.replace("$ROOT", str(root))


def failure(log):
    """First line of an ngspice log that reports a failed run, else None."""
    for line in log.splitlines():
        if any(word in line.lower() for word in FAILURES):
            return line.strip()
    return None


def simulate(name, text, folder):
    """Run one deck in folder and return its wall time in seconds."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log_path = folder / f"{name}.log"

    start = time.monotonic()
    with log_path.open("w") as log:
        result = subprocess.run([SIMULATOR, "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start

    line = failure(log_path.read_text(errors="replace"))
    if result.returncode != 0 or line:
        raise BenchError(f"{name} run failed (exit {result.returncode}): {line or 'see ' + log_path.name}")
    return seconds


def handover(settle_highs, window_highs):
    """Step from the settle run's last periods to the first counting period, and the window's spread."""
    if len(settle_highs) < SETTLE_TAIL or len(window_highs) < 2:
        raise BenchError(f"{len(settle_highs)} settle and {len(window_highs)} window periods")
    tail = settle_highs[-SETTLE_TAIL:]
    return window_highs[0] - sum(tail) / len(tail), max(window_highs) - min(window_highs)


def read_columns(path, count):
    """Time and count value columns of a wrdata file of count vectors."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error
    if table.shape[1] != 2 * count or table.shape[0] < 3 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: expected {2 * count} finite columns, got {table.shape}")
    return table[:, 0], table[:, 1::2].T


def ring_free(time, columns, period, edges=RING_EDGES):
    """End values of (p, n) column pairs with each pair's common mode at its mean over edges clock edges."""
    at = time[-1] - period * np.arange(edges)
    if at[-1] < time[0] or period <= 0:
        raise BenchError(f"{edges} clock edges of {period:.4g} s do not fit in the kept {time[-1] - time[0]:.4g} s")
    values, moves = [], []
    for positive, negative in zip(columns[0::2], columns[1::2]):
        mean = np.mean((np.interp(at, time, positive) + np.interp(at, time, negative)) / 2)
        half = (positive[-1] - negative[-1]) / 2
        values += [mean + half, mean - half]
        moves.append((positive[-1] + negative[-1]) / 2 - mean)
    return values, moves


def set_ic(text, values):
    """wrnodev text with the .ic value of each named node replaced."""
    for node, value in values.items():
        pattern = re.compile(rf"^\.ic v\({re.escape(node)}\) = \S+$", re.MULTILINE)
        text, count = pattern.subn(f".ic v({node}) = {value:.9g}", text)
        if count != 1:
            raise BenchError(f"{count} .ic lines for v({node})")
    return text


def hand_over(folder, vdd):
    """Write start.ic: settle.ic with the filter's common-mode ring taken out, and the supply currents."""
    periods, _ = duty.high_times(*duty.read_waveform(folder / "settle_outp.txt"), vdd / 2)
    nodes = [node for pair in FILTER_PAIRS for node in pair]
    time, columns = read_columns(folder / "settle_filter.txt", len(nodes))
    values, moves = ring_free(time, columns, float(np.mean(periods[-SETTLE_TAIL:])))
    text = set_ic((folder / "settle.ic").read_text(), dict(zip(nodes, values)))

    _, currents = read_columns(folder / "settle_supply.txt", len(SUPPLY_CURRENTS))
    text += "".join(f".param {name} = {column[-1]:.9g}\n" for name, column in zip(SUPPLY_CURRENTS, currents))
    (folder / "start.ic").write_text(text)
    return moves


def main(environ):
    setup = settings(environ)
    folder, vdd = setup["folder"], setup["vdd"]

    for name, body in RUNS:
        print(f"duty_code: {name} run at vin = {setup['vin']:g} V", file=sys.stderr, flush=True)
        text = deck((ROOT / body).read_text(), setup["header"], setup["netlist"], setup["vin"])
        print(f"{name}_s = {simulate(name, text, folder):.1f}", flush=True)
        if name == "settle":
            load_move, flux_move = hand_over(folder, vdd)
            print(f"ring_load_mv = {load_move * 1e3:.3f}")
            print(f"ring_flux_ma = {flux_move * 10:.4f}", flush=True)

    # The window is printed before it is judged, so a refused one still shows.
    for node, half in zip(duty_code.NODES, "ab"):
        _, settle = duty.high_times(*duty.read_waveform(folder / f"settle_{node}.txt"), vdd / 2)
        _, window = duty.high_times(*duty.read_waveform(folder / f"{node}.txt"), vdd / 2)
        step, spread = handover(settle, window)
        print(f"handover_{half}_ns = {step * 1e9:.3f}")
        print(f"spread_{half}_ns = {spread * 1e9:.3f}")
        print(f"first_{half}_ns = {window[0] * 1e9:.3f}")
        print(f"last_{half}_ns = {window[-1] * 1e9:.3f}", flush=True)

    duty_code.report(*duty_code.measure(folder, vdd))


if __name__ == "__main__":
    try:
        main(os.environ)
    except (BenchError, OSError, duty_code.DutyCodeError, duty.DutyError, frame.FrameError) as error:
        raise SystemExit(f"duty_code: {error}")
