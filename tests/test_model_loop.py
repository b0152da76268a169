# ----------------------------------------------------------------------------
# test_model_loop.py   linear steps, carrier ramps and natural sampling
# ----------------------------------------------------------------------------
import numpy as np
import pytest
from scipy.linalg import expm

from odedrive.model import carrier, modulator
from odedrive.model.loop import (
    DEAD_HIGH, DEAD_LOW, FALL, HIGH, ILN, ILP, LOW, ONE, OPEN, OUTP, RISE, TRI, VD, VF, X, Parameters, Propagator,
    bridge_node, system,
)

UNCONNECTED = 1e30


def test_odd_step_matches_matrix_exponential():
    params = Parameters(vin_ac=0.2, ripple=0.05)
    matrix = system(params, RISE, HIGH, LOW)
    step = params.period / 64
    mode = Propagator(matrix, step)
    state = modulator.start_state(params, 0.3)
    assert not mode.exact
    for length in (0.37 * step, 2.9e-9, step):
        assert np.allclose(mode.step(state, length), expm(matrix * length) @ state, rtol=1e-8, atol=1e-9)


def test_lossy_integrator_step():
    # no feedback: a 1 mV step charges Cint through Rin towards A0 vi; the
    # OTA is made fast so that its own pole moves tau by under 1e-4
    params = Parameters(rf=UNCONNECTED, a0=100, gbw=1e9, vin_dc=1e-3)
    matrix = system(params, FALL, HIGH, HIGH)
    mode = Propagator(matrix, 1e-6)
    state = np.zeros(matrix.shape[0])
    state[ONE] = 1.0
    tau = params.rin * params.cint * (1 + params.a0)
    for time in (20e-6, 200e-6, 800e-6):
        expected = params.a0 * 1e-3 * (1 - np.exp(-time / tau))
        assert mode.step(state, time)[VD] == pytest.approx(expected, rel=2e-4)


def test_carrier_ramp_spans_vpp_in_half_a_period():
    params = Parameters(vpp_ratio=0.2, droop=6.0)
    state = modulator.start_state(params)
    for direction, target in ((FALL, -0.18), (RISE, 0.18)):
        mode = Propagator(system(params, direction, LOW, LOW), params.period / 64)
        for _ in range(32):
            state = mode.grid @ state
        assert state[TRI] == pytest.approx(target, abs=1e-9)


def test_droop_round_trip_and_small_droop():
    period = 1 / 450e3
    for droop in (0.5, 4.6, 15.0):
        tau = carrier.ramp_constant(droop, period)
        assert carrier.droop_pct(tau, period) == pytest.approx(droop, rel=1e-9)
    # a long tau bends the ramp by the chords' distance over tau
    assert carrier.droop_pct(400 * period, period) == pytest.approx(100 * (0.4609375 - 0.25) / 400, rel=2e-3)


@pytest.mark.parametrize("droop", [-5.0, float("nan"), 80.0])
def test_garbled_droop_fails(droop):
    with pytest.raises(carrier.CarrierError):
        carrier.ramp_constant(droop, 1 / 450e3)


def open_modulator(share):
    """Frozen integrator holding VOP - VON at share Vpp, linear carrier, no delays."""
    params = Parameters(rin=UNCONNECTED, rf=UNCONNECTED, droop=0.0, cmp_rise=0, cmp_fall=0, drv_rise=0, drv_fall=0,
                        dead_rise=0, dead_fall=0, kick_rise=0, kick_fall=0)
    crossings = []
    modulator.simulate(params, 3, vbridge=share * params.vdd, crossings=crossings)
    return params, params.vpp_ratio * params.vdd, crossings


@pytest.mark.parametrize("share", [0.6, -0.3])
def test_natural_sampling_of_a_dc_level(share):
    params, vpp, crossings = open_modulator(share)
    period = params.period
    for half, sign in ((0, 1), (1, -1)):
        level = sign * share * vpp / 2
        rising = [time for time, which, high in crossings if which == half and high]
        falling = [time for time, which, high in crossings if which == half and not high]

        # PWM rises as TRI falls through the level, and falls as it rises back
        assert len(rising) == len(falling) == 3
        for cycle in range(3):
            up = cycle * period + (vpp / 2 - level) * period / (2 * vpp)
            down = cycle * period + period / 2 + (level + vpp / 2) * period / (2 * vpp)
            assert rising[cycle] == pytest.approx(up, abs=1e-12)
            assert falling[cycle] == pytest.approx(down, abs=1e-12)
        duty = (falling[1] - rising[1]) / period
        assert duty == pytest.approx(0.5 + level / vpp, abs=1e-6)


def test_state_x_tracks_vd():
    params = Parameters()
    state = modulator.start_state(params, 0.5)
    assert state[X] == pytest.approx(state[VD] * (1 + 1 / params.a0))


def test_feedback_lag_is_first_order():
    params = Parameters(rf_lag=20e-9)
    state = modulator.start_state(params, 0.0)
    state[VF] = 0.0
    mode = Propagator(system(params, FALL, HIGH, LOW), 1e-9)
    # the bridge difference is about VDD; after one lag vf is 1 - 1/e of it
    target = (bridge_node(HIGH, ILP, params) - bridge_node(LOW, ILN, params)) @ state
    after = mode.step(state, 20e-9)[VF]
    assert after == pytest.approx(target * (1 - np.exp(-1)), rel=2e-3)


@pytest.mark.parametrize("current", [10e-3, -4e-3])
def test_open_node_is_charged_by_its_inductor(current):
    params = Parameters(node_cap=5e-12)
    state = modulator.start_state(params, 0.0)
    state[ILP], state[OUTP] = current, 0.9
    mode = Propagator(system(params, FALL, OPEN, LOW), 1e-9)
    # 1 ns moves the node by i t / C against the current's direction
    assert mode.step(state, 1e-9)[OUTP] == pytest.approx(0.9 - current * 1e-9 / 5e-12, rel=1e-3)


def test_diode_clamps_sit_a_diode_beyond_the_rails():
    params = Parameters(diode=0.6, vdd=1.8)
    state = modulator.start_state(params, 0.0)
    rows, clamps = modulator.clamp_rows(params, 0)
    assert clamps == (DEAD_LOW, DEAD_HIGH)
    for row, level in zip(rows, (-0.6, 2.4)):
        state[OUTP] = level
        assert row @ state == pytest.approx(0.0, abs=1e-12)


def test_kick_moves_the_other_comparators_crossing():
    # A crosses first on the falling ramp; its kick lifts TRI, so B crosses
    # later by the kick over the ramp's slope, and A itself is not moved
    share, kick = 0.6, 2e-3
    params, vpp, plain = open_modulator(share)
    kicked = []
    modulator.simulate(params.at(kick_rise=kick), 1, vbridge=share * params.vdd, crossings=kicked)
    first = {(half, high): time for time, half, high in reversed(plain)}
    moved = {(half, high): time for time, half, high in reversed(kicked)}
    slope = vpp / (params.period / 2)
    assert moved[(0, True)] == pytest.approx(first[(0, True)], abs=1e-12)
    assert moved[(1, True)] - first[(1, True)] == pytest.approx(kick / slope, rel=1e-6)
