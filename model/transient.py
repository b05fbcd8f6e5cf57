"""The model's half circuit in time, each op-amp's output held within its swing."""

import math

import numpy as np
from scipy.integrate import solve_ivp

from measure.signals import ReadoutError, tone_amplitude

TONE_PER_SIDE_A = 10e-6
REFERENCE_PER_SIDE_A = 1e-6
SAMPLES_PER_PERIOD = 400
SETTLE_PERIODS = 3
MEASURED_PERIODS = 2
# an op-amp's first-pole state may run this far past the output limit
WINDUP = 2.0
SHARPNESS = 8
STATES = 13


def limit(value, level):
    """Smooth limiter at level, and its slope: nearly linear below, flat above."""
    ratio = (abs(value) / level) ** SHARPNESS
    return value / (1 + ratio) ** (1 / SHARPNESS), (1 + ratio) ** (-1 - 1 / SHARPNESS)


# the limiter's level that puts its 10 % gain error at the measured swing
KNEE = 0.9 * (0.9 ** -SHARPNESS - 1) ** (1 / SHARPNESS)


class Stage:
    """One op-amp, inverting: three poles and a zero in a chain, its output limited at its swing.

    The limiter is smooth because a hard clip made the solver chatter. The
    first two states slow down smoothly as they run past the output level
    outward, so that they cannot wind up far past the rails while the
    output is held.
    """

    def __init__(self, macro):
        self.a0 = macro.dc_gain
        self.w1 = 2 * math.pi * macro.gbw_hz / macro.dc_gain
        self.w2 = 2 * math.pi * macro.second_pole_hz
        third = macro.third_pole_hz if math.isfinite(macro.third_pole_hz) else 1e3 * macro.second_pole_hz
        self.w3 = 2 * math.pi * third
        self.share = self.w2 / (2 * math.pi * macro.zero_hz) if math.isfinite(macro.zero_hz) else 0.0
        self.level = macro.swing_v / KNEE

    def _bounded(self, state, slope):
        if slope * state <= 0:
            return slope
        return slope * limit(state, WINDUP * self.level)[1]

    def derivatives(self, u1, u2, u3, v_in):
        d1 = self._bounded(u1, self.w1 * (-self.a0 * v_in - u1))
        d2 = self._bounded(u2, self.w2 * (u1 - u2))
        d3 = self.w3 * (self.share * u1 + (1 - self.share) * u2 - u3)
        out, slope = limit(u3, self.level)
        return (d1, d2, d3), out, slope * d3


def half_circuit(f):
    """Right-hand side of the half circuit's equations for a source current i(t).

    The states are the photodiode node, the three summing nodes and three
    for each op-amp, whose output is a voltage source. Switch resistances
    are left out here.
    """
    a, b, c = Stage(f.opampa), Stage(f.opampb), Stage(f.opampc)
    total = {name: sum(cap for cap, _ in getattr(f, name)) for name in ("cf", "c1", "c2", "c3", "cin")}
    cp = f.photodiode_cap
    cx = total["cf"] + total["cin"] + f.opampa.input_cap + f.input_wire
    cy = total["c1"] + total["c3"] + f.opampb.input_cap + f.biquad_wire
    cz = total["c2"] + f.opampc.input_cap + f.integrator_wire
    gd, gf = 1 / f.demod_resistance, 1 / f.rf
    g1, g2, g3, g4, g5 = (1 / r for r in (f.r1, f.r2, f.r3, f.r4, f.r5))

    def rhs(t, state, current):
        p, x, y, z = state[:4]
        da, vo, dvo = a.derivatives(*state[4:7], x)
        db, vb, dvb = b.derivatives(*state[7:10], y)
        dc, vc, dvc = c.derivatives(*state[10:13], z)
        dp = (current(t) - gd * (p - x)) / cp
        # C_IN and R2 are crossed: they see the other side's -vb and -vc
        dx = (gd * (p - x) - gf * (x - vo) + total["cf"] * dvo - total["cin"] * dvb) / cx
        dy = (-g1 * (y - vb) - g4 * (y - vo) - g2 * (y + vc) + total["c1"] * dvb + total["c3"] * dvo) / cy
        dz = (-g3 * (z - vb) - g5 * (z - vo) + total["c2"] * dvc) / cz
        return [dp, dx, dy, dz, *da, *db, *dc]

    def outputs(state):
        return (a.derivatives(*state[4:7], state[1])[1],
                b.derivatives(*state[7:10], state[2])[1],
                c.derivatives(*state[10:13], state[3])[1])

    return rhs, outputs


def simulate(f, tones, tone_hz, fastest_hz):
    """Output of each op-amp over the record, for a sum of (amplitude, frequency) source tones.

    The record is whole periods of tone_hz, uniformly sampled, and the
    solver's step is held under a twentieth of the fastest tone's period.
    """
    rhs, outputs = half_circuit(f)
    period = 1 / tone_hz
    stop = (SETTLE_PERIODS + MEASURED_PERIODS) * period
    times = np.linspace(0, stop, (SETTLE_PERIODS + MEASURED_PERIODS) * SAMPLES_PER_PERIOD + 1)

    def current(t):
        return sum(amplitude * math.sin(2 * math.pi * frequency * t) for amplitude, frequency in tones)

    result = solve_ivp(rhs, (0, stop), np.zeros(STATES), method="LSODA", t_eval=times,
                       args=(current,), rtol=1e-6, atol=1e-10, max_step=1 / (20 * fastest_hz))
    if not result.success:
        raise ReadoutError(f"transient model failed: {result.message}")
    levels = np.array([outputs(state) for state in result.y.T])
    return result.t, levels


def tone_gain(f, tone_hz, tone_a, interferer=None):
    """Transimpedance of the tone at the TIA output, with an optional (amplitude, frequency) interferer."""
    tones = [(tone_a, tone_hz)]
    if interferer is not None and interferer[0] > 0:
        tones.append(interferer)
    fastest = max(frequency for _, frequency in tones)
    times, levels = simulate(f, tones, tone_hz, fastest)
    start = SETTLE_PERIODS / tone_hz
    return tone_amplitude(times, levels[:, 0], tone_hz, start - 1e-3 / tone_hz) / tone_a, levels


def compression_db(f, bw_hz, interferer_a, interferer_ratio, reference=None):
    """Gain drop of the 20 uA tone at BW/4 beside an interferer, against a 2 uA tone alone.

    Amplitudes are per side; the half circuit carries one side's current.
    """
    tone_hz = bw_hz / 4
    if reference is None:
        reference, _ = tone_gain(f, tone_hz, REFERENCE_PER_SIDE_A)
    test, levels = tone_gain(f, tone_hz, TONE_PER_SIDE_A, (interferer_a, interferer_ratio * bw_hz))
    return 20 * math.log10(reference / test), reference, levels
