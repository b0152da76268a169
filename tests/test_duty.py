# ----------------------------------------------------------------------------
# test_duty.py   duty at VDD/2 crossings and its steadiness check
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from odedrive import duty

VDD = 1.8
PERIOD = 1 / 450e3
EDGE = 1.5e-9


def pwm(duties, period=PERIOD, start=0.3e-6, edge=EDGE, high=VDD):
    """Trapezoid PWM with one duty a period, closed by a last rising edge.

    Both edges take the same time, so the high time at VDD/2 is duty x period.
    """
    time, value = [0.0], [0.0]
    for k, share in enumerate(duties):
        begin = start + k * period
        fall = begin + share * period
        time += [begin, begin + edge, fall, fall + edge]
        value += [0.0, high, high, 0.0]
    close = start + len(duties) * period
    time += [close, close + edge, close + 0.1 * period]
    value += [0.0, high, high]
    return np.array(time), np.array(value)


def test_crossing_is_interpolated():
    rising, falling = duty.crossings([0, 0.3e-9, 1e-9, 2e-9], [0, 0.54, 1.8, 0], 0.9)
    assert rising == pytest.approx([0.5e-9], abs=1e-15)
    assert falling == pytest.approx([1.5e-9], abs=1e-15)


@pytest.mark.parametrize("share", [0.30, 0.625])
def test_known_duty(share):
    time, value = pwm([share] * 16)
    assert duty.steady_duty(time, value, VDD / 2) == pytest.approx(share, abs=1e-9)


def test_node_high_is_counted_not_low():
    time, value = pwm([0.30] * 16)
    assert duty.steady_duty(time, value, VDD / 2) == pytest.approx(0.30, abs=1e-9)
    assert duty.steady_duty(time, VDD - value, VDD / 2) == pytest.approx(0.70, abs=1e-9)


def test_whole_periods_only():
    time, value = pwm([0.30] * 16)
    periods, highs = duty.high_times(time, value, VDD / 2)
    assert periods.size == 16
    assert periods == pytest.approx(np.full(16, PERIOD), rel=1e-9)
    assert highs == pytest.approx(np.full(16, 0.30 * PERIOD), rel=1e-9)


def test_window_limits():
    time, value = pwm([0.20] * 4 + [0.40] * 8)
    start = 0.3e-6 + 4 * PERIOD
    assert duty.steady_duty(time, value, VDD / 2, start=start) == pytest.approx(0.40, abs=1e-9)
    with pytest.raises(duty.DutyError, match="not steady"):
        duty.steady_duty(time, value, VDD / 2)


@pytest.mark.parametrize("where", [0, 15])
def test_unsteady_node_is_refused(where):
    shares = [0.30] * 16
    shares[where] += 1.2e-9 / PERIOD
    time, value = pwm(shares)
    with pytest.raises(duty.DutyError, match="not steady"):
        duty.steady_duty(time, value, VDD / 2)


@pytest.mark.parametrize("where", [0, 15])
def test_small_wander_is_accepted(where):
    shares = [0.30] * 16
    shares[where] -= 0.8e-9 / PERIOD
    time, value = pwm(shares)
    expected = (0.30 * 16 - 0.8e-9 / PERIOD) / 16
    assert duty.steady_duty(time, value, VDD / 2) == pytest.approx(expected, abs=1e-9)


def test_no_switching_is_refused():
    time = np.linspace(0, 10e-6, 100)
    with pytest.raises(duty.DutyError, match="fewer than two"):
        duty.steady_duty(time, np.full(100, VDD), VDD / 2)
    time, value = pwm([0.30])
    with pytest.raises(duty.DutyError):
        duty.steady_duty(time, value, VDD / 2, stop=0.3e-6 + 0.5 * PERIOD)


def test_file_round_trip(tmp_path):
    time, value = pwm([0.30] * 16)
    plain = tmp_path / "plain.txt"
    np.savetxt(plain, np.column_stack([time, value]))
    named = tmp_path / "named.txt"
    named.write_text(" time v(outp)\n" + plain.read_text())
    for path in (plain, named):
        read_time, read_value = duty.read_waveform(path)
        assert duty.steady_duty(read_time, read_value, VDD / 2) == pytest.approx(0.30, abs=1e-9)


def test_bad_files_fail(tmp_path):
    with pytest.raises(duty.DutyError):
        duty.read_waveform(tmp_path / "missing.txt")

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0\n1e-9 0.9\nnot numbers\n")
    three = tmp_path / "three.txt"
    three.write_text("0 0 0\n1 1 1\n2 2 2\n")
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("0 0\n2e-9 1.8\n1e-9 0\n")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    for path in (garbled, three, backwards, empty):
        with pytest.raises(duty.DutyError):
            duty.read_waveform(path)


def with_glitch(time, value, at, depth=0.05, width=30e-12):
    """A dip of depth below VDD/2, width wide, at time at on a high level."""
    points = [at, at + width / 2, at + width]
    levels = [VDD, VDD / 2 - depth, VDD]
    order = np.argsort(np.concatenate([time, points]))
    return np.concatenate([time, points])[order], np.concatenate([value, levels])[order]


@pytest.mark.parametrize("after_top", [10e-12, 0.2e-9])
def test_dip_just_after_an_edge_is_part_of_it(after_top):
    # the edge crosses VDD/2 half an edge before it reaches the top
    time, value = pwm([0.30] * 16)
    rising, _ = duty.crossings(time, value, VDD / 2)
    time, value = with_glitch(time, value, rising[5] + EDGE / 2 + after_top)
    assert duty.crossings(time, value, VDD / 2)[0].size == rising.size + 1
    assert duty.steady_duty(time, value, VDD / 2) == pytest.approx(0.30, abs=1e-9)


def test_dip_before_a_falling_edge_is_part_of_it():
    time, value = pwm([0.30] * 16)
    _, falling = duty.crossings(time, value, VDD / 2)
    time, value = with_glitch(time, value, falling[3] - EDGE / 2 - 0.2e-9 - 30e-12)
    assert duty.crossings(time, value, VDD / 2)[1].size == falling.size + 1
    periods, highs = duty.high_times(time, value, VDD / 2)
    assert periods.size == 16
    assert highs == pytest.approx(np.full(16, 0.30 * PERIOD), abs=1e-15)


def test_long_dip_is_not_merged():
    time, value = pwm([0.30] * 16)
    rising, _ = duty.crossings(time, value, VDD / 2)
    time, value = with_glitch(time, value, rising[5] + 50e-9, depth=0.85, width=5e-9)
    with pytest.raises(duty.DutyError):
        duty.steady_duty(time, value, VDD / 2)
