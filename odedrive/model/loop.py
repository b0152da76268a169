# ----------------------------------------------------------------------------
# loop.py   linear network of the loop between switching events
# ----------------------------------------------------------------------------
"""Between two switching events the loop is linear and time-invariant.

Differential integrator, with vg = VGP - VGN, vd = VOP - VON and the bridge
nodes' difference vb = OUTP - OUTN (the OTA's common mode is held by its
CMFB and the bridge's by the servo, so neither appears). Rf's distributed
capacitance to the substrate delays the fed-back difference, vf, by the
chain's own lag:

    Cint d(vd + vg)/dt = (vi - vg)/Rin - (vf + vg)/Rf        integrator
    tau_rf dvf/dt = vb - vf                                  feedback lag
    dvd/dt = wp (A0 vg - vd),   wp = 2 pi GBW / A0           OTA

Each bridge node, then its filter half and the receiver:

    OUT = PVDD - Ron_p iL   (high),   -Ron_n iL   (low)
    Cnode dOUT/dt = -iL                                      both switches open
    OUT = -Vd  or  PVDD + Vd                                 body diode clamped
    L diL/dt = OUT - Rdcr iL - vC                            filter inductor
    Cf dvC/dt = iL - (vC - vC')/Rload                        filter capacitor

The carrier, the audio input and the supply are states too, so one matrix
exponential steps everything exactly:

    dTRI/dt = (+-k VDD - TRI)/tau                            carrier ramp
    vi = Vdc + Vac sin(w t),   VDD = Vsup + Vrip sin(wr t)   sources

Each comparator's output edge kicks its input pair's charge into the
carrier capacitor, a step in TRI that the other comparator sees:

    TRI += k_rise  or  k_fall                                kickback
"""

from dataclasses import dataclass, replace
from itertools import product

import numpy as np
from scipy.linalg import expm

from odedrive.model import carrier

# ----------------------------------------------------------------------------
# State and switch states
# ----------------------------------------------------------------------------

STATES = ("x", "vd", "vf", "ilp", "vcp", "outp", "iln", "vcn", "outn", "tri",
          "sin", "cos", "rsin", "rcos", "one")
X, VD, VF, ILP, VCP, OUTP, ILN, VCN, OUTN, TRI, SIN, COS, RSIN, RCOS, ONE = range(len(STATES))

# OUTP and OUTN are states only while their half is OPEN
NODES = {ILP: OUTP, ILN: OUTN}

HIGH, LOW, OPEN, DEAD_LOW, DEAD_HIGH = range(5)
FALL, RISE = range(2)


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    # integrator network
    rin:          float = 200.1e3
    rf:           float = 600e3
    cint:         float = 20e-12
    a0:           float = 3e5
    gbw:          float = 11e6
    rf_lag:       float = 17.4e-9
    # carrier
    fsw:          float = 450e3
    vpp_ratio:    float = 1 / 6
    droop:        float = 4.5
    # comparators, each edge's delay
    cmp_rise:     float = 7e-9
    cmp_fall:     float = 5e-9
    kick_rise:    float = 0.41e-3
    kick_fall:    float = -0.27e-3
    # driver and bridge
    drv_rise:     float = 1e-9
    drv_fall:     float = 1e-9
    dead_rise:    float = 3e-9
    dead_fall:    float = 1e-9
    ron_p:        float = 0.48
    ron_n:        float = 0.36
    diode:        float = 0.64
    node_cap:     float = 2.8e-12
    # filter and receiver
    inductance:   float = 180e-6
    dcr:          float = 0.5
    cfilter:      float = 175e-9
    rload:        float = 32.0
    # sources
    vdd:          float = 1.8
    vin_dc:       float = 0.0
    vin_ac:       float = 0.0
    fin:          float = 1e3
    ripple:       float = 0.0
    fripple:      float = 217.0
    # output noise, 20 Hz to 20 kHz
    noise_uvrms:  float = 0.0

    def at(self, **changes):
        return replace(self, **changes)

    @property
    def period(self):
        return 1 / self.fsw

    @property
    def tau(self):
        return carrier.ramp_constant(self.droop, self.period)


def bridge_node(state, current, params):
    """Row giving a bridge node's voltage from the state vector."""
    row = np.zeros(len(STATES))
    supply = np.zeros(len(STATES))
    supply[ONE], supply[RSIN] = params.vdd, params.ripple
    if state == HIGH:
        row += supply
        row[current] -= params.ron_p
    elif state == LOW:
        row[current] -= params.ron_n
    elif state == OPEN:
        row[NODES[current]] = 1
    elif state == DEAD_LOW:
        row[ONE] = -params.diode
    elif state == DEAD_HIGH:
        row += supply
        row[ONE] += params.diode
    else:
        raise ModelError(f"bridge state {state}")
    return row


def system(params, direction, state_p, state_n):
    """State matrix M of dx/dt = M x for one carrier ramp and two bridge states."""
    count = len(STATES)
    matrix = np.zeros((count, count))
    outp = bridge_node(state_p, ILP, params)
    outn = bridge_node(state_n, ILN, params)

    # integrator and OTA
    vg = np.zeros(count)
    vg[X], vg[VD] = 1, -1
    vi = np.zeros(count)
    vi[ONE], vi[SIN] = params.vin_dc, params.vin_ac
    fed = np.zeros(count)
    fed[VF] = 1
    matrix[X] = ((vi - vg) / params.rin - (fed + vg) / params.rf) / params.cint
    matrix[VF] = (outp - outn - fed) / params.rf_lag
    wp = 2 * np.pi * params.gbw / params.a0
    matrix[VD] = wp * params.a0 * vg
    matrix[VD, VD] -= wp

    # filter halves and receiver
    for current, voltage, other, out in ((ILP, VCP, VCN, outp), (ILN, VCN, VCP, outn)):
        matrix[current] = out / params.inductance
        matrix[current, current] -= params.dcr / params.inductance
        matrix[current, voltage] -= 1 / params.inductance
        matrix[voltage, current] = 1 / params.cfilter
        matrix[voltage, voltage] = -1 / (params.rload * params.cfilter)
        matrix[voltage, other] = 1 / (params.rload * params.cfilter)

    # bridge nodes with both switches open
    for current, state in ((ILP, state_p), (ILN, state_n)):
        if state == OPEN:
            matrix[NODES[current], current] = -1 / params.node_cap

    # carrier ramp, falling while CLK is high
    tau = params.tau
    drive = carrier.asymptote_ratio(params.vpp_ratio, tau, params.period) * (1 if direction == RISE else -1)
    matrix[TRI, ONE] = drive * params.vdd / tau
    matrix[TRI, RSIN] = drive * params.ripple / tau
    matrix[TRI, TRI] = -1 / tau

    # audio input and supply ripple
    w_in, w_rip = 2 * np.pi * params.fin, 2 * np.pi * params.fripple
    matrix[SIN, COS], matrix[COS, SIN] = w_in, -w_in
    matrix[RSIN, RCOS], matrix[RCOS, RSIN] = w_rip, -w_rip
    return matrix


class Propagator:
    """Exact steps of one mode: the grid step by its matrix exponential, other
    lengths through the eigenvectors, which are checked against it."""

    def __init__(self, matrix, step):
        self.matrix = matrix
        self.grid = expm(matrix * step)
        values, vectors = np.linalg.eig(matrix)
        inverse = np.linalg.inv(vectors)
        self.values, self.vectors, self.inverse = values, vectors, inverse
        rebuilt = (vectors * np.exp(values * step)) @ inverse
        error = np.max(np.abs(rebuilt - self.grid)) / max(1.0, np.max(np.abs(self.grid)))
        self.exact = error > 1e-9

    def step(self, state, length):
        if self.exact:
            return expm(self.matrix * length) @ state
        modes = self.inverse @ state
        return (self.vectors @ (np.exp(self.values * length) * modes)).real

    def probe(self, state, row):
        """Function of the time s giving row . x(s) from state."""
        if self.exact:
            return lambda length: row @ self.step(state, length)
        weights = (row @ self.vectors) * (self.inverse @ state)
        return lambda length: float((weights @ np.exp(self.values * length)).real)


def propagators(params, step):
    """Propagator of every mode, keyed (direction, state_p, state_n)."""
    states = (HIGH, LOW, OPEN, DEAD_LOW, DEAD_HIGH)
    return {
        (direction, state_p, state_n): Propagator(system(params, direction, state_p, state_n), step)
        for direction, state_p, state_n in product((FALL, RISE), states, states)
    }
