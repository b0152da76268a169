# ----------------------------------------------------------------------------
# test_duty_step.py   largest duty change between consecutive periods
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from odedrive import duty, duty_step
from test_duty import PERIOD, VDD, pwm


def write(folder, name, time, value):
    np.savetxt(folder / f"{name}.txt", np.column_stack([time, value]), header=f"time v({name})", comments="")


def run(tmp_path, capsys, duties_p, duties_n, periods=10):
    write(tmp_path, "outp", *pwm(duties_p))
    write(tmp_path, "outn", *pwm(duties_n))
    duty_step.main(["--dir", str(tmp_path), "--vdd", str(VDD), "--periods", str(periods)])
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_steady_full_scale_has_no_step(tmp_path, capsys):
    printed = run(tmp_path, capsys, [0.98] * 14, [0.02] * 14)
    assert float(printed["duty_step_pct"]) == pytest.approx(0, abs=1e-6)
    assert float(printed["duty_outp_pct"]) == pytest.approx(98, abs=1e-4)
    assert float(printed["duty_outn_pct"]) == pytest.approx(2, abs=1e-4)


@pytest.mark.parametrize("order", ["p", "n"])
def test_worst_half_is_reported_in_either_order(tmp_path, capsys, order):
    wobbly = [0.98, 0.98, 0.976, 0.98] * 4
    steady = [0.02] * 16
    p, n = (wobbly, steady) if order == "p" else ([1 - d for d in steady], [1 - d for d in wobbly])
    printed = run(tmp_path, capsys, p, n)
    assert float(printed["duty_step_pct"]) == pytest.approx(0.4, abs=1e-3)


def test_dropped_pulse_is_a_whole_step():
    periods = np.array([PERIOD, 2 * PERIOD, PERIOD])
    highs = np.array([0.98, 1.96, 0.98]) * PERIOD
    assert duty_step.largest_step(periods, highs, PERIOD) == 1.0


def test_short_or_missing_run_fails(tmp_path, capsys):
    with pytest.raises(duty.DutyError, match="fewer than 30"):
        run(tmp_path, capsys, [0.5] * 12, [0.5] * 12, periods=30)
    with pytest.raises(duty.DutyError):
        duty_step.main(["--dir", str(tmp_path / "none"), "--vdd", "1.8", "--periods", "5"])


@pytest.mark.parametrize("level", [0.0, VDD])
def test_half_that_never_switches_is_a_whole_step(tmp_path, capsys, level):
    time = np.linspace(0, 20 * PERIOD, 2001)
    write(tmp_path, "outp", time, np.full_like(time, level))
    write(tmp_path, "outn", *pwm([0.04] * 20))
    duty_step.main(["--dir", str(tmp_path), "--vdd", str(VDD), "--periods", "10"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["duty_step_pct"]) == 100
    assert float(printed["duty_outp_pct"]) == (100 if level else 0)


def test_stuck_half_with_a_glitch_is_still_a_whole_step(tmp_path, capsys):
    time = np.linspace(0, 20 * PERIOD, 2001)
    value = np.full_like(time, VDD)
    value[1500] = VDD / 2 - 0.05
    time[1499] = time[1500] - 20e-12
    time[1501] = time[1500] + 20e-12
    write(tmp_path, "outp", time, value)
    write(tmp_path, "outn", *pwm([0.04] * 20))
    duty_step.main(["--dir", str(tmp_path), "--vdd", str(VDD), "--periods", "10"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["duty_step_pct"]) == 100


@pytest.mark.parametrize("stuck_first", [True, False])
def test_half_stuck_for_part_of_the_window_is_a_whole_step(tmp_path, capsys, stuck_first):
    switching = pwm([0.98] * 13, start=0.3e-6 + (7 * PERIOD if stuck_first else 0))
    if stuck_first:
        time = np.concatenate([[0.0], switching[0][1:]])
        value = np.concatenate([[VDD], switching[1][1:]])
        value[1] = VDD
    else:
        time = np.append(switching[0], 20.5 * PERIOD)
        value = np.append(switching[1], VDD)
    write(tmp_path, "outp", time, value)
    write(tmp_path, "outn", *pwm([0.02] * 20))
    duty_step.main(["--dir", str(tmp_path), "--vdd", str(VDD), "--periods", "19"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["duty_step_pct"]) == 100
