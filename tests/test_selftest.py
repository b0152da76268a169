# ----------------------------------------------------------------------------
# test_selftest.py   duty counter benches in Icarus
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

from odedrive import selftest


def test_figure_read():
    text = "clock comparisons: 10, failed 3\nfailures = 3\n"
    assert selftest.figure(text, "failures") == 3
    assert selftest.figure("reset_unknowns = 0", "reset_unknowns") == 0


@pytest.mark.parametrize("text", [
    "",
    "failures counts failed clock comparisons\n",
    "failures = \n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 1.5\n",
    "failures = 0\nfailures = 0\n",
])
def test_figure_garbled(text):
    with pytest.raises(selftest.SelftestError):
        selftest.figure(text, "failures")


def test_tools_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(selftest.SelftestError, match="not found"):
        selftest.measure(tmp_path / "run")


def test_compile_fails(tmp_path):
    broken = tmp_path / "duty_counter.sv"
    broken.write_text(selftest.RTL.read_text().replace("endmodule", ""))
    with pytest.raises(selftest.SelftestError, match="iverilog failed"):
        selftest.measure(tmp_path / "run", rtl=broken)


def test_figure_line_missing(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "iverilog").write_text('#!/bin/sh\nwhile [ "$1" != "-o" ]; do shift; done\ntouch "$2"\n')
    (tools / "vvp").write_text("#!/bin/sh\necho 'clock comparisons: 0, failed 0'\n")
    for tool in tools.iterdir():
        tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    with pytest.raises(selftest.SelftestError, match="failures"):
        selftest.measure(tmp_path / "run")


def test_no_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "odedrive.selftest"], cwd=selftest.ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "failures" not in done.stdout


def test_clean_counter(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    figures, summary = selftest.measure("run")
    assert figures == {"failures": 0, "reset_unknowns": 0}
    assert any(line.startswith("frames: ") for line in summary)


@pytest.mark.parametrize("old, new", [
    ("{next_a, next_b}", "{next_b, next_a}"),
    ("~samp_a_s", "samp_a_s"),
    ("sdo       <= frame[FRAME-1]", "sdo       <= frame[0]"),
])
def test_wrong_counter_fails(tmp_path, old, new):
    # swapped halves, high samples counted, LSB first
    source = selftest.RTL.read_text()
    assert old in source
    wrong = tmp_path / "duty_counter.sv"
    wrong.write_text(source.replace(old, new))
    figures, _ = selftest.measure(tmp_path / "run", rtl=wrong)
    assert figures["failures"] > 0


def test_unreset_output_shows(tmp_path):
    source = selftest.RTL.read_text()
    wrong = tmp_path / "duty_counter.sv"
    wrong.write_text(source.replace("      sdo       <= 1'b0;\n      sdo_valid <= 1'b0;\n    end else if",
                                    "      sdo_valid <= 1'b0;\n    end else if", 1))
    assert wrong.read_text() != source
    figures, _ = selftest.measure(tmp_path / "run", rtl=wrong)
    assert figures["reset_unknowns"] > 0
