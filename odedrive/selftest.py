# ----------------------------------------------------------------------------
# selftest.py   duty counter bench and reset test in Icarus
# ----------------------------------------------------------------------------
"""Command of the selftest bench.

Both benches are compiled with iverilog and run with vvp in the run folder.
Each prints its own figure line, which is passed on with the bench's
summary lines.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "duty_counter.sv"
TOOLS = ("iverilog", "vvp")

# top, bench sources, figure
BENCHES = (
    ("duty_counter_tb", ("tb/duty_counter_model.sv", "tb/duty_counter_tb.sv"), "failures"),
    ("duty_counter_reset_tb", ("tb/duty_counter_reset_tb.sv",), "reset_unknowns"),
)


class SelftestError(RuntimeError):
    pass


def require_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise SelftestError(f"{' and '.join(missing)} not found on PATH")


def figure(text, name):
    """The count printed as 'name = N', which must appear exactly once."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise SelftestError(f"{len(lines)} lines '{name} = N' in the bench's output, expected 1")
    match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise SelftestError(f"unreadable figure line: {lines[0].strip()}")
    return int(match[1])


def compile_bench(top, sources, folder, rtl=RTL, root=ROOT):
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image), str(rtl)]
    command += [str(root / source) for source in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        lines = (done.stdout + done.stderr).strip().splitlines()
        raise SelftestError(f"iverilog failed on {top} (exit {done.returncode}): {' / '.join(lines[-3:])}")
    return image


def run_bench(image, folder):
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / f"{image.stem}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SelftestError(f"vvp {image.name} exited with {done.returncode}")
    return done.stdout


def measure(folder, rtl=RTL, root=ROOT):
    """{figure: count} of both benches, and their summary lines."""
    require_tools()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    figures, summary = {}, []
    for top, sources, name in BENCHES:
        output = run_bench(compile_bench(top, sources, folder, rtl, root), folder)
        figures[name] = figure(output, name)
        summary += [line for line in output.splitlines() if line and "=" not in line and "$finish" not in line]
    return figures, summary


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m odedrive.selftest")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="folder for builds and logs")
    args = parser.parse_args(argv[1:])
    if not args.out:
        raise SelftestError("no run folder: set SIGNOFF_DIR or pass --out")

    figures, summary = measure(args.out)
    for line in summary:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except SelftestError as problem:
        raise SystemExit(f"selftest: {problem}")
