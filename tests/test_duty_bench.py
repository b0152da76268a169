# ----------------------------------------------------------------------------
# test_duty_bench.py   two-run duty code bench command
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from odedrive import duty, duty_bench
from test_duty import PERIOD, pwm
from test_duty_code import write_run

VDD = 1.8


def environment(folder, **changes):
    values = {
        "SIGNOFF_HEADER": str(folder / "header.spice"),
        "SIGNOFF_NETLIST": str(folder / "cells.spice"),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_VDD": "1.8",
        "SIGNOFF_VIN": "0.1",
    }
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def fake_simulator(folder, script):
    path = folder / "fake_ngspice"
    path.write_text("#!/bin/sh\n" + script + "\n")
    path.chmod(0o755)
    return str(path)


SETTLE_IC = """* Intermediate Transient Solution
.ic v(vsrc) = 1.8
.ic v(xflt.flux_p) = 0.0599889
.ic v(loadp) = 0.997875
.ic v(xflt.flux_n) = 0.0599889
.ic v(loadn) = 0.997875
.ic v(xdut.xsrv.int) = 0.991291
"""


def ringing(time, centre, swing, ring=10e-3):
    """(p, n) pair with a differential swing and a common mode ringing at 1/16 of the clock."""
    common = centre + ring * np.sin(2 * np.pi * time / (16 * PERIOD) + 0.4)
    return common + swing / 2, common - swing / 2


def write_settle(folder, duty_a=0.30, duty_b=0.625):
    for node, share in (("outp", duty_a), ("outn", duty_b)):
        time, value = pwm([share] * 33)
        np.savetxt(folder / f"settle_{node}.txt", np.column_stack([time, value]))
    time = np.linspace(0, 40 * PERIOD, 4001)
    load_p, load_n = ringing(time, 0.9, 0.3)
    flux_p, flux_n = ringing(time, 0.0, 0.06)
    columns = [time, load_p, time, load_n, time, flux_p, time, flux_n]
    np.savetxt(folder / "settle_filter.txt", np.column_stack(columns))
    (folder / "settle.ic").write_text(SETTLE_IC)
    currents = [np.full(time.size, value) for value in (2.4e-4, 1.2e-6, -2.4e-4, 5.4e-6)]
    columns = [column for current in currents for column in (time, current)]
    np.savetxt(folder / "settle_supply.txt", np.column_stack(columns))


# ----------------------------------------------------------------------------
# Settings and decks
# ----------------------------------------------------------------------------

def test_settings_known(tmp_path):
    setup = duty_bench.settings(environment(tmp_path, SIGNOFF_VIN="0"))
    assert setup["vdd"] == 1.8 and setup["vin"] == 0
    assert setup["folder"] == tmp_path


@pytest.mark.parametrize("name", duty_bench.SETTINGS)
def test_missing_setting_fails(tmp_path, name):
    with pytest.raises(duty_bench.BenchError, match=name):
        duty_bench.settings(environment(tmp_path, **{name: None}))


@pytest.mark.parametrize("changes", [{"SIGNOFF_VDD": "1,8"}, {"SIGNOFF_VIN": "zero"}, {"SIGNOFF_VDD": "18"}])
def test_garbled_setting_fails(tmp_path, changes):
    with pytest.raises(duty_bench.BenchError):
        duty_bench.settings(environment(tmp_path, **changes))


def test_deck_wraps_body():
    body = "duty title\n.param vsupply={vdd}\n.include $ROOT/spice/odedrive.spice\n.end\n"
    text = duty_bench.deck(body, "/run/header.spice", "/run/cells.spice", 0.1, root="/project")
    assert text.splitlines() == [
        "duty title",
        ".include /run/header.spice",
        ".include /run/cells.spice",
        ".param vin=0.1",
        ".param vsupply={vdd}",
        ".include /project/spice/odedrive.spice",
        ".end",
    ]


def test_deck_takes_bench_includes_from_benches_and_keeps_run_files(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "ota_network.spice").write_text("* network\n")
    body = "duty title\n.include ota_network.spice\n.include start.ic\n.end\n"
    text = duty_bench.deck(body, "/run/header.spice", "/run/cells.spice", None, root=tmp_path)
    assert f".include {tmp_path}/benches/ota_network.spice" in text.splitlines()
    assert ".include start.ic" in text.splitlines()


@pytest.mark.parametrize("body", ["", "no newline", "* comment first\n.end\n", ".param x=1\n.end\n"])
def test_deck_without_title_fails(body):
    with pytest.raises(duty_bench.BenchError):
        duty_bench.deck(body, "h", "n", 0)


def test_bench_bodies_carry_titles():
    for _, body in duty_bench.RUNS:
        text = duty_bench.deck((duty_bench.ROOT / body).read_text(), "h", "n", 0)
        assert "$ROOT" not in text


# ----------------------------------------------------------------------------
# Simulator runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
    "Error: no such vector v(outp)",
    "run simulation(s) aborted",
])
def test_failure_lines_found(line):
    log = "Circuit: duty\nNo. of Data Rows : 100\n" + line + "\nTotal analysis time (seconds) = 1\n"
    assert duty_bench.failure(log) == line


def test_clean_log_passes():
    assert duty_bench.failure("Circuit: duty\nReducing trtol to 1 for xspice 'A' devices\n") is None


@pytest.mark.parametrize("script", ["exit 1", "echo 'Timestep too small'"])
def test_failed_run_raises(tmp_path, monkeypatch, script):
    monkeypatch.setattr(duty_bench, "SIMULATOR", fake_simulator(tmp_path, script))
    with pytest.raises(duty_bench.BenchError, match="settle run failed"):
        duty_bench.simulate("settle", "title\n.end\n", tmp_path)


def test_clean_run_writes_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(duty_bench, "SIMULATOR", fake_simulator(tmp_path, "echo done"))
    assert duty_bench.simulate("count", "title\n.end\n", tmp_path) >= 0
    assert (tmp_path / "count.sp").read_text() == "title\n.end\n"
    assert (tmp_path / "count.log").read_text() == "done\n"


# ----------------------------------------------------------------------------
# Hand-over and figures
# ----------------------------------------------------------------------------

def test_handover_known():
    settle = [500e-9] * 8 + [499e-9, 501e-9] * 8
    step, spread = duty_bench.handover(settle, [501.5e-9, 500.5e-9, 501.2e-9])
    assert step == pytest.approx(1.5e-9, abs=1e-15)
    assert spread == pytest.approx(1.0e-9, abs=1e-15)


def test_handover_keeps_sign_and_order():
    settle = [500e-9] * 16
    assert duty_bench.handover(settle, [498e-9, 501e-9])[0] == pytest.approx(-2e-9, abs=1e-15)
    assert duty_bench.handover(settle, [501e-9, 498e-9])[0] == pytest.approx(1e-9, abs=1e-15)
    assert duty_bench.handover(settle, [501e-9, 498e-9])[1] == pytest.approx(3e-9, abs=1e-15)
    assert duty_bench.handover(settle, [498e-9, 501e-9])[1] == pytest.approx(3e-9, abs=1e-15)


def test_handover_needs_periods():
    with pytest.raises(duty_bench.BenchError):
        duty_bench.handover([500e-9] * 15, [500e-9, 500e-9])
    with pytest.raises(duty_bench.BenchError):
        duty_bench.handover([500e-9] * 16, [500e-9])


# ----------------------------------------------------------------------------
# Filter ring taken out at the hand-over
# ----------------------------------------------------------------------------

def test_ring_free_known():
    time = np.linspace(0, 40 * PERIOD, 4001)
    load_p, load_n = ringing(time, 0.9, 0.3)
    values, moves = duty_bench.ring_free(time, [load_p, load_n], PERIOD)
    assert values == pytest.approx([1.05, 0.75], abs=1e-6)
    ring = 10e-3 * np.sin(2 * np.pi * 40 / 16 + 0.4)
    assert moves == pytest.approx([ring], abs=1e-6)


def test_ring_free_keeps_each_side():
    time = np.linspace(0, 40 * PERIOD, 4001)
    load_p, load_n = ringing(time, 0.9, 0.3)
    flux_p, flux_n = ringing(time, 0.0, -0.06)
    values, _ = duty_bench.ring_free(time, [load_n, load_p, flux_p, flux_n], PERIOD)
    assert values == pytest.approx([0.75, 1.05, -0.03, 0.03], abs=1e-6)


def test_ring_free_needs_the_edges():
    time = np.linspace(0, 20 * PERIOD, 2001)
    with pytest.raises(duty_bench.BenchError, match="do not fit"):
        duty_bench.ring_free(time, list(ringing(time, 0.9, 0.3)), PERIOD)


def test_set_ic_replaces_named_nodes():
    text = duty_bench.set_ic(SETTLE_IC, {"loadp": 1.05, "xflt.flux_n": -0.03})
    assert ".ic v(loadp) = 1.05\n" in text
    assert ".ic v(xflt.flux_n) = -0.03\n" in text
    assert ".ic v(loadn) = 0.997875\n" in text
    assert ".ic v(xdut.xsrv.int) = 0.991291\n" in text


@pytest.mark.parametrize("node", ["load", "xflt.flux", "missing"])
def test_set_ic_refuses_unknown_nodes(node):
    with pytest.raises(duty_bench.BenchError, match="0 .ic lines"):
        duty_bench.set_ic(SETTLE_IC, {node: 1.0})


@pytest.mark.parametrize("text", ["", "0 1 2\n3 4 5\n6 7 8\n", "0 1 0 2\n1 nan 1 2\n2 1 2 2\n"])
def test_garbled_filter_file_fails(tmp_path, text):
    (tmp_path / "settle_filter.txt").write_text(text)
    with pytest.raises(duty_bench.BenchError):
        duty_bench.read_columns(tmp_path / "settle_filter.txt", 2)


def run_main(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(duty_bench, "SIMULATOR", fake_simulator(tmp_path, "exit 0"))
    duty_bench.main(environment(tmp_path))
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_known_bench(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    write_settle(tmp_path, duty_a=0.30 - 2e-9 / PERIOD)
    printed = run_main(tmp_path, monkeypatch, capsys)
    assert printed["handover_a_ns"] == pytest.approx(2.0, abs=1e-3)
    assert printed["handover_b_ns"] == pytest.approx(0.0, abs=1e-3)
    assert printed["spread_a_ns"] == pytest.approx(0.0, abs=1e-3)
    assert printed["first_b_ns"] == pytest.approx(0.625 * PERIOD * 1e9, abs=1e-3)
    assert printed["code_a"] == 615 and printed["code_b"] == 1281
    assert printed["error_a_pct"] == pytest.approx(abs(615 / 2049 - 0.30) * 100, abs=1e-4)
    assert printed["error_b_pct"] == pytest.approx(abs(1281 / 2049 - 0.625) * 100, abs=1e-4)
    assert "settle_s" in printed and "count_s" in printed
    ring = 10e-3 * np.sin(2 * np.pi * 40 / 16 + 0.4)
    assert printed["ring_load_mv"] == pytest.approx(ring * 1e3, abs=1e-3)
    start = (tmp_path / "start.ic").read_text()
    assert ".ic v(loadp) = 1.05\n" in start and ".ic v(xflt.flux_n) = -0.03\n" in start
    assert ".param start_ivdd = 0.00024\n" in start and ".param start_ivss = -0.00024\n" in start
    assert ".param start_ipvss = 5.4e-06\n" in start


def test_unsteady_window_fails_after_printing(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    write_settle(tmp_path)
    time, value = pwm([0.625] * 15 + [0.625 + 3e-9 / PERIOD], start=0.7e-6)
    np.savetxt(tmp_path / "outn.txt", np.column_stack([time, value]))
    monkeypatch.setattr(duty_bench, "SIMULATOR", fake_simulator(tmp_path, "exit 0"))
    with pytest.raises(duty.DutyError, match="not steady"):
        duty_bench.main(environment(tmp_path))
    out = capsys.readouterr().out
    assert "spread_b_ns = 3.000" in out
    assert "error_b_pct" not in out


@pytest.mark.parametrize("name", ["settle_outp.txt", "settle_filter.txt", "settle_supply.txt", "settle.ic"])
def test_missing_settle_file_fails(tmp_path, monkeypatch, name):
    write_run(tmp_path)
    write_settle(tmp_path)
    (tmp_path / name).unlink()
    monkeypatch.setattr(duty_bench, "SIMULATOR", fake_simulator(tmp_path, "exit 0"))
    with pytest.raises((duty.DutyError, duty_bench.BenchError, OSError), match=name.split(".")[0]):
        duty_bench.main(environment(tmp_path))
