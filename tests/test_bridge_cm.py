# ----------------------------------------------------------------------------
# test_bridge_cm.py   bridge common mode over whole switching periods
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from odedrive import bridge_cm
from odedrive.waveform import WaveformError

PERIOD = 1 / 450e3
HEADER = "time v_outp v_outn v_vdd v_vss"


def bridge(periods, duty_a, duty_b, vdd=1.8, vss=0.0, points=400):
    """Square bridge nodes, each period's duties given as arrays."""
    sample = np.arange(periods * points + 1)
    time = sample * PERIOD / points
    phase = (sample % points) / points
    index = np.minimum(sample // points, periods - 1)
    outp = np.where(phase < np.asarray(duty_a)[index], vdd, vss)
    outn = np.where(phase < np.asarray(duty_b)[index], vdd, vss)
    return {"time": time, "v_outp": outp, "v_outn": outn,
            "v_vdd": np.full_like(time, vdd), "v_vss": np.full_like(time, vss)}


def save(path, table):
    rows = np.column_stack([table[name] for name in HEADER.split()])
    np.savetxt(path, rows, header=HEADER, comments="")


def test_known_duties_give_their_common_mode():
    table = bridge(4, [0.5, 0.6, 0.5, 0.5], [0.5, 0.5, 0.3, 0.45])
    values = bridge_cm.period_cm(table, PERIOD)
    # (da + db)/2 - 1/2, in percent: a factor of 2 or a swapped sign shows
    assert values == pytest.approx([0.0, 5.0, -10.0, -2.5], abs=0.3)


def test_raised_ground_is_taken_out():
    table = bridge(2, [0.55, 0.55], [0.55, 0.55], vdd=1.9, vss=0.1)
    assert bridge_cm.period_cm(table, PERIOD) == pytest.approx([5.0, 5.0], abs=0.3)


def test_settle_counts_to_the_last_period_outside():
    values = [3.0, -1.0, 0.5, 0.05, -0.02, 0.3, 0.01, 0.0]
    assert bridge_cm.settle_periods(values, 0.0, 0.1) == 6
    assert bridge_cm.settle_periods([0.0, 0.05], 0.0, 0.1) == 0


def test_unsettled_record_gives_its_length():
    assert bridge_cm.settle_periods([0.0, 0.0, 0.5], 0.0, 0.1) == 3


@pytest.mark.parametrize("values, worst", [([0.2, -0.7, 0.5], -0.7), ([-0.2, 0.7, -0.5], 0.7)])
def test_worst_offset_in_both_orders(values, worst):
    assert bridge_cm.worst_offset(values) == worst


def test_command_prints_settle(tmp_path, capsys):
    duty = [0.6] * 3 + [0.5] * 60
    save(tmp_path / "cm.txt", bridge(63, duty, duty, points=100))
    bridge_cm.main(["settle", "cm.txt", "--dir", str(tmp_path), "--final", "48"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cm_final_pct"]) == pytest.approx(0.0, abs=0.2)
    assert printed["cm_settle_periods"] == "3"


@pytest.mark.parametrize("held_a, final, settled", [(0.52, 1.0, "3"), (0.5, 0.0, "23"), (0.6, 5.0, "23")])
def test_final_value_from_a_held_run(tmp_path, capsys, held_a, final, settled):
    # the record sits at +5% for 3 periods and +1% after; its own tail would
    # give 3 whatever the reference, so 0.0 and 5.0 show the reference is used
    save(tmp_path / "cm.txt", bridge(23, [0.6] * 3 + [0.52] * 20, [0.5] * 23, points=100))
    save(tmp_path / "held.txt", bridge(8, [held_a] * 8, [0.5] * 8, points=100))
    bridge_cm.main(["settle", "cm.txt", "--dir", str(tmp_path), "--final", "4", "--final-from", "held.txt"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cm_final_pct"]) == pytest.approx(final, abs=0.05)
    assert printed["cm_settle_periods"] == settled


@pytest.mark.parametrize("held_periods", [0, 3])
def test_missing_or_short_reference_fails(tmp_path, held_periods):
    save(tmp_path / "cm.txt", bridge(23, [0.5] * 23, [0.5] * 23, points=100))
    if held_periods:
        save(tmp_path / "held.txt", bridge(held_periods, [0.5] * held_periods, [0.5] * held_periods, points=100))
    with pytest.raises(WaveformError):
        bridge_cm.main(["settle", "cm.txt", "--dir", str(tmp_path), "--final", "4", "--final-from", "held.txt"])


def test_short_run_fails():
    table = bridge(1, [0.5], [0.5])
    with pytest.raises(WaveformError):
        bridge_cm.period_cm(table, 2 * PERIOD)


def test_missing_column_fails(tmp_path):
    (tmp_path / "cm.txt").write_text("time v_outp v_outn v_vdd\n0 0 0 1.8\n1e-6 0 0 1.8\n")
    with pytest.raises(WaveformError):
        bridge_cm.main(["offset", "cm.txt", "--dir", str(tmp_path)])
