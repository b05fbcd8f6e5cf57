"""Block runs at one corner: passives, switches and op-amps, and their read-outs."""

import math
import os
import re
import subprocess

import numpy as np
from scipy.optimize import least_squares

from measure import netlist
from measure.signals import ReadoutError, gain_bandwidth, read_log_value, read_table

from .filter import Filter, Opamp

TOP = "circuits/tia.sp"
SOURCE_LOAD = "benches/source_load.inc"
PROBE_HZ = 100e3
INPUT_CAP_HZ = 1e6
TRIM_BITS = 4
SWING_ERROR = 0.1
SWING_DRIVE_V = 0.2
SWING_STEP_V = 0.002
# rms error of the op-amp fit, in neper and radian
FIT_TOLERANCE = 0.3

# Known point of a block deck: its circuit settled from zero by a transient,
# which must have stopped moving over its last microsecond
SETTLE_S = 20e-6
SETTLE_RAMP_S = 1e-6
SETTLE_STEP_S = 20e-9
SETTLE_WINDOW_S = 1e-6
SETTLE_DRIFT_V = 1e-4

# what ngspice prints when plain Newton fails from the starting point
STEPPING = re.compile(r"gmin stepping|source stepping|transient op", re.IGNORECASE)

# side-1 instances of the top netlist, by their part of the filter
PARTS = {
    "rf": "xrf1", "cf": "xcf1", "cf_1m": "xcfc1",
    "c1": "xc1a", "c1_1m": "xc1c1[a-z]", "r1": "xr1a", "r1_1m": "xr1a1",
    "c3": "xc3a", "c3_1m": "xc3c1[a-z]", "r4": "xr4a", "r2": "xr2a",
    "c2": "xc2a", "c2_1m": "xc2c1[a-z]", "r3": "xr3a", "r5": "xr5a",
    "cin": netlist.units("xcin1"), "cin_1m": netlist.units("xcs1"),
    "wire_x": "xw1", "wire_o": "xw3(cf|c3)?", "wire_y": "xw5", "wire_b": "xw7(c1)?",
    "wire_z": "xw9", "wire_c": "xw11(c2)?", "wire_k": netlist.units("xcin1", "xw"),
}
for _bit in range(TRIM_BITS):
    PARTS[f"trim{_bit}"] = netlist.units(f"xtm{_bit}c1")
    PARTS[f"trim{_bit}_1m"] = netlist.units(f"xto{_bit}c1")

# the switch in series with each switched part, and R1's shorting NMOS
SWITCHES = {"cf_1m": "xcfs1", "c1_1m": "xc1s1", "c3_1m": "xc3s1", "c2_1m": "xc2s1",
            "cin_1m": "xcins1", "r1_short": "xr1s1"}
for _bit in range(TRIM_BITS):
    SWITCHES[f"trim{_bit}"] = f"xtm{_bit}"
    SWITCHES[f"trim{_bit}_1m"] = f"xto{_bit}"

SWITCH_MODELS = ("tia_switch", "tia_trim", "sg13_lv_nmos")


class SimulationError(ReadoutError):
    pass


def run_deck(text, folder, name, known_point=False):
    """Run one deck in batch mode; any ngspice error fails the block run.

    A deck that starts from a known point must find every operating point
    by plain Newton from its node sets: stepping would mean the node sets
    were not the circuit's solution, and its result could be a false one.
    """
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        lines = handle.readlines()
    errors = [line.strip() for line in lines if re.match(r"\s*(error|.*fatal)", line, re.IGNORECASE)]
    if code != 0 or errors:
        raise SimulationError(f"{name}: ngspice exit {code}; {'; '.join(errors[:3])}")
    stepping = [line.strip() for line in lines if STEPPING.search(line)]
    if known_point and stepping:
        raise SimulationError(f"{name}: operating point not found from the known point; {stepping[0]}")
    return log


def read_raw(path):
    """Names and values (points by variables) of a binary ngspice raw file of real data."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ReadoutError(f"{path}: not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    count = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    if "complex" in fields.get("Flags", ""):
        raise ReadoutError(f"{path}: complex data")
    start = header.index("Variables:") + 1
    names = [line.split()[1].lower() for line in header[start:start + count]]
    kinds = [line.split()[2].lower() for line in header[start:start + count]]
    values = np.frombuffer(data, dtype="<f8", offset=marker + len("Binary:\n"))
    if values.size != count * points:
        raise ReadoutError(f"{path}: {values.size} values for {points} points of {count} variables")
    return names, kinds, values.reshape(points, count)


def settled_voltages(path, window=SETTLE_WINDOW_S, drift=SETTLE_DRIFT_V):
    """Node voltages at the end of a settling transient, of the nodes that have stopped moving.

    A node between two devices that are both off (a stack inside a gate)
    drifts with leakage for far longer than the run, so it gets no node set
    and Newton finds it from the others.
    """
    names, kinds, values = read_raw(path)
    if "time" not in names:
        raise ReadoutError(f"{path}: no time axis")
    time = values[:, names.index("time")]
    if time[-1] < window:
        raise ReadoutError(f"{path}: transient shorter than its settling window")
    earlier = values[int(np.searchsorted(time, time[-1] - window))]
    voltages = {}
    for index, (name, kind) in enumerate(zip(names, kinds)):
        # device-internal nodes carry a '#', and node sets cannot reach them
        if kind != "voltage" or "#" in name:
            continue
        if abs(values[-1, index] - earlier[index]) <= drift:
            voltages[name[2:-1] if name.startswith("v(") else name] = float(values[-1, index])
    if not voltages:
        raise ReadoutError(f"{path}: no node has settled")
    return voltages


def known_point(circuit, env, folder, name):
    """Node sets for a block deck: its DC circuit settled by a transient from zero."""
    lines = [f"* model bench: {name} settling from zero at {env.get('SIGNOFF_CORNER', 'the corner')}"]
    lines += circuit
    lines += [".control", f"tran {SETTLE_STEP_S:g} {SETTLE_S:g} 0 {SETTLE_STEP_S:g} uic",
              f"write {name}_settle.raw", ".endc", ".end", ""]
    run_deck("\n".join(lines), folder, f"{name}_settle")
    raw = os.path.join(folder, f"{name}_settle.raw")
    voltages = settled_voltages(raw)
    os.remove(raw)
    return [f".nodeset v({node})={value:.9g}" for node, value in sorted(voltages.items())]


def header(env):
    return (f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
            ".control\nset num_threads=1\n.endc\n")


def _params(entry):
    return " ".join(f"{k}={v:g}" for k, v in sorted(entry["params"].items()))


def _key(entry):
    return (entry["model"], tuple(sorted(entry["params"].items())))


# passives and switches

def probe_circuit(env, devices, switches):
    """Each distinct device once, driven at vcm with 1 V ac, its other end held at vcm."""
    lines = [header(env), "vl vl 0 dc {0.4 * vdd}", "von on 0 dc {vdd}"]
    names = []
    for index, (label, entry) in enumerate(sorted({**devices, **switches}.items())):
        drive, hold = f"d{index}", f"h{index}"
        lines.append(f"vd{index} {drive} 0 dc {{0.4 * vdd}} ac 1")
        lines.append(f"vh{index} {hold} 0 dc {{0.4 * vdd}} ac 0")
        model = entry["model"]
        if model == "cap_cmim" or model == "cparasitic":
            lines.append(f"xp{index} {drive} {hold} {model} {_params(entry)}")
        elif model in ("rppd", "rsil"):
            lines.append(f"xp{index} {drive} {hold} 0 {model} {_params(entry)}")
        elif model == "tia_switch":
            lines.append(f"xp{index} {drive} m{index} m{index} {hold} vl on 0 on 0 tia_switch {_params(entry)}")
        elif model == "tia_trim":
            lines.append(f"xp{index} {drive} m{index} m{index} {hold} vl vl vl vl vl on on on 0"
                         f" tia_trim {_params(entry)}")
        elif model == "sg13_lv_nmos":
            lines.append(f"xp{index} {drive} on {hold} 0 sg13_lv_nmos {_params(entry)}")
        else:
            raise ReadoutError(f"{label}: no probe for model {model}")
        names.append(label)
    return lines, names


def probe_deck(env, devices, switches, nodesets=()):
    lines, names = probe_circuit(env, devices, switches)
    lines = [f"* model bench: passives and switches at {env.get('SIGNOFF_CORNER', 'the corner')}"] + lines
    lines += list(nodesets)
    lines.append(".control")
    lines.append(f"ac dec 1 {PROBE_HZ:g} {10 * PROBE_HZ:g}")
    columns = []
    for index, label in enumerate(names):
        lines.append(f"let {label}_re = -real(i(vd{index}))")
        lines.append(f"let {label}_im = -imag(i(vd{index}))")
        columns += [f"{label}_re", f"{label}_im"]
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata probes.txt {' '.join(columns)}",
              ".endc", ".end", ""]
    return "\n".join(lines), names


def probe_values(table, label, model):
    """Capacitance of a capacitor, or resistance of a resistor or closed switch, at the first point."""
    re_part, im_part = table[f"{label}_re"][0], table[f"{label}_im"][0]
    omega = 2 * math.pi * table["frequency"][0]
    if model in ("cap_cmim", "cparasitic"):
        if im_part <= 0:
            raise ReadoutError(f"{label}: no capacitance")
        return im_part / omega
    if re_part <= 0:
        raise ReadoutError(f"{label}: no conductance")
    return 1.0 / re_part


def measure_passives(env, folder, top=TOP, source_load=SOURCE_LOAD):
    """Values of every part and switch of the filter at this corner, per side."""
    devices = netlist.instances(os.path.join(netlist.ROOT, top))
    switches = netlist.instances(os.path.join(netlist.ROOT, top), SWITCH_MODELS)
    outside = netlist.instances(os.path.join(netlist.ROOT, source_load))
    devices.update(outside)
    groups = {part: netlist.matching(devices, pattern) for part, pattern in PARTS.items()}
    groups["demod"] = netlist.matching(outside, "xrdp")
    groups["adc"] = netlist.matching(outside, "xadcp")
    switch_of = {part: netlist.matching(switches, name)[0] for part, name in SWITCHES.items()}

    # one probe a distinct device
    unique = {}
    for names in groups.values():
        for name in names:
            unique.setdefault(_key(devices[name]), devices[name])
    for name in switch_of.values():
        unique.setdefault(_key(switches[name]), switches[name])
    labels = {key: f"p{index}" for index, key in enumerate(unique)}
    probe_devices = {labels[key]: entry for key, entry in unique.items() if entry["model"] not in SWITCH_MODELS}
    probe_switches = {labels[key]: entry for key, entry in unique.items() if entry["model"] in SWITCH_MODELS}
    circuit, _ = probe_circuit(env, probe_devices, probe_switches)
    nodesets = known_point(circuit, env, folder, "probes")
    text, _ = probe_deck(env, probe_devices, probe_switches, nodesets)
    run_deck(text, folder, "probes", known_point=True)
    table = read_table(os.path.join(folder, "probes.txt"))

    def value(entry):
        return probe_values(table, labels[_key(entry)], entry["model"])

    values = {part: sum(value(devices[name]) for name in names) for part, names in groups.items()}
    for part, name in switch_of.items():
        values[f"ron_{part}"] = value(switches[name])
    values["photodiode"] = photodiode_cap(os.path.join(netlist.ROOT, source_load))
    return values


def photodiode_cap(path):
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].lower() == "cpdp":
                return netlist.spice_number(fields[3])
    raise ReadoutError(f"{path}: no photodiode capacitor cpdp")


def trim_capacitance(values, code, range_mhz):
    """The C_IN trim units that a code connects, with their switches, as bank parts."""
    if not 0 <= code < 2 ** TRIM_BITS or code != int(code):
        raise ReadoutError(f"trim code {code} out of range")
    parts = []
    for bit in range(TRIM_BITS):
        if int(code) >> bit & 1:
            parts.append((values[f"trim{bit}"], values[f"ron_trim{bit}"]))
            if range_mhz == 1:
                parts.append((values[f"trim{bit}_1m"], values[f"ron_trim{bit}_1m"]))
    return parts


def range_values(values, range_mhz, code):
    """Banks and resistors of one range, as the filter model takes them."""
    one = range_mhz == 1
    if range_mhz not in (1, 4):
        raise ReadoutError(f"range {range_mhz} MHz is neither 1 nor 4")

    def switched(part):
        parts = [(values[part], 0.0)]
        if one:
            parts.append((values[f"{part}_1m"], values[f"ron_{part}_1m"]))
        return parts

    short = values["ron_r1_short"]
    r1_series = values["r1_1m"] if one else values["r1_1m"] * short / (values["r1_1m"] + short)
    return dict(rf=values["rf"], cf=switched("cf"), c1=switched("c1"), c2=switched("c2"),
                c3=switched("c3"), cin=switched("cin") + trim_capacitance(values, code, range_mhz),
                r1=values["r1"] + r1_series, r2=values["r2"], r3=values["r3"],
                r4=values["r4"], r5=values["r5"])


# op-amps

def opamp_loads(values, banks, input_cap_a=None):
    """Load of each op-amp output per side: resistors and a capacitance to AC ground, and a far branch.

    With OpampA's input capacitance given, C_IN loads OpampB through the
    input node as it does in place above OpampA's crossover, in series
    with the photodiode behind its demodulator resistor and OpampA's input.
    """
    total = {name: sum(c for c, _ in banks[name]) for name in ("cf", "c1", "c2", "c3", "cin")}
    wires_b = total["c1"] + values["wire_b"] + values["wire_k"]
    if input_cap_a is None:
        load_b = ([banks["r1"], banks["r3"]], wires_b + total["cin"], None)
    else:
        far = (total["cin"], [(values["photodiode"], values["demod"]), (input_cap_a + values["wire_x"], 0.0)])
        load_b = ([banks["r1"], banks["r3"]], wires_b, far)
    return {
        "a": ([banks["rf"], banks["r4"], banks["r5"]],
              total["cf"] + total["c3"] + values["adc"] + values["wire_o"], None),
        "b": load_b,
        "c": ([banks["r2"]], total["c2"] + values["wire_c"], None),
    }


OPAMPS = {"a": ("opampa", "iba"), "b": ("opampb", "ibb"), "c": ("opampc", "ibc")}


def _opamp_lines(tag, loads, feedback):
    cell, bias = OPAMPS[tag]
    lines = [f"x{tag} {tag}_inp {tag}_inn {tag}_outp {tag}_outn {tag}_outp {tag}_outn vcm {bias}"
             f" sel1m park1m vdd 0 {cell}"]
    resistors, cap, far = loads
    for side in ("p", "n"):
        for index, r in enumerate(resistors):
            lines.append(f"rl{tag}{side}{index} {tag}_out{side} vl {r:.6g} noisy=0")
        lines.append(f"cl{tag}{side} {tag}_out{side} vl {cap:.6g}")
        if far is None:
            continue
        # the far node floats at DC, so it gets a leak to vcm
        node = f"k{tag}{side}"
        series, shunts = far
        lines += [f"cs{node} {tag}_out{side} {node} {series:.6g}", f"rk{node} {node} vl 1e9 noisy=0"]
        for index, (c, r) in enumerate(shunts):
            if r > 0:
                lines += [f"rk{node}{index} {node} {node}{index} {r:.6g} noisy=0",
                          f"ck{node}{index} {node}{index} vl {c:.6g}"]
            else:
                lines.append(f"ck{node}{index} {node} vl {c:.6g}")
    lines += feedback
    return lines


def _bias_lines(ramp=False):
    # Only the range pins: the op-amp decks have no trim units, and the trim
    # pins' extra nodes sent OpampA's operating point at slow_cold in the
    # 1 MHz range to a railed state after source stepping.
    if ramp:
        # A supply that steps at zero left the bias diode's node with no
        # timestep at ff_wcs_cold, so the settling run ramps it.
        supplies = [f"vdd vdd 0 dc {{vdd}} pwl(0 0 {SETTLE_RAMP_S:g} {{vdd}})", "vrefsup refsup 0 dc {vdd}",
                    f"iref refsup iref dc {{iref}} pwl(0 0 {SETTLE_RAMP_S:g} {{iref}})"]
    else:
        supplies = [".include " + os.path.join(netlist.ROOT, "benches/supplies.inc")]
    return supplies + [
            ".param range_bit = {range_mhz < 2 ? 1 : 0}",
            "vselbit selbit 0 dc {range_bit}",
            "vparkbit parkbit 0 dc {1 - range_bit}",
            "bsel selsrc 0 v = v(selbit) * v(vdd)",
            "rsel selsrc sel1m 2k",
            "csel sel1m 0 0.25p",
            "bpark parksrc 0 v = v(parkbit) * v(vdd)",
            "rpark parksrc park1m 2k",
            "cpark park1m 0 0.25p",
            "xbias iref iba ibb ibc vcm vdd 0 tia_bias",
            "vl vl 0 dc {0.4 * vdd}"]


def opamp_circuit(env, tag, loads, dc=False):
    """One op-amp in its load, its loop closed for DC only.

    The loop is closed by 1 MH and 10 kOhm from each output to the opposite
    input, and the ac drive comes through 1 F. With 1 TOhm alone the
    operating point failed at typical, and without the 10 kOhm or with the
    three op-amps in one deck it failed at slow_cold in the 1 MHz range.
    The DC circuit, which finds the known point, has 0 V in place of each
    1 MH, no 1 F and a ramped supply, and the same nodes.
    """
    if dc:
        drive = [f"vld{tag}p {tag}_outp m{tag}p dc 0", f"vld{tag}n {tag}_outn m{tag}n dc 0"]
    else:
        drive = [f"cs{tag}p s{tag}p {tag}_inp 1", f"cs{tag}n s{tag}n {tag}_inn 1",
                 f"ld{tag}p {tag}_outp m{tag}p 1e6", f"ld{tag}n {tag}_outn m{tag}n 1e6"]
    lines = [header(env)] + _bias_lines(ramp=dc)
    lines += _opamp_lines(tag, loads[tag], [
        f"vs{tag} s{tag}p s{tag}n dc 0 ac 1",
        f"rs{tag} s{tag}n vl 1e9 noisy=0",
        *drive,
        f"rd{tag}p m{tag}p {tag}_inn 10k noisy=0",
        f"rd{tag}n m{tag}n {tag}_inp 10k noisy=0"])
    return lines


def opamp_deck(env, tag, loads, nodesets=()):
    """Open-loop gain, input capacitance, noise and offset of one op-amp in its load."""
    lines = [f"* model bench: {OPAMPS[tag][0]} in its load at {env.get('SIGNOFF_CORNER', 'the corner')}"]
    lines += opamp_circuit(env, tag, loads) + list(nodesets)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              f"let offset = v({tag}_outp) - v({tag}_outn)",
              'echo "offset_v = $&offset"',
              "ac dec 20 1k 2g",
              f"let gain = (v({tag}_outp) - v({tag}_outn)) / (v({tag}_inp) - v({tag}_inn))",
              f"let admittance = -i(vs{tag}) / (v({tag}_inp) - v({tag}_inn))",
              "let gain_re = real(gain)", "let gain_im = imag(gain)",
              "let admittance_re = real(admittance)", "let admittance_im = imag(admittance)",
              f"wrdata opamp_{tag}.txt gain_re gain_im admittance_re admittance_im",
              f"noise v({tag}_outp, {tag}_outn) vs{tag} dec 10 1k 100meg",
              "setplot noise1",
              f"wrdata noise_{tag}.txt inoise_spectrum",
              ".endc", ".end", ""]
    return "\n".join(lines)


def swing_circuit(env, loads, ramp=False):
    """Each op-amp as an inverting amplifier of gain 4 with its DC load."""
    lines = [header(env)] + _bias_lines(ramp)
    lines += ["vip dp vl dc 0", "ein dn vl dp vl -1"]
    for tag in OPAMPS:
        resistors = loads[tag][0]
        lines += _opamp_lines(tag, (resistors, 1e-15, None), [
            f"ri{tag}n dp {tag}_inn 10k noisy=0", f"rf{tag}n {tag}_outp {tag}_inn 40k noisy=0",
            f"ri{tag}p dn {tag}_inp 10k noisy=0", f"rf{tag}p {tag}_outn {tag}_inp 40k noisy=0"])
    return lines


def swing_deck(env, loads, nodesets=()):
    """The amplifiers swept past their rails, from zero drive up and from zero drive down.

    Each sweep starts at zero drive, where the node sets hold, and follows
    its own previous point from there.
    """
    lines = [f"* model bench: op-amp output swing at {env.get('SIGNOFF_CORNER', 'the corner')}"]
    lines += swing_circuit(env, loads) + list(nodesets)
    columns = " ".join(f"v({tag}_outp) v({tag}_outn)" for tag in OPAMPS)
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vip 0 {SWING_DRIVE_V:g} {SWING_STEP_V:g}", f"wrdata swing_up.txt {columns}",
              f"dc vip 0 {-SWING_DRIVE_V:g} {-SWING_STEP_V:g}", f"wrdata swing_down.txt {columns}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def run_opamp(env, folder, tag, loads):
    name = f"opamp_{tag}"
    nodesets = known_point(opamp_circuit(env, tag, loads, dc=True), env, folder, name)
    return run_deck(opamp_deck(env, tag, loads, nodesets), folder, name, known_point=True)


def run_swing(env, folder, loads):
    nodesets = known_point(swing_circuit(env, loads, ramp=True), env, folder, "swing")
    return run_deck(swing_deck(env, loads, nodesets), folder, "swing", known_point=True)


def read_swing(folder):
    """The two swing sweeps as one table rising through zero drive."""
    up = read_table(os.path.join(folder, "swing_up.txt"))
    down = read_table(os.path.join(folder, "swing_down.txt"))
    if set(up) != set(down) or "v-sweep" not in up:
        raise ReadoutError("swing sweeps differ in their columns")
    if not (up["v-sweep"][0] == 0 and down["v-sweep"][0] == 0):
        raise ReadoutError("swing sweeps do not start at zero drive")
    return {name: np.concatenate([down[name][:0:-1], up[name]]) for name in up}


def fit_opamp(freqs, gain, top_gain=0.2):
    """DC gain, gain-bandwidth, second pole, zero and third pole of an op-amp response.

    The gain-bandwidth comes from the -20 dB/dec region. The rest is fitted
    in log magnitude and phase from a twentieth of the gain-bandwidth down
    to where the gain falls to top_gain. The zero is the nulling resistor's
    (or a feedforward path's), and OpampA's response needed the third pole
    to follow it past its unity-gain frequency.
    """
    freqs = np.asarray(freqs, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if len(freqs) < 10 or not np.all(np.isfinite(gain)) or np.any(magnitude == 0):
        raise ReadoutError("no op-amp response to fit")
    if abs(np.angle(gain[0])) > math.pi / 4:
        raise ReadoutError("op-amp gain is not positive at low frequency")
    dc_gain = float(magnitude[0])
    gbw = gain_bandwidth(freqs, gain)
    band = (freqs >= gbw / 20) & (magnitude >= top_gain)
    if np.count_nonzero(band) < 6 or magnitude[-1] >= 1.0:
        raise ReadoutError("op-amp gain never falls through unity")
    w1 = 2 * math.pi * gbw / dc_gain
    s = 2j * math.pi * freqs[band]
    measured = np.log(gain[band])

    def error(x):
        wz, w2, w3 = np.exp(x)
        model = np.log(dc_gain * (1 + s / wz) / ((1 + s / w1) * (1 + s / w2) * (1 + s / w3)))
        return np.r_[model.real - measured.real, np.angle(np.exp(model - measured))]

    wgbw = 2 * math.pi * gbw
    fit = least_squares(error, np.log([wgbw, 2 * wgbw, 4 * wgbw]),
                        bounds=(np.log([wgbw / 10] * 3), np.log([wgbw * 1e3] * 3)))
    # status 0 is the evaluation limit, which a zero and a pole that cancel can reach
    spread = math.sqrt(np.mean(fit.fun ** 2))
    if fit.status < 0 or not spread < FIT_TOLERANCE:
        raise ReadoutError(f"op-amp response fits no second pole (rms error {spread:.3g})")
    wz, w2, w3 = np.exp(fit.x)
    if w3 < w2:
        w2, w3 = w3, w2
    return dc_gain, gbw, w2 / (2 * math.pi), wz / (2 * math.pi), w3 / (2 * math.pi)


def input_capacitance(freqs, admittance, at_hz=INPUT_CAP_HZ):
    """Half-circuit input capacitance: a differential drive puts half the volts on each side."""
    value = np.interp(math.log(at_hz), np.log(freqs), np.asarray(admittance, dtype=complex).imag)
    if value <= 0:
        raise ReadoutError("op-amp input shows no capacitance")
    return float(2.0 * value / (2 * math.pi * at_hz))


def swing_limit(drive, positive, negative, error=SWING_ERROR):
    """Output swing per side of a differential amplifier swept in DC.

    Each output is compared with the straight line of its own slope at zero
    drive. The swing is its excursion where the error first reaches the
    given share, the least over both outputs and both directions.
    """
    drive = np.asarray(drive, dtype=float)
    centre = int(np.argmin(np.abs(drive)))
    if centre == 0 or centre == len(drive) - 1 or np.any(np.diff(drive) <= 0):
        raise ReadoutError("sweep must rise through zero drive")
    limits = []
    for output in (positive, negative):
        output = np.asarray(output, dtype=float)
        slope = (output[centre + 1] - output[centre - 1]) / (drive[centre + 1] - drive[centre - 1])
        if slope == 0:
            raise ReadoutError("amplifier has no gain")
        excursion = output - output[centre]
        ideal = slope * (drive - drive[centre])
        for step in (1, -1):
            index = centre + step
            while 0 <= index < len(drive):
                if abs(excursion[index] - ideal[index]) >= error * abs(ideal[index]):
                    break
                index += step
            else:
                raise ReadoutError("sweep ends before the output compresses")
            limits.append(abs(excursion[index]))
    return float(min(limits))


def read_input_cap(folder, tag):
    table = read_table(os.path.join(folder, f"opamp_{tag}.txt"))
    return input_capacitance(table["frequency"], table["admittance_re"] + 1j * table["admittance_im"])


def read_opamps(folder):
    """Macro-model of each op-amp from the block runs in folder."""
    swing = read_swing(folder)
    result = {}
    for tag in OPAMPS:
        table = read_table(os.path.join(folder, f"opamp_{tag}.txt"))
        freqs = table["frequency"]
        dc_gain, gbw, second, zero, third = fit_opamp(freqs, table["gain_re"] + 1j * table["gain_im"])
        noise = read_table(os.path.join(folder, f"noise_{tag}.txt"))
        if np.any(noise["inoise_spectrum"] <= 0):
            raise ReadoutError(f"op-amp {tag}: noise density not positive")
        result[OPAMPS[tag][0]] = Opamp(
            dc_gain=dc_gain, gbw_hz=gbw, second_pole_hz=second, zero_hz=zero, third_pole_hz=third,
            input_cap=input_capacitance(freqs, table["admittance_re"] + 1j * table["admittance_im"]),
            swing_v=swing_limit(swing["v-sweep"], swing[f"v({tag}_outp)"], swing[f"v({tag}_outn)"]),
            noise_freqs=noise["frequency"], noise_density=noise["inoise_spectrum"])
        result[f"offset_{tag}_v"] = read_log_value(os.path.join(folder, f"opamp_{tag}.log"), "offset_v")
    return result


def build_filter(values, banks, opamps, temp_c):
    return Filter(rf=banks["rf"], cf=banks["cf"], r1=banks["r1"], r2=banks["r2"], r3=banks["r3"],
                  r4=banks["r4"], r5=banks["r5"], c1=banks["c1"], c2=banks["c2"], c3=banks["c3"],
                  cin=banks["cin"], opampa=opamps["opampa"], opampb=opamps["opampb"],
                  opampc=opamps["opampc"], input_wire=values["wire_x"], biquad_wire=values["wire_y"],
                  integrator_wire=values["wire_z"], photodiode_cap=values["photodiode"],
                  demod_resistance=values["demod"], temp_c=temp_c)
