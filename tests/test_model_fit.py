# ----------------------------------------------------------------------------
# test_model_fit.py   block figures into model parameters
# ----------------------------------------------------------------------------
import subprocess
import sys

import pytest

from odedrive import duty_bench
from odedrive.model import bench, fit, runs, spectrum

LOGS = {
    "integrator_parts": "rin_kohm = 200.019\ncint_pf = 20.06\nrf_lag_ns = 17.3854\n",
    "ota_ac": "a0_db               =  1.107702e+02\ngbw_mhz = 1.149500e+01\na0_swing_db = 1.102900e+02\n",
    "carrier_wave": "kick_rise_mv = 0.55625\nkick_fall_mv = -0.56065\nvpp_ratio = 0.16637\ndroop_pct = 4.5728\nfreq_khz = 450.03\n",
    "comparator_delay": "fall_delay_ns = 4.7584\nrise_delay_ns = 7.534\nfall_delay_low_ns = 12.6\n",
    "bridge_switch": ("ron_p_ohm = 0.4764\nron_n_ohm = 0.358829\ndiode_v = 0.639409\nrise_delay_ns = 0.794\n"
                      "fall_delay_ns = 0.976\ndead_rise_ns = 3.636\ndead_fall_ns = 1.185\nnode_cap_pf = 6.32893\n"
                      "test_current_ma = 25\n"),
    "noise": "output_uvrms = 40.495\n",
}


def figures(logs=LOGS):
    return {name: fit.read_figures(text, fit.FIGURES[name], name) for name, text in logs.items()}


def test_known_figures():
    params = fit.parameters(figures(), 1.8)
    assert params.rin == pytest.approx(200.119e3)
    assert params.rf == pytest.approx(600.057e3)
    assert params.cint == pytest.approx(20.06e-12)
    assert params.gbw == pytest.approx(11.495e6)
    assert params.cmp_rise == pytest.approx(7.534e-9) and params.cmp_fall == pytest.approx(4.7584e-9)
    assert params.rf_lag == pytest.approx(17.3854e-9)
    assert params.kick_rise == pytest.approx(0.55625e-3) and params.kick_fall == pytest.approx(-0.56065e-3)

    # the current-aided edges lose the node's charge to VDD/2 at 25 mA, 0.2278 ns
    slew = 6.32893e-12 * 0.9 / 25e-3
    assert params.node_cap == pytest.approx(6.32893e-12)
    assert params.drv_rise == pytest.approx(0.794e-9 - slew) and params.drv_fall == pytest.approx(0.976e-9 - slew)
    assert params.dead_rise == pytest.approx(3.636e-9 + slew) and params.dead_fall == pytest.approx(1.185e-9 + slew)
    assert params.ron_p == pytest.approx(0.4764) and params.ron_n == pytest.approx(0.358829)
    assert params.vpp_ratio == pytest.approx(0.16637) and params.vdd == 1.8


@pytest.mark.parametrize("first, second", [(110.77, 110.29), (110.29, 110.77)])
def test_lower_open_loop_gain_taken(first, second):
    logs = dict(LOGS, ota_ac=f"a0_db = {first}\na0_swing_db = {second}\ngbw_mhz = 11.5\n")
    assert fit.parameters(figures(logs), 1.8).a0 == pytest.approx(10 ** (110.29 / 20))


def test_last_printed_value_counts():
    assert fit.read_figures("load_v = 1.0\nload_v = 0.72\n", ("load_v",))["load_v"] == 0.72


@pytest.mark.parametrize("text", ["", "gain_db = 3\n", "rin_kohm = \n", "rin_kohm = nan\n", "rin_kohm = 2x00\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(fit.FitError, match="rin_kohm"):
        fit.read_figures(text, ("rin_kohm",), "integrator_parts")


def test_figure_out_of_range_fails():
    logs = dict(LOGS, carrier_wave=LOGS["carrier_wave"].replace("450.03", "225.0"))
    with pytest.raises(fit.FitError, match="carrier frequency"):
        fit.parameters(figures(logs), 1.8)


def test_node_slower_than_its_driver_fails():
    logs = dict(LOGS, bridge_switch=LOGS["bridge_switch"].replace("node_cap_pf = 6.32893", "node_cap_pf = 63.2893"))
    with pytest.raises(fit.FitError, match="charge to VDD/2"):
        fit.parameters(figures(logs), 1.8)


def test_missing_block_run_fails():
    logs = {name: text for name, text in LOGS.items() if name != "bridge_switch"}
    with pytest.raises(fit.FitError, match="bridge_switch"):
        fit.parameters(figures(logs), 1.8)


# ----------------------------------------------------------------------------
# Bench command
# ----------------------------------------------------------------------------

def fake_simulator(folder, script):
    path = folder / "fake_ngspice"
    path.write_text("#!/bin/sh\n" + script + "\n")
    path.chmod(0o755)
    return str(path)


def environment(folder):
    return {"SIGNOFF_HEADER": str(folder / "h.spice"), "SIGNOFF_NETLIST": str(folder / "n.spice"),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8"}


def test_block_run_without_figures_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(duty_bench, "SIMULATOR", fake_simulator(tmp_path, "echo 'rin_kohm = 200'"))
    with pytest.raises(fit.FitError, match="cint_pf"):
        bench.main(environment(tmp_path))


def test_failed_simulation_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(duty_bench, "SIMULATOR", fake_simulator(tmp_path, "echo 'rin_kohm = 200'; exit 1"))
    with pytest.raises(duty_bench.BenchError, match="integrator_parts run failed"):
        bench.main(environment(tmp_path))


def test_command_without_settings_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, "-m", "odedrive.model.bench"], cwd=duty_bench.ROOT,
                            env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_HEADER" in result.stderr


@pytest.mark.parametrize("model_v, transistor_v, expected", [(0.7420, 0.7273, 2.0212), (0.7127, 0.7273, 2.0074),
                                                             (-0.7420, -0.7273, 2.0212)])
def test_match_is_a_magnitude(model_v, transistor_v, expected):
    assert runs.match_pct(model_v, transistor_v) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("transistor_v", [0.0, float("nan")])
def test_match_without_transistor_figure_fails(transistor_v):
    with pytest.raises(spectrum.SpectrumError):
        runs.match_pct(0.727, transistor_v)
