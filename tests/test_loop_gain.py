# ----------------------------------------------------------------------------
# test_loop_gain.py   Middlebrook combination and phase margin
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from odedrive import loop_gain

FREQUENCY = np.logspace(2, 9, 701)


def two_pole(a0, p1, p2):
    s = 2j * np.pi * FREQUENCY
    return a0 / ((1 + s / p1) * (1 + s / p2))


def injection_ratios(gain, impedance_ratio):
    voltage = gain * (1 + impedance_ratio) + impedance_ratio
    current = gain * (1 + 1 / impedance_ratio) + 1 / impedance_ratio
    return voltage, current


def test_two_pole_margin_known_answer():
    # unity at 10 MHz with the second pole there too: 45 deg
    p2 = 2 * np.pi * 10e6
    a0 = 1e4
    p1 = p2 * np.sqrt(2) / a0
    unity, margin = loop_gain.crossover(FREQUENCY, two_pole(a0, p1, p2))
    assert unity == pytest.approx(10e6, rel=0.02)
    assert margin == pytest.approx(45.0, abs=0.5)


def test_combination_recovers_loop_gain():
    gain = two_pole(3e3, 2 * np.pi * 2e3, 2 * np.pi * 40e6)
    for ratio in (0.1, 5.0):
        tv, ti = injection_ratios(gain, ratio)
        assert np.allclose(loop_gain.combine(tv, ti), gain)
        assert not np.allclose(tv, gain)


def test_higher_second_pole_gives_more_margin():
    low = loop_gain.crossover(FREQUENCY, two_pole(1e4, 2 * np.pi * 1e3, 2 * np.pi * 10e6))[1]
    high = loop_gain.crossover(FREQUENCY, two_pole(1e4, 2 * np.pi * 1e3, 2 * np.pi * 40e6))[1]
    assert high > low + 20


def test_inverted_loop_is_refused():
    with pytest.raises(loop_gain.LoopGainError, match="positive feedback"):
        loop_gain.crossover(FREQUENCY, -two_pole(1e4, 2 * np.pi * 1e3, 2 * np.pi * 10e6))


def test_no_crossover_is_refused():
    with pytest.raises(loop_gain.LoopGainError):
        loop_gain.crossover(FREQUENCY, np.full(FREQUENCY.size, 0.5 + 0j))
    with pytest.raises(loop_gain.LoopGainError):
        loop_gain.crossover(FREQUENCY, np.full(FREQUENCY.size, 50 + 0j))


def test_files_round_trip(tmp_path, capsys):
    gain = two_pole(1e4, 2 * np.pi * 1e3, 2 * np.pi * 40e6)
    tv, ti = injection_ratios(gain, 0.3)
    paths = []
    for name, ratio in (("tv.txt", tv), ("ti.txt", ti)):
        drive = np.ones_like(ratio)
        ret = -ratio * drive
        table = np.column_stack([FREQUENCY, drive.real, drive.imag, FREQUENCY, ret.real, ret.imag])
        np.savetxt(tmp_path / name, table)
        paths.append(str(tmp_path / name))
    loop_gain.main(["loop_gain", "dm_", *paths])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = loop_gain.crossover(FREQUENCY, gain)[1]
    assert float(printed["dm_phase_margin_deg"]) == pytest.approx(expected, abs=0.1)


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("1 2 3\nnot numbers\n")
    with pytest.raises(loop_gain.LoopGainError):
        loop_gain.read_injection(bad)
    with pytest.raises(loop_gain.LoopGainError):
        loop_gain.read_injection(tmp_path / "missing.txt")
