"""Half circuit of the TIA with its embedded filter, T = A / (1 + A H)."""

from dataclasses import dataclass
import math

import control
import numpy as np

BOLTZMANN = 1.380649e-23


@dataclass
class Opamp:
    """Op-amp macro-model, inverting: DC gain, gain-bandwidth, second pole, a zero and a third pole."""

    dc_gain: float
    gbw_hz: float
    second_pole_hz: float
    zero_hz: float = math.inf
    third_pole_hz: float = math.inf
    input_cap: float = 0.0
    swing_v: float = math.inf
    noise_freqs: np.ndarray = None
    noise_density: np.ndarray = None

    def transfer(self):
        w1 = 2 * math.pi * self.gbw_hz / self.dc_gain
        w2 = 2 * math.pi * self.second_pole_hz
        system = control.tf([self.dc_gain * w1 * w2], [1.0, w1 + w2, w1 * w2])
        if math.isfinite(self.zero_hz):
            system *= control.tf([1 / (2 * math.pi * self.zero_hz), 1.0], [1.0])
        if math.isfinite(self.third_pole_hz):
            system *= control.tf([1.0], [1 / (2 * math.pi * self.third_pole_hz), 1.0])
        return system

    def gain(self, freqs):
        return self.transfer()(2j * math.pi * np.asarray(freqs, dtype=float))

    def noise(self, freqs):
        """Differential input noise density in V/rtHz, zero without a noise run."""
        if self.noise_freqs is None:
            return np.zeros(len(freqs))
        return np.exp(np.interp(np.log(freqs), np.log(self.noise_freqs), np.log(self.noise_density)))


def branch(c, r=0.0):
    """Admittance of a capacitor behind a series switch resistance."""
    return lambda s: s * c / (1 + s * c * r)


@dataclass
class Filter:
    """Passives of one range, per side, and the three op-amps; a bank is a list of (C, series R) parts."""

    rf: float
    cf: list
    r1: float
    r2: float
    r3: float
    r4: float
    r5: float
    c1: list
    c2: list
    c3: list
    cin: list
    opampa: Opamp
    opampb: Opamp
    opampc: Opamp
    input_wire: float = 0.0
    biquad_wire: float = 0.0
    integrator_wire: float = 0.0
    photodiode_cap: float = 10e-12
    demod_resistance: float = 100.0
    temp_c: float = 27.0


def bank(parts, s):
    return sum(branch(c, r)(s) for c, r in parts)


def source_factor(f, s):
    """Share of the photodiode current that reaches the input node."""
    return 1.0 / (1.0 + s * f.photodiode_cap * f.demod_resistance)


def input_shunt(f, s):
    """Admittance from OpampA's input to AC ground, C_IN's driven plate held still."""
    photodiode = 1.0 / (f.demod_resistance + 1.0 / (s * f.photodiode_cap))
    return photodiode + bank(f.cin, s) + s * (f.opampa.input_cap + f.input_wire)


def feedback_z(f, s):
    return 1.0 / (1.0 / f.rf + bank(f.cf, s))


def tia_a(f, freqs):
    """A(s): the Rf // Cf TIA around OpampA, loaded by the input node.

    Signs follow v(outp) - v(outn) = +Rf (i(iinp) - i(iinn)), so A, H2 and H
    are all positive in band and the crossed C_IN feeds back negative.
    """
    s = 2j * math.pi * np.asarray(freqs, dtype=float)
    zf = feedback_z(f, s)
    a = f.opampa.gain(freqs)
    return source_factor(f, s) * zf / (1.0 + (1.0 + zf * input_shunt(f, s)) / a)


def _biquad_terms(f, s):
    """Node sums of the biquad: OpampB's summing node y, OpampC's z.

    With v_out = -a v_in at each op-amp, the two summing-node equations
    close by hand, so no node analysis is needed here.
    """
    y3 = bank(f.c3, s) + 1.0 / f.r4
    y1 = bank(f.c1, s) + 1.0 / f.r1
    g2, g3, g5 = 1.0 / f.r2, 1.0 / f.r3, 1.0 / f.r5
    sum_y = y3 + y1 + g2 + s * (f.opampb.input_cap + f.biquad_wire)
    sum_z = g3 + g5 + bank(f.c2, s) + s * (f.opampc.input_cap + f.integrator_wire)
    freqs = s.imag / (2 * math.pi)
    dz = bank(f.c2, s) + sum_z / f.opampc.gain(freqs)
    den = y1 + sum_y / f.opampb.gain(freqs) + g2 * g3 / dz
    return dict(y3=y3, y1=y1, g2=g2, g3=g3, g5=g5, sum_y=sum_y, sum_z=sum_z, dz=dz, den=den)


def biquad_h2(f, freqs):
    """H2(s) = -v_b / v_o of the Tow-Thomas biquad with finite op-amp gain."""
    s = 2j * math.pi * np.asarray(freqs, dtype=float)
    t = _biquad_terms(f, s)
    return (t["y3"] + t["g2"] * t["g5"] / t["dz"]) / t["den"]


def feedback_h(f, freqs):
    """H(s) = Y_CIN(s) H2(s), the current returned to the input per volt of output."""
    s = 2j * math.pi * np.asarray(freqs, dtype=float)
    return bank(f.cin, s) * biquad_h2(f, freqs)


def transimpedance(f, freqs):
    """T = A / (1 + A H) in Ohm, differential output over differential input current."""
    a = tia_a(f, freqs)
    return a / (1.0 + a * feedback_h(f, freqs))


def attenuation_db(f, ratio, bw_hz, reference_hz=100e3):
    """Passband over the response at ratio times the nominal bandwidth, in dB."""
    z = np.abs(transimpedance(f, [reference_hz, ratio * bw_hz]))
    return float(20 * math.log10(z[0] / z[1]))


def ideal(f):
    """A, H and T as python-control transfer functions with ideal op-amps.

    Switch resistances are left out. The finite-gain response is evaluated
    as frequency responses instead, because python-control multiplies the
    nested loops out into a transfer function of high order whose
    coefficients span too many decades to keep their zeros.
    """
    s = control.tf("s")
    cf = sum(c for c, _ in f.cf)
    cin = sum(c for c, _ in f.cin)
    c1, c2, c3 = (sum(c for c, _ in parts) for parts in (f.c1, f.c2, f.c3))
    a = f.rf / (1 + s * f.rf * cf)
    h2 = ((s * s * c2 * c3 + s * c2 / f.r4 + 1 / (f.r2 * f.r5))
          / (s * s * c1 * c2 + s * c2 / f.r1 + 1 / (f.r2 * f.r3)))
    h = s * cin * h2
    return a, h, control.feedback(a, h)


def output_noise(f, freqs):
    """Differential output noise density in V/rtHz, each source through its own gain.

    Resistors have their thermal noise only. Each side's resistors are
    uncorrelated with the other side's, so their differential output is
    sqrt(2) times the half circuit's.
    """
    freqs = np.asarray(freqs, dtype=float)
    s = 2j * math.pi * freqs
    kt4 = 4 * BOLTZMANN * (f.temp_c + 273.15)
    a = tia_a(f, freqs)
    h = feedback_h(f, freqs)
    t = a / (1 + a * h)
    zf = feedback_z(f, s)
    terms = _biquad_terms(f, s)
    cin = bank(f.cin, s)
    # biquad output to the TIA output, through C_IN and the closed loop
    from_vb = t * cin

    # OpampA's input noise sees the noise gain of the closed outer loop
    gain_a = f.opampa.gain(freqs)
    noise_gain = gain_a / (1 + gain_a * (1 / zf + cin * biquad_h2(f, freqs)) / (1 / zf + input_shunt(f, s)))
    opamps = np.abs(noise_gain * f.opampa.noise(freqs)) ** 2
    opamps += np.abs(from_vb * terms["sum_y"] / terms["den"] * f.opampb.noise(freqs)) ** 2
    opamps += np.abs(from_vb * terms["g2"] * terms["sum_z"] / (terms["dz"] * terms["den"])
                     * f.opampc.noise(freqs)) ** 2

    # resistor noise currents into x, y and z
    into_x = kt4 / f.rf + kt4 * f.demod_resistance * np.abs(1 / (f.demod_resistance + 1 / (s * f.photodiode_cap))) ** 2
    into_y = kt4 * (1 / f.r1 + 1 / f.r2 + 1 / f.r4)
    into_z = kt4 * (1 / f.r3 + 1 / f.r5)
    resistors = (np.abs(t / source_factor(f, s)) ** 2 * into_x
                 + np.abs(from_vb / terms["den"]) ** 2 * into_y
                 + np.abs(from_vb * terms["g2"] / (terms["dz"] * terms["den"])) ** 2 * into_z)
    return np.sqrt(opamps + 2 * resistors)


def input_noise_na(f, low_hz=1e3, high_hz=20e6, reference_hz=100e3, points=400):
    """Output noise integrated over the band, over the passband transimpedance, in nA rms."""
    freqs = np.logspace(math.log10(low_hz), math.log10(high_hz), points)
    density = output_noise(f, freqs)
    power = np.trapezoid(density ** 2, freqs)
    passband = abs(transimpedance(f, [reference_hz])[0])
    return float(math.sqrt(power) / passband * 1e9)
