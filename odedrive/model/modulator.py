# ----------------------------------------------------------------------------
# modulator.py   natural-sampled BD modulation, event by event
# ----------------------------------------------------------------------------
"""The loop is stepped on a grid of 64 steps a period, which puts both carrier
peaks on grid points. A comparator whose input changes sign within a step
has its crossing solved as the root of row . x(s) on that step, and its edge
reaches the bridge after its comparator and driver delays: the off-going
switch opens first, the on-going one closes a dead time later. In between
the node is its own capacitance, charged by its inductor current, until a
body diode clamps it; that clamp is a crossing solved in the same way. The
comparator's kick reaches TRI at the comparator's output edge.

Two crossings of one comparator within one step (a pulse under 35 ns) are
not seen.
"""

import heapq

import numpy as np
from scipy.optimize import brentq

from odedrive.model.loop import (
    COS, DEAD_HIGH, DEAD_LOW, FALL, HIGH, ILN, ILP, LOW, NODES, ONE, OPEN, RCOS, RISE, TRI, VCN, VCP, VD, VF,
    X, ModelError, STATES, bridge_node, propagators,
)

STEPS     = 64
TOLERANCE = 1e-13
HALVES    = (ILP, ILN)
KICK      = -1


def comparator_rows():
    """Rows of VOP - TRI and VON - TRI; each PWM is high while its row is positive."""
    rows = np.zeros((2, len(STATES)))
    rows[0, VD], rows[1, VD] = 0.5, -0.5
    rows[:, TRI] = -1
    return rows


def start_state(params, vbridge=0.0):
    """Loop at rest with the bridge averaging vbridge, the carrier at its peak."""
    state = np.zeros(len(STATES))
    vpp = params.vpp_ratio * params.vdd
    state[VD] = vpp * vbridge / params.vdd
    state[X] = state[VD] * (1 + 1 / params.a0)
    current = vbridge / (params.rload + 2 * params.dcr)
    state[ILP], state[ILN] = current, -current
    state[VF] = vbridge
    state[VCP] = params.vdd / 2 + current * params.rload / 2
    state[VCN] = params.vdd / 2 - current * params.rload / 2
    state[TRI] = vpp / 2
    state[COS], state[RCOS], state[ONE] = 1.0, 1.0, 1.0
    return state


def edge_events(params, time, half, rising):
    """Events of one comparator edge, as (time, order, half, action).

    The comparator's output kicks TRI, the off-going switch opens and the
    on-going one closes a dead time later.
    """
    if rising:
        output = time + params.cmp_rise
        opens = output + params.drv_rise
        return [(output, 0, half, KICK), (opens, 1, half, OPEN), (opens + params.dead_rise, 2, half, HIGH)]
    output = time + params.cmp_fall
    opens = output + params.drv_fall
    return [(output, 0, half, KICK), (opens, 1, half, OPEN), (opens + params.dead_fall, 2, half, LOW)]


def clamp_rows(params, half):
    """Rows of an open node less each diode's clamp level, with the clamp that each crossing reaches."""
    current = HALVES[half]
    node = bridge_node(OPEN, current, params)
    clamps = (DEAD_LOW, DEAD_HIGH)
    return [node - bridge_node(clamp, current, params) for clamp in clamps], clamps


def crossing(probe, length, high):
    """Earliest time in the stretch at which probe has left the sign of high.

    The root is pushed just past its tolerance, so that the state handed on
    is already on the new side and cannot be read as a crossing back.
    """
    if (probe(0.0) > 0) != high:
        return 0.0
    root = brentq(probe, 0.0, length, xtol=TOLERANCE)
    for at in (root, root + TOLERANCE, root + 4 * TOLERANCE):
        if at < length and (probe(at) > 0) != high:
            return at
    return length


def simulate(params, periods, vbridge=0.0, steps=STEPS, crossings=None):
    """Differential load voltage on the grid, from t = 0 over periods periods.

    Each comparator edge is appended to crossings, where given, as (time,
    half, level), half 0 for PWM_A and level True for a rising edge.
    """
    if periods < 1 or steps % 2:
        raise ModelError(f"{periods} periods of {steps} steps")
    step = params.period / steps
    modes = propagators(params, step)
    rows = comparator_rows()
    clamps = [clamp_rows(params, half) for half in (0, 1)]

    state = start_state(params, vbridge)
    pwm = [bool(row @ state > 0) for row in rows]
    bridge = [HIGH if high else LOW for high in pwm]
    pending = []
    count = periods * steps
    load = np.empty(count + 1)
    load[0] = state[VCP] - state[VCN]

    for index in range(count):
        direction = FALL if (index % steps) < steps // 2 else RISE
        start, stop = index * step, (index + 1) * step
        time = start

        while True:
            mode = modes[(direction, bridge[0], bridge[1])]
            until = min(stop, pending[0][0]) if pending else stop
            if time == start and until == stop:
                following = mode.grid @ state
            else:
                following = mode.step(state, until - time)

            # earliest comparator crossing or diode clamp in this stretch
            first = None
            for half, row in enumerate(rows):
                if (row @ following > 0) != pwm[half]:
                    at = crossing(mode.probe(state, row), until - time, pwm[half])
                    if first is None or at < first[0]:
                        first = (at, half, None)
            for half in (0, 1):
                if bridge[half] != OPEN:
                    continue
                for row, clamp in zip(*clamps[half]):
                    above = row @ state > 0
                    if (row @ following > 0) != above:
                        at = crossing(mode.probe(state, row), until - time, above)
                        if first is None or at < first[0]:
                            first = (at, half, clamp)

            if first is not None:
                at, half, clamp = first
                state = mode.step(state, at)
                time += at
                if clamp is not None:
                    bridge[half] = clamp
                    continue
                pwm[half] = not pwm[half]
                if crossings is not None:
                    crossings.append((time, half, pwm[half]))
                pending = [event for event in pending if event[2] != half]
                heapq.heapify(pending)
                for event in edge_events(params, time, half, pwm[half]):
                    heapq.heappush(pending, event)
                continue

            state, time = following, until
            while pending and pending[0][0] <= time:
                _, _, half, action = heapq.heappop(pending)
                state = state.copy()
                if action == KICK:
                    state[TRI] += params.kick_rise if pwm[half] else params.kick_fall
                elif action == OPEN:
                    current = HALVES[half]
                    state[NODES[current]] = bridge_node(bridge[half], current, params) @ state
                    bridge[half] = OPEN
                else:
                    bridge[half] = action
            if time >= stop:
                break

        load[index + 1] = state[VCP] - state[VCN]
        if not np.isfinite(load[index + 1]):
            raise ModelError(f"the model diverged at {stop:.4g} s")
    return load
