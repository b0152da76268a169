# ----------------------------------------------------------------------------
# flow_figures.py   slacks and violations of the routed counter
# ----------------------------------------------------------------------------
"""Figures of the flow bench.

Each timing log is the output of flow/timing.tcl at one corner. The routing
count comes from the detailed router's report and the DRC count from
KLayout's report database, and the printed figure is their sum.
"""

import argparse
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

SLACK_NAMES = ("setup_slack_ns", "hold_slack_ns")

# OpenSTA reports about 1e30 when no path is constrained
UNCONSTRAINED_NS = 1e6

SLACK_LINE = re.compile(r"^(setup_slack_ns|hold_slack_ns) = (\S+)$")


class FlowReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None


def slacks(path):
    """Worst setup and hold slack from one timing log."""
    found = {}
    for line in read_text(path).splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name in found:
            raise FlowReportError(f"{path}: {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowReportError(f"{path}: {name} is not a number: {text}") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise FlowReportError(f"{path}: {name} = {text}, no constrained path")
        found[name] = value

    missing = [name for name in SLACK_NAMES if name not in found]
    if missing:
        raise FlowReportError(f"{path}: no {', '.join(missing)}")
    return found["setup_slack_ns"], found["hold_slack_ns"]


def route_violations(path):
    """Markers in the detailed router's DRC report; an empty report has none."""
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowReportError(f"{path}:{number}: unexpected line: {line.strip()}")
    return count


def klayout_violations(path):
    """Items in a KLayout report database."""
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None
    except ElementTree.ParseError as error:
        raise FlowReportError(f"{path}: not XML: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowReportError(f"{path}: not a KLayout report database")
    return len(items.findall("item"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="odedrive.flow_figures")
    parser.add_argument("--slow", required=True, help="timing log at ss_100C_1v60")
    parser.add_argument("--fast", required=True, help="timing log at ff_n40C_1v95")
    parser.add_argument("--route-drc", required=True, help="5_route_drc.rpt")
    parser.add_argument("--klayout-drc", required=True, help="6_drc.lyrdb")
    args = parser.parse_args(argv)

    setup_slow, hold_slow = slacks(args.slow)
    setup_fast, hold_fast = slacks(args.fast)
    violations = route_violations(args.route_drc) + klayout_violations(args.klayout_drc)

    print(f"setup_slack_slow_ns = {setup_slow:.4f}")
    print(f"hold_slack_slow_ns = {hold_slow:.4f}")
    print(f"setup_slack_fast_ns = {setup_fast:.4f}")
    print(f"hold_slack_fast_ns = {hold_fast:.4f}")
    print(f"drc_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowReportError as error:
        sys.exit(f"flow_figures: {error}")
