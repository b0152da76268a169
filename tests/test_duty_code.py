# ----------------------------------------------------------------------------
# test_duty_code.py   duty code figures from a run folder
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from odedrive import duty, duty_code, frame
from test_duty import pwm
from test_frame import bits_of, waveforms

VDD = 1.8


def write_run(folder, duty_a=0.30, duty_b=0.625, codes=(615, 1281), skip=()):
    nodes = {"outp": pwm([duty_a] * 16), "outn": pwm([duty_b] * 16, start=0.7e-6)}
    tclk, sdo, valid = waveforms([bits_of(codes[0]) + bits_of(codes[1])])
    files = dict(nodes, tclk=tclk, sdo=sdo, sdo_valid=valid)
    for name, (time, value) in files.items():
        if name not in skip:
            np.savetxt(folder / f"{name}.txt", np.column_stack([time, value]))


def figures(folder, capsys):
    duty_code.main(["duty_code", "--dir", str(folder), "--vdd", str(VDD)])
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_known_run(tmp_path, capsys):
    write_run(tmp_path)
    printed = figures(tmp_path, capsys)
    assert printed["duty_a_pct"] == pytest.approx(30.0, abs=1e-4)
    assert printed["duty_b_pct"] == pytest.approx(62.5, abs=1e-4)
    assert printed["code_a"] == 615
    assert printed["code_b"] == 1281
    assert printed["error_a_pct"] == pytest.approx(abs(615 / 2049 - 0.30) * 100, abs=1e-4)
    assert printed["error_b_pct"] == pytest.approx(abs(1281 / 2049 - 0.625) * 100, abs=1e-4)
    assert printed["error_a_pct"] < 0.02 and printed["error_b_pct"] < 0.02


@pytest.mark.parametrize("codes", [(1281, 615), (1434, 1281), (615, 768), (307, 1281), (615, 2049)])
def test_wrong_codes_show(tmp_path, capsys, codes):
    # swapped halves, node low counted, node low counted, half of A, B stuck high
    write_run(tmp_path, codes=codes)
    printed = figures(tmp_path, capsys)
    assert max(printed["error_a_pct"], printed["error_b_pct"]) > 10


def test_errors_keep_their_halves():
    assert duty_code.errors_pct((615, 1281), (0.30, 0.625)) == pytest.approx((0.01464, 0.01830), abs=1e-4)
    assert duty_code.errors_pct((1281, 615), (0.625, 0.30)) == pytest.approx((0.01830, 0.01464), abs=1e-4)


def test_supply_from_environment(tmp_path, capsys, monkeypatch):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    duty_code.main(["duty_code"])
    assert "code_b = 1281" in capsys.readouterr().out

    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(duty_code.DutyCodeError):
        duty_code.main(["duty_code"])


@pytest.mark.parametrize("name", ["outp", "outn", "tclk", "sdo", "sdo_valid"])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path, skip=(name,))
    with pytest.raises(duty.DutyError, match=name):
        duty_code.main(["duty_code", "--dir", str(tmp_path), "--vdd", "1.8"])


def test_garbled_frame_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "sdo_valid.txt").write_text("0 0\n1e-9 0\n2e-9 0\n")
    with pytest.raises(frame.FrameError):
        duty_code.main(["duty_code", "--dir", str(tmp_path), "--vdd", "1.8"])


def test_unsteady_node_fails(tmp_path):
    write_run(tmp_path)
    time, value = pwm([0.30] * 15 + [0.30 + 3e-9 * 450e3])
    np.savetxt(tmp_path / "outn.txt", np.column_stack([time, value]))
    with pytest.raises(duty.DutyError, match="not steady"):
        duty_code.main(["duty_code", "--dir", str(tmp_path), "--vdd", "1.8"])


def test_command_exits_non_zero(tmp_path):
    write_run(tmp_path, skip=("sdo",))
    result = subprocess.run([sys.executable, "-m", "odedrive.duty_code", "--dir", str(tmp_path), "--vdd", "1.8"],
                            capture_output=True, text=True, cwd=Path(__file__).parents[1])
    assert result.returncode != 0
    assert "sdo.txt" in result.stderr
    assert "error_a_pct" not in result.stdout
