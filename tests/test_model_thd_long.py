# ----------------------------------------------------------------------------
# test_model_thd_long.py   THD+N record table
# ----------------------------------------------------------------------------
import numpy as np

from odedrive.model import thd_long
from odedrive.model.loop import Parameters


def test_failed_point_is_kept_with_its_reason():
    value, reason, _ = thd_long.point((Parameters(), 0.8, 217.0))
    assert np.isnan(value) and "217 Hz" in reason


def test_table_shows_values_and_failures():
    params = Parameters()
    peaks = thd_long.load_peaks(params)
    row = [(0.0312, None, 1.0)] * (len(thd_long.FREQUENCIES) - 1) + [(float("nan"), "ModelError: diverged", 1.0)]
    text = thd_long.table(params, peaks, [row] * len(peaks), "make thd-long", 60)
    assert "0.0312" in text and "failed (ModelError: diverged)" in text
    assert f"and {len(peaks)} points failed" in text


def test_levels_from_one_milliwatt_to_full_scale():
    peaks = thd_long.load_peaks(Parameters())
    assert peaks[0][1] == np.sqrt(2 * 1e-3 * 32)
    assert peaks[-1][1] > peaks[-2][1]
