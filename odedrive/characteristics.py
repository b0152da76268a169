# ----------------------------------------------------------------------------
# characteristics.py   datasheet table from a sign-off run
# ----------------------------------------------------------------------------
"""Electrical characteristics from the values of a `signoff run`.

    python3 -m odedrive.characteristics VALUES_CSV RUN OUT_RST LIMITS_TOML [...]
    python3 -m odedrive.characteristics --markdown VALUES_CSV RUN - LIMITS_TOML [...]

The second form prints the same rows as a Markdown table, for the README.

Each row of the limits files gets its limit, its figure at tt and its worst
corner. A row judged as mean and three sigma over seeds gives the span that
signoff reports. A
row with no value says so.
"""

import argparse
import csv
import tomllib
from pathlib import Path

from odedrive.waveform import WaveformError

HEADER = ["row", "limit", "tt", "worst corner", "netlist", "unit"]


def read_values(path):
    """Values of each row, as (where, value, netlist) in file order."""
    rows = {}
    try:
        with Path(path).open() as handle:
            for record in csv.DictReader(handle):
                value = float(record["value"])
                rows.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise WaveformError(f"{path}: {error}") from error
    if not rows:
        raise WaveformError(f"{path}: no values")
    return rows


def read_specs(paths):
    specs = []
    for path in paths:
        try:
            specs += tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise WaveformError(f"{path}: {error}") from error
    return specs


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"{low:g} or more" if low is not None else f"{high:g} or less"


def worst(spec, values):
    """The value and place furthest toward the row's bound."""
    if "min" in spec and "max" not in spec:
        return min(values, key=lambda item: item[1])
    if "max" in spec and "min" not in spec:
        return max(values, key=lambda item: item[1])
    middle = (spec["min"] + spec["max"]) / 2
    return max(values, key=lambda item: abs(item[1] - middle))


def three_sigma(values):
    """The span that signoff gives as mean minus and plus three sigma."""
    numbers = [value for _, value, _ in values]
    if len(numbers) != 2:
        raise WaveformError(f"a three-sigma row gives its two bounds, not {len(numbers)} values")
    return f"{min(numbers):.4g} to {max(numbers):.4g} ({values[0][0]})"


def row_cells(spec, values):
    name, unit = spec["name"], spec.get("unit", "")
    source = "model" if spec["figure"].startswith("model.") else None
    if not values:
        return [name, limit_text(spec), "not run", "", "", unit]
    if spec.get("statistic") == "3sigma":
        return [name, limit_text(spec), three_sigma(values), "tt only", source or values[0][2], unit]
    typical = [value for where, value, _ in values if where.split()[0] == "tt"]
    where, value, netlist = worst(spec, values)
    typical_text = ", ".join(dict.fromkeys(f"{v:.4g}" for v in typical))
    corners = {w.split()[0] for w, _, _ in values}
    worst_text = "tt only" if corners == {"tt"} else f"{value:.4g} at {where}"
    return [name, limit_text(spec), typical_text, worst_text, source or netlist, unit]


def table(specs, rows, run):
    lines = [
        f"The figures below come from {run}. The worst corner is the one",
        "furthest toward the limit over the four corners and, where a row",
        "names them, both inputs.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 22 16 18 22 12 10",
        "",
    ]
    for cells in [HEADER] + [row_cells(spec, rows.get(spec["name"], [])) for spec in specs]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def markdown(specs, rows):
    table_rows = [HEADER] + [row_cells(spec, rows.get(spec["name"], [])) for spec in specs]
    lines = ["| " + " | ".join(cells) + " |" for cells in table_rows]
    lines.insert(1, "|" + "---|" * len(HEADER))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="odedrive.characteristics")
    parser.add_argument("--markdown", action="store_true", help="print a Markdown table; OUT must be -")
    parser.add_argument("values")
    parser.add_argument("run")
    parser.add_argument("out")
    parser.add_argument("limits", nargs="+")
    args = parser.parse_args(argv)

    if args.markdown and args.out != "-":
        parser.error("--markdown prints its table: give - as OUT")
    rows = read_values(args.values)
    specs = read_specs(args.limits)
    if args.markdown:
        print(markdown(specs, rows), end="")
        return
    text = "..\n   Generated by python3 -m odedrive.characteristics; do not edit.\n\n"
    Path(args.out).write_text(text + table(specs, rows, args.run))


if __name__ == "__main__":
    main()
