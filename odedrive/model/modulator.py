# ----------------------------------------------------------------------------
# modulator.py   natural-sampled BD modulation, event by event
# ----------------------------------------------------------------------------
"""The loop is stepped on a grid of 64 steps a period, which puts both carrier
peaks on grid points. A comparator whose input changes sign within a step
has its crossing solved as the root of row . x(s) on that step, and its edge
reaches the bridge after its comparator and driver delays: the off-going
switch opens first, the on-going one closes a dead time later. In the dead
time the node sits a diode beyond the rail that its inductor current pulls it
to, taken at the start of the dead time.

Two crossings of one comparator within one step (a pulse under 35 ns) are
not seen.
"""

import heapq

import numpy as np
from scipy.optimize import brentq

from odedrive.model.loop import (
    COS, DEAD_HIGH, DEAD_LOW, FALL, HIGH, ILN, ILP, LOW, ONE, RCOS, RISE, TRI, VCN, VCP, VD, X,
    ModelError, STATES, propagators,
)

STEPS     = 64
TOLERANCE = 1e-13
HALVES    = (ILP, ILN)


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
    state[VCP] = params.vdd / 2 + current * params.rload / 2
    state[VCN] = params.vdd / 2 - current * params.rload / 2
    state[TRI] = vpp / 2
    state[COS], state[RCOS], state[ONE] = 1.0, 1.0, 1.0
    return state


def edges(params, rising):
    """Delays from a comparator's crossing to the off-going and on-going switch."""
    if rising:
        opens = params.cmp_rise + params.drv_rise
        return opens, opens + params.dead_rise
    opens = params.cmp_fall + params.drv_fall
    return opens, opens + params.dead_fall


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

            # earliest comparator crossing in this stretch
            first = None
            for half, row in enumerate(rows):
                if (row @ following > 0) != pwm[half]:
                    at = crossing(mode.probe(state, row), until - time, pwm[half])
                    if first is None or at < first[0]:
                        first = (at, half)

            if first is not None:
                at, half = first
                state = mode.step(state, at)
                time += at
                pwm[half] = not pwm[half]
                if crossings is not None:
                    crossings.append((time, half, pwm[half]))
                opens, closes = edges(params, pwm[half])
                pending = [event for event in pending if event[2] != half]
                heapq.heapify(pending)
                heapq.heappush(pending, (time + opens, 0, half, None))
                heapq.heappush(pending, (time + closes, 1, half, HIGH if pwm[half] else LOW))
                continue

            state, time = following, until
            while pending and pending[0][0] <= time:
                _, _, half, target = heapq.heappop(pending)
                if target is None:
                    target = DEAD_LOW if state[HALVES[half]] > 0 else DEAD_HIGH
                bridge[half] = target
            if time >= stop:
                break

        load[index + 1] = state[VCP] - state[VCN]
        if not np.isfinite(load[index + 1]):
            raise ModelError(f"the model diverged at {stop:.4g} s")
    return load
