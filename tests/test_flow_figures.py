# ----------------------------------------------------------------------------
# test_flow_figures.py   slacks and violations of the routed counter
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from odedrive import flow_figures
from odedrive.flow_figures import FlowReportError

ROOT = Path(__file__).resolve().parents[1]

ROUTE_REPORT = """\
violation type: Short
\tsrcs: net:_003_ net:_238_
\tbbox = (24.0800, 91.2100) - (24.2200, 91.3500) on Layer met1
violation type: Short
\tsrcs: net:_003_ net:count_b\\[3\\]
\tbbox = (24.0800, 90.9300) - (24.2200, 91.0700) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_101_ net:sdo
\tbbox = (30.1000, 12.4000) - (30.2400, 12.5400) on Layer met2
"""

ITEM = """\
  <item>
   <tags/>
   <category>'m1.1'</category>
   <cell>duty_counter</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <comment/>
   <image/>
   <values>
    <value>edge-pair: (0,0;0,5)|(0.1,5;0.1,0)</value>
   </values>
  </item>
"""


def lyrdb(items):
    return ('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <top-cell>duty_counter</top-cell>\n'
            f" <items>\n{ITEM * items} </items>\n</report-database>\n")


def timing_log(setup, hold):
    return ("Found 9 unannotated drivers.\n"
            "            3.498   slack (MET)\n"
            f"setup_slack_ns = {setup}\nhold_slack_ns = {hold}\n")


def write_run(tmp_path, slow=("3.4984", "0.6263"), fast=("4.3799", "0.1573"), route=ROUTE_REPORT, items=2):
    files = {
        "slow": ("timing_slow.log", timing_log(*slow)),
        "fast": ("timing_fast.log", timing_log(*fast)),
        "route-drc": ("5_route_drc.rpt", route),
        "klayout-drc": ("6_drc.lyrdb", lyrdb(items)),
    }
    argv = []
    for option, (name, text) in files.items():
        (tmp_path / name).write_text(text)
        argv += [f"--{option}", str(tmp_path / name)]
    return argv


def figures(argv, capsys):
    flow_figures.main(argv)
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_known_run(tmp_path, capsys):
    printed = figures(write_run(tmp_path), capsys)
    assert printed == {
        "setup_slack_slow_ns": "3.4984",
        "hold_slack_slow_ns": "0.6263",
        "setup_slack_fast_ns": "4.3799",
        "hold_slack_fast_ns": "0.1573",
        "drc_violations": "5",
    }


def test_corners_keep_their_files(tmp_path, capsys):
    printed = figures(write_run(tmp_path, slow=("1.5", "-0.25"), fast=("-0.75", "2.0")), capsys)
    assert float(printed["setup_slack_slow_ns"]) == 1.5
    assert float(printed["hold_slack_slow_ns"]) == -0.25
    assert float(printed["setup_slack_fast_ns"]) == -0.75
    assert float(printed["hold_slack_fast_ns"]) == 2.0


def test_hold_printed_first(tmp_path):
    path = tmp_path / "timing.log"
    path.write_text("hold_slack_ns = 0.2\nsetup_slack_ns = 7.1\n")
    assert flow_figures.slacks(path) == (7.1, 0.2)


def test_clean_reports_count_zero(tmp_path, capsys):
    printed = figures(write_run(tmp_path, route="", items=0), capsys)
    assert printed["drc_violations"] == "0"


@pytest.mark.parametrize("route, items, total", [(ROUTE_REPORT, 0, 3), ("", 4, 4)])
def test_each_report_counts(tmp_path, capsys, route, items, total):
    printed = figures(write_run(tmp_path, route=route, items=items), capsys)
    assert printed["drc_violations"] == str(total)


@pytest.mark.parametrize("text", [
    "setup_slack_ns = 3.4984\n",
    "setup_slack_ns = 3.4984\nhold_slack_ns = 3.4x\n",
    "setup_slack_ns = 1e+30\nhold_slack_ns = 0.5\n",
    "setup_slack_ns = nan\nhold_slack_ns = 0.5\n",
    "setup_slack_ns = 3.4984\nhold_slack_ns = 0.5\nhold_slack_ns = 0.4\n",
    "Error: timing.tcl, 14 cannot read file /x.\n",
    "",
])
def test_garbled_timing_fails(tmp_path, text):
    path = tmp_path / "timing.log"
    path.write_text(text)
    with pytest.raises(FlowReportError):
        flow_figures.slacks(path)


@pytest.mark.parametrize("text", [ROUTE_REPORT + "Segmentation fault\n", "[ERROR DRT-0001] no guide\n"])
def test_garbled_route_report_fails(tmp_path, text):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text(text)
    with pytest.raises(FlowReportError):
        flow_figures.route_violations(path)


@pytest.mark.parametrize("text", [
    "DRC not supported on this platform\n",
    '<?xml version="1.0"?>\n<report-database>\n <top-cell>duty_counter</top-cell>\n</report-database>\n',
    '<?xml version="1.0"?>\n<other>\n <items>\n </items>\n</other>\n',
    lyrdb(2)[:200],
    "",
])
def test_garbled_klayout_report_fails(tmp_path, text):
    path = tmp_path / "6_drc.lyrdb"
    path.write_text(text)
    with pytest.raises(FlowReportError):
        flow_figures.klayout_violations(path)


@pytest.mark.parametrize("missing", ["timing_slow.log", "timing_fast.log", "5_route_drc.rpt", "6_drc.lyrdb"])
def test_missing_report_exits_nonzero(tmp_path, missing):
    argv = write_run(tmp_path)
    (tmp_path / missing).unlink()
    result = subprocess.run([sys.executable, "-m", "odedrive.flow_figures", *argv], capture_output=True, text=True,
                            cwd=ROOT)
    assert result.returncode != 0
    assert "drc_violations" not in result.stdout
    assert missing in result.stderr
