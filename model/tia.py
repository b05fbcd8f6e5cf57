"""Macro-model of the TIA with its embedded inverse Chebyshev feedback.

T(s) = A(s) / (1 + A(s) H(s)), with A the Rf // Cf TIA around OpampA and
H(s) = s C_IN H2(s), H2 the Tow-Thomas biquad of OpampB and OpampC. The
circuit is the differential half circuit; every op-amp is a two-stage
transconductance model whose second pole follows its real load.
"""

from dataclasses import dataclass, field, replace
import math

import numpy as np

from measure import netlist
from measure.signals import ReadoutError, phase_margin

from .mna import Circuit

# typical kit densities: cap_cmim per um2 and per um of edge, rppd per square
CMIM_AREA = 1.5e-15
CMIM_PERIMETER = 40e-18
RPPD_SHEET = 260.0
RPPD_WIDTH_GAIN = 0.006
TRIM_FIXED = 0.568

# Normalised third-order inverse Chebyshev prototype,
# T = (s^2 + N) / ((s + D) (s^2 + B s + C)), -3 dB at W3 (rad/s).
N_ZERO = 1.333
B_POLE = 0.3743
C_POLE = 0.1591
D_POLE = 0.425
W3_PROTOTYPE = 0.39119


@dataclass
class OpampMacro:
    """Two-stage op-amp: gm1 into a node with Miller Cc, gm2 into the output."""

    gbw_hz: float
    cc: float
    second_pole_ratio: float
    nominal_load: float
    dc_gain: float = 1000.0
    input_cap: float = 0.3e-12
    first_stage_cap: float = 0.1e-12
    output_cap: float = 0.2e-12

    def gm1(self, scale=1.0):
        return 2 * math.pi * self.gbw_hz * self.cc * scale

    def gm2(self, scale=1.0):
        # p2 ~ gm2 / (load + output_cap) at the nominal load
        load = self.nominal_load + self.output_cap
        return 2 * math.pi * self.second_pole_ratio * self.gbw_hz * load * scale


@dataclass
class TiaParams:
    rf: float = 10e3
    bw_hz: float = 3.86e6
    q_h2: float = 20.0
    c_biquad: float = 2.8e-12
    photodiode_cap: float = 10e-12
    demod_resistance: float = 100.0
    adc_cap: float = 2e-12
    # refit for finite GBW by model.design.fit_passives, then rounded so
    # that R4 and R5 serve both ranges
    cf_scale: float = 0.45
    cin_scale: float = 1.28
    r4_scale: float = 2.95
    r5_scale: float = 0.81
    ron_cin: float = 100.0
    # C_IN trim: fixed share, step per code, and the switch time constant of
    # the trim part in each range (series R times the trim capacitance)
    trim_fixed: float = TRIM_FIXED
    trim_step: float = 0.0521
    trim_rc_4m: float = 3e-9
    trim_rc_1m: float = 15e-9
    ron_bank: float = 200.0
    parked_cap: float = 0.15e-12
    opampa: OpampMacro = field(
        default_factory=lambda: OpampMacro(40e6, 1.0e-12, 2.5, 8e-12))
    opampb: OpampMacro = field(
        default_factory=lambda: OpampMacro(250e6, 1.0e-12, 2.5, 12e-12))
    opampc: OpampMacro = field(
        default_factory=lambda: OpampMacro(100e6, 0.5e-12, 2.5, 4e-12))
    # passives of the built circuit, by range (built_values); None takes
    # them from the prototype
    built: dict = None

    def centred_code(self):
        """Trim code, fractional, at which C_IN is its centred value."""
        return (1.0 - self.trim_fixed) / self.trim_step

    def w0(self, range_mhz):
        return 2 * math.pi * self.bw_hz * (range_mhz / 4.0) / W3_PROTOTYPE


def _nominal(entry):
    """Typical value of a kit capacitor or resistor from its drawn size."""
    w = entry["params"]["w"] * 1e6
    length = entry["params"]["l"] * 1e6
    if entry["model"] == "cap_cmim":
        return CMIM_AREA * w * length + CMIM_PERIMETER * 2 * (w + length)
    return RPPD_SHEET * length / (w + RPPD_WIDTH_GAIN)


def built_values(path=netlist.os.path.join(netlist.ROOT, "circuits/tia.sp")):
    """Nominal passives of the top netlist for each range, as component_values gives them.

    C_IN is the centred value, whose trim_fixed share is the fixed part.
    """
    devices = netlist.instances(path)

    def total(pattern):
        return sum(_nominal(devices[name]) for name in netlist.matching(devices, pattern))

    fixed = {"cf": total("xcf1"), "c1": total("xc1a"), "c2": total("xc2a"), "c3": total("xc3a")}
    switched = {"cf": total("xcfc1"), "c1": total("xc1c1[a-z]"), "c2": total("xc2c1[a-z]"),
                "c3": total("xc3c1[a-z]")}
    cin_fixed, cin_switched = total(netlist.units("xcin1")), total(netlist.units("xcs1"))
    result = {}
    for range_mhz in (4, 1):
        one = range_mhz == 1
        values = {name: fixed[name] + (switched[name] if one else 0.0) for name in fixed}
        values.update({f"{name}_fixed": fixed[name] for name in fixed})
        values["cin_fixed"] = cin_fixed
        values["cin"] = (cin_fixed + (cin_switched if one else 0.0)) / TRIM_FIXED
        values["r1"] = total("xr1a") + (total("xr1a1") if one else 0.0)
        for name in ("r2", "r3", "r4", "r5"):
            values[name] = total(f"x{name}a")
        values["rf"] = total("xrf1")
        values["notch_hz"] = 1 / (2 * math.pi * math.sqrt(values["r2"] * values["r3"] * values["c1"] * values["c2"]))
        result[range_mhz] = values
    return result


def component_values(params, range_mhz):
    """Component values for one range: the built circuit's, or else the prototype's."""
    if params.built is not None:
        return params.built[range_mhz]
    scale = 4.0 / range_mhz
    w0 = params.w0(range_mhz)
    cf = params.cf_scale / (params.rf * D_POLE * w0)
    cin = params.cin_scale * (N_ZERO / C_POLE - 1.0) / (params.rf * D_POLE * w0)
    c1 = c2 = c3 = params.c_biquad * scale
    wp = math.sqrt(N_ZERO) * w0
    r2 = r3 = 1.0 / (wp * c1)
    r1 = params.q_h2 / (wp * c1)
    r4 = params.r4_scale / (2 * D_POLE * w0 * c3)
    r5 = params.r5_scale * (1.0 / r2) / ((D_POLE * w0) ** 2 * c2 * c3)
    return dict(cf=cf, cin=cin, c1=c1, c2=c2, c3=c3, r1=r1, r2=r2, r3=r3,
                r4=r4, r5=r5, notch_hz=wp / (2 * math.pi))


def _opamp(circuit, name, summing, output, macro, range_mhz, scale):
    """Inverting two-stage macro between summing node and output."""
    miller = macro.cc * 4.0 / range_mhz
    first = f"{name}_n1"
    zero = f"{name}_nz"
    gm2 = macro.gm2(scale)
    circuit.capacitor(summing, "0", macro.input_cap)
    circuit.vccs(first, summing, "0", macro.gm1(scale), name=name)
    gm1 = macro.gm1(scale)
    r_first = math.sqrt(macro.dc_gain) / gm1
    r_out = math.sqrt(macro.dc_gain) / gm2
    circuit.resistor(first, "0", r_first)
    circuit.capacitor(first, "0", macro.first_stage_cap)
    circuit.vccs(output, first, "0", -gm2, name=f"{name}_out")
    circuit.resistor(output, "0", r_out)
    circuit.capacitor(output, "0", macro.output_cap)
    # Miller capacitor with a nulling resistor at 1/gm2
    circuit.capacitor(first, zero, miller)
    circuit.resistor(zero, output, 1.0 / gm2)


def _bank(circuit, a, b, total, range_mhz, ron, parked_cap, crossed=False,
          name=None, fixed=None):
    """Fixed 4 MHz part plus the switched 1 MHz part of a capacitor bank."""
    if fixed is None:
        fixed = total if range_mhz == 4 else total / 4.0
    switched = total - fixed

    def branch(c, r):
        return lambda s, c=c, r=r: s * c / (1 + s * c * r)

    parts = [(fixed, 0.0)]
    if switched > 0:
        parts.append((switched, ron))
    for index, (c, r) in enumerate(parts):
        label = f"{name}_{index}" if name else None
        if crossed:
            circuit.crossed(a, b, branch(c, r), name=label)
        else:
            circuit.admittance(a, b, branch(c, r))
    if range_mhz == 4:
        # parked 1 MHz part: its switches load both nodes
        circuit.capacitor(a, "0", parked_cap)
        circuit.capacitor(b, "0", parked_cap)


def _cin_bank(circuit, params, cin, range_mhz, code):
    """C_IN: fixed part, the 1 MHz part behind its switch, and the trim units."""
    fixed = params.trim_fixed * cin
    trim = code * params.trim_step * cin
    parts = []
    if range_mhz == 4:
        parts.append((fixed, 0.0))
        rc = params.trim_rc_4m
    else:
        always = params.built[1]["cin_fixed"] if params.built else fixed / 4.0
        parts.append((always, 0.0))
        parts.append((fixed - always, params.ron_cin))
        rc = params.trim_rc_1m
    if trim > 0:
        parts.append((trim, rc / trim))
    for index, (c, r) in enumerate(parts):
        circuit.crossed("x", "vb", lambda s, c=c, r=r: s * c / (1 + s * c * r),
                        name=f"cin_{index}")
    if range_mhz == 4:
        circuit.capacitor("x", "0", params.parked_cap)
        circuit.capacitor("vb", "0", params.parked_cap)


def build(params, range_mhz, gbw_scale=(1.0, 1.0, 1.0), code=None):
    """Half circuit of the TIA in one range, driven by a unit input current.

    code is the C_IN trim code (fractional allowed); None is the centred value.
    """
    v = component_values(params, range_mhz)
    c = Circuit()

    # photodiode behind the demodulator switch
    c.current("pd", 1.0)
    c.capacitor("pd", "0", params.photodiode_cap)
    c.resistor("pd", "x", params.demod_resistance)

    # TIA: OpampA with Rf // Cf
    _opamp(c, "opampa", "x", "vo", params.opampa, range_mhz, gbw_scale[0])
    c.resistor("x", "vo", params.rf)
    _bank(c, "x", "vo", v["cf"], range_mhz, params.ron_bank, params.parked_cap, fixed=v.get("cf_fixed"))
    c.capacitor("vo", "0", params.adc_cap)

    # OpampB lossy integrator: C1, R1; C3 and R4 from vo; R2 crossed from vc
    _opamp(c, "opampb", "y", "vb", params.opampb, range_mhz, gbw_scale[1])
    _bank(c, "y", "vb", v["c1"], range_mhz, params.ron_bank, params.parked_cap, fixed=v.get("c1_fixed"))
    c.resistor("y", "vb", v["r1"])
    _bank(c, "y", "vo", v["c3"], range_mhz, params.ron_bank, params.parked_cap, fixed=v.get("c3_fixed"))
    c.resistor("y", "vo", v["r4"])
    c.crossed("y", "vc", lambda s, g=1.0 / v["r2"]: g + 0 * s)

    # OpampC integrator: C2; R3 from vb, R5 from vo
    _opamp(c, "opampc", "z", "vc", params.opampc, range_mhz, gbw_scale[2])
    _bank(c, "z", "vc", v["c2"], range_mhz, params.ron_bank, params.parked_cap, fixed=v.get("c2_fixed"))
    c.resistor("z", "vb", v["r3"])
    c.resistor("z", "vo", v["r5"])

    # C_IN back into the TIA input, crossed
    _cin_bank(c, params, v["cin"], range_mhz, params.centred_code() if code is None else code)
    return c, v


def transimpedance(params, range_mhz, freqs, gbw_scale=(1.0, 1.0, 1.0), code=None):
    """Differential output over differential input current, in Ohm."""
    circuit, _ = build(params, range_mhz, gbw_scale, code)
    solution = circuit.solve(freqs)
    # a unit current per side is a differential current of 2 and gives
    # a differential output of 2 v(vo); the input flows out of the node
    # at the TIA's inverting sense, so report the magnitude's sign as is
    return circuit.voltage(solution, "vo")


def margins(params, range_mhz, gbw_scale=(1.0, 1.0, 1.0), freqs=None, code=None):
    """In-place phase margins of every op-amp and of the outer loop."""
    if freqs is None:
        freqs = np.logspace(4, 10, 1200)
    circuit, _ = build(params, range_mhz, gbw_scale, code)
    result = {}
    for name in ("opampa", "opampb", "opampc"):
        result[name] = _margin(freqs, circuit.loop_gain(freqs, name))
    # the outer loop: every part of C_IN broken at the TIA input together
    result["outer"] = _margin(freqs, _outer_all_parts(circuit, freqs))
    return result


def _margin(freqs, loop):
    try:
        return phase_margin(freqs, loop)
    except ReadoutError:
        return None


def _outer_all_parts(circuit, freqs):
    """Outer loop with every C_IN part driven by one test variable."""
    others = [element for element in circuit.elements
              if element[4] and element[4].startswith("cin_") and element[4] != "cin_0"]
    ia = circuit.nodes["x"]
    ib = circuit.nodes["vb"]
    total = np.zeros(len(freqs), dtype=complex)
    for f_index, f in enumerate(freqs):
        s = 2j * np.pi * f
        y, rhs, _ = circuit._matrices(s, "cin_0")
        # undo each other part's closed path and drive it by the test too
        for _, _, _, value, _ in others:
            adm = value(s)
            y[ia, ib] -= adm
            rhs[ia] += adm
        solution = np.linalg.solve(y, rhs)
        total[f_index] = solution[ib]
    return total


def bandwidth(freqs, response, reference_hz=100e3):
    """-3 dB frequency of |response| against its value at reference_hz."""
    magnitude = np.abs(response)
    ref = np.interp(np.log(reference_hz), np.log(freqs), magnitude)
    below = np.nonzero(magnitude < ref / math.sqrt(2))[0]
    below = below[freqs[below] > reference_hz]
    if len(below) == 0:
        return None
    k = below[0]
    m0, m1 = magnitude[k - 1], magnitude[k]
    target = ref / math.sqrt(2)
    t = (m0 - target) / (m0 - m1)
    return float(np.exp(np.log(freqs[k - 1]) + t * (np.log(freqs[k]) - np.log(freqs[k - 1]))))
