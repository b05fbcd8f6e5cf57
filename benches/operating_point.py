#!/usr/bin/env python3
"""Operating point of the TIA in place: each op-amp's DC gain, saturation margins and OpampB's quiescent current."""

import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import netlist  # noqa: E402
from measure.signals import ReadoutError, read_table  # noqa: E402

REQUIRED = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_RANGE_MHZ")

# OpampB's output-stage current per side at typical, both ranges, extracted OpampB
# (signoff sim signoff/tia.toml operating_point --corner typical, commit c21c0ed)
IQ_TYPICAL_UA = 709.4

# timing of the settled transient
RAMP_S = 1e-6
SETTLE_S = {1: 6e-6, 4: 3e-6}
STEP_SETTLE_S = {1: 9e-6, 4: 3.5e-6}
WINDOW_S = 1e-6
EDGE_S = 0.2e-6
STEP_PRINT_S = 0.1e-6
STEP_MAX_S = 0.5e-6

# differential input current of the gain steps, 50 mV per side on the TIA output
STEP_A = 5e-6

# A window counts as settled when its two halves differ by less than this
# share of the step that each differential input makes.
DRIFT = 0.01

# The gains are differences of a few uV between node voltages. Newton converges
# far below these tolerances on a settled circuit: reltol 1e-6, vntol 1e-9,
# abstol 1e-14 and a 0.1 us step limit moved no gain by more than 0.02 dB
# (typical and slow_hot, both ranges, commit 1138fc4).
TOLERANCES = "reltol=1e-4 vntol=1e-6 abstol=1e-12"

# op-amp instances in tia_core: inputs (+, -) and outputs (+, -), all nets of tia_core
OPAMPS = {
    "opampa": (("iinp", "iinn"), ("outp", "outn")),
    "opampb": (("y2", "y1"), ("b1", "b2")),
    "opampc": (("z2", "z1"), ("c1", "c2")),
}
TOP_NETS = ("iinp", "iinn", "outp", "outn")
TIA_NETS = ("b1", "b2", "c1", "c2")

# OpampB's output devices by their nets inside opampb: side, model, gate, channel ends
OUTPUT_DEVICES = (
    ("p", "sg13_lv_pmos", "ap", {"outp", "vdd"}),
    ("p", "sg13_lv_nmos", "bp", {"outp", "vss"}),
    ("n", "sg13_lv_pmos", "an", {"outn", "vdd"}),
    ("n", "sg13_lv_nmos", "bn", {"outn", "vss"}),
)
OPAMPB_PATH = "xdut.xcore.xopb"

# Saturation margins (Vds - Vdsat, PSP's vsat) of every op-amp's devices, by
# class: input pairs, their tails and the output devices need 50 mV, every
# other device (cascodes, sinks, the floating pair, CMFB and bias) must be
# saturated. The classes follow from the nets, so the extracted netlist, which
# renames devices and swaps drain and source, reads the same.
HEAD_MV = 50
OPAMP_PATHS = {"opampa": "xdut.xcore.xopa", "opampb": "xdut.xcore.xopb", "opampc": "xdut.xcore.xopc"}
INPUT_NETS = {"inp", "inn"}
OUTPUT_NETS = {"outp", "outn"}

# Left out: the range switches (gates on the range pins or on a switch cell's
# own nets, which the extracted netlist prefixes with the cell's name) and
# dummies (drain on source). Devices that run in triode by design are listed
# by model, gate and channel nets.
SWITCH_GATES = {"sel1m", "park1m", "selm"}
SWITCH_PREFIX = "xsw"
TRIODE = {
    "opampb": (
        ("sg13_lv_nmos", "gr", {"vgfp", "vss"}),    # replica pass device, driven by its loop
        ("sg13_lv_nmos", "vbcn", {"xcn", "vss"}),   # long device under the NMOS cascode bias
        ("sg13_lv_pmos", "vbcp", {"xcp", "vdd"}),   # long device over the PMOS cascode bias
    ),
}

# devices that the margins read, as distinct (model, gate, channel nets)
EXPECTED_DEVICES = {"opampa": 34, "opampb": 42, "opampc": 34}

# the temperature ends at which the 4 MHz run also settles each corner's
# process and passives at the lowest supply, where they are not corners already
LOW_SUPPLY = 1.08
TEMPERATURE_ENDS = (-20, 85)


def subckt_lines(path, name):
    """Lines of one subcircuit of a netlist, continuations joined, comments dropped."""
    if not os.path.isfile(path):
        raise ReadoutError(f"missing netlist {path}")
    lines, inside, found = [], False, False
    with open(path) as handle:
        for raw in handle:
            line = raw.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if inside and lines:
                    lines[-1] += " " + line[1:]
                continue
            words = line.split()
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
                inside, found = True, True
                continue
            if inside and words[0].lower() == ".ends":
                inside = False
                break
            if inside:
                lines.append(line)
    if not found:
        raise ReadoutError(f"{path}: no subcircuit {name}")
    if inside:
        raise ReadoutError(f"{path}: subcircuit {name} has no .ends")
    return lines


def output_devices(path):
    """OpampB's output MOS found by their nets: {side: [(instance, model, kind)]}.

    The extracted netlist renumbers its devices and merges fingers, so the
    names are looked up on every run. Every side needs its PMOS and its NMOS.
    """
    found = {"p": [], "n": []}
    for line in subckt_lines(path, "opampb"):
        words = [w.lower() for w in line.split() if "=" not in w]
        if len(words) < 6 or not words[0].startswith("x"):
            continue
        name, drain, gate, source, _, model = words[:6]
        for side, kind, gate_net, ends in OUTPUT_DEVICES:
            if model == kind and gate == gate_net and {drain, source} == ends:
                found[side].append((name, model, "pmos" if "pmos" in model else "nmos"))
    for side, devices in found.items():
        kinds = {kind for _, _, kind in devices}
        if kinds != {"pmos", "nmos"}:
            raise ReadoutError(f"{path}: output side {side} lacks {sorted({'pmos', 'nmos'} - kinds)}")
    return found


def mos_devices(path, cell):
    """Kit MOS of one cell: (instance, drain, gate, source, model), names in lower case."""
    devices = []
    for line in subckt_lines(path, cell):
        words = [w.lower() for w in line.split() if "=" not in w]
        if len(words) >= 6 and words[0].startswith("x") and words[5].startswith("sg13_lv_"):
            devices.append(tuple(words[:4]) + (words[5],))
    return devices


def device_class(cell, device):
    """'head', 'saturated' or None (left out) for one MOS of an op-amp."""
    _, drain, gate, source, model = device
    channel = {drain, source}
    if drain == source:
        return None
    if gate in SWITCH_GATES or any(net.startswith(SWITCH_PREFIX) for net in (drain, gate, source)):
        return None
    if any(model == m and gate == g and channel == c for m, g, c in TRIODE.get(cell, ())):
        return None
    return "saturated"


def margin_devices(path, cell, expected=None):
    """Devices of one op-amp whose margins the bench reads: {class: [(instance, model)]}.

    Input pairs (gate on an input), their tails (vdd to a pair's source) and
    the output devices (channel on an output) need the head margin; the rest
    must only be saturated. The distinct devices must number as expected.
    """
    devices = mos_devices(path, cell)
    channels = [{drain, source} for _, drain, gate, source, _ in devices if gate in INPUT_NETS]
    pair_sources = set.intersection(*channels) if channels else set()
    found = {"head": [], "saturated": []}
    keys = set()
    for device in devices:
        kind = device_class(cell, device)
        if kind is None:
            continue
        name, drain, gate, source, model = device
        channel = {drain, source}
        tail = "vdd" in channel and channel & pair_sources and gate not in INPUT_NETS
        if gate in INPUT_NETS or channel & OUTPUT_NETS or tail:
            kind = "head"
        found[kind].append((name, model))
        keys.add((model, gate, frozenset(channel)))
    expected = EXPECTED_DEVICES[cell] if expected is None else expected
    if len(keys) != expected:
        raise ReadoutError(f"{path}: {cell} has {len(keys)} devices to read, {expected} expected")
    return found


def margin_vector(cell, name, model):
    """ngspice vector of a kit MOS's Vds - Vdsat inside an op-amp."""
    return f"@n.{OPAMP_PATHS[cell]}.{name}.n{model}[vsat]"


def probe(name, model):
    """ngspice vector of a kit MOS's channel current, inside OpampB."""
    return f"@n.{OPAMPB_PATH}.{name}.n{model}[ids]"


def node(net):
    if net in TOP_NETS:
        return net
    return f"xdut.{net}" if net in TIA_NETS else f"xdut.xcore.{net}"


def timeline(range_mhz):
    """Ends of the quiescent, positive and negative windows, and the stop time."""
    quiet = RAMP_S + SETTLE_S[range_mhz]
    positive = quiet + STEP_SETTLE_S[range_mhz]
    negative = positive + STEP_SETTLE_S[range_mhz]
    return quiet, positive, negative


def deck(env, devices, margins, range_mhz, header, trim_force=-1, title=None):
    quiet, positive, negative = timeline(range_mhz)
    ramp = f"0 0 {RAMP_S:g} "
    step = (f"0 0 {quiet:g} 0 {quiet + EDGE_S:g} {STEP_A:g} {positive:g} {STEP_A:g}"
            f" {positive + EDGE_S:g} {-STEP_A:g}")
    columns = []
    title = title or env.get("SIGNOFF_CORNER", "the corner")
    lines = [f"* operating point: settled transient at {title}",
             f".include {header}", f".include {env['SIGNOFF_NETLIST']}",
             ".control", "set num_threads=1", ".endc",
             netlist.expand("circuits/tia.sp"), netlist.expand("benches/source_load.inc"),
             "xdut iinp iinn outp outn sel1m park1m trim0 trim1 trim2 trim3 iref vdd 0 tia",
             "",
             "* supply and reference ramped up from zero (tran uic), as at power-on",
             f"vdd vdd 0 dc {{vdd}} pwl({ramp}{{vdd}})",
             "vrefsup refsup 0 dc {vdd}",
             f"iref refsup iref dc {{iref}} pwl({ramp}{{iref}})",
             netlist.expand("benches/pins.inc"),
             f".param trim_force = {trim_force}",
             netlist.expand("benches/trim.inc"),
             "",
             "* differential input: none, then a step each way",
             f"ipd pdn pdp dc 0 pwl({step})",
             "",
             ".control",
             f"option {TOLERANCES}"]
    saves = []
    for tag, ((inp, inn), (outp, outn)) in OPAMPS.items():
        saves += [f"v({node(n)})" for n in (inp, inn, outp, outn)]
    for side, found in devices.items():
        saves += [probe(name, model) for name, model, _ in found]
    margin_columns = []
    for cell, classes in margins.items():
        for kind, found in classes.items():
            for index, (name, model) in enumerate(found):
                saves.append(margin_vector(cell, name, model))
                margin_columns.append((f"m_{cell}_{kind}_{index}", margin_vector(cell, name, model)))
    lines.append("save " + " ".join(saves))
    lines.append(f"tran {STEP_PRINT_S:g} {negative:g} 0 {STEP_MAX_S:g} uic")
    for tag, ((inp, inn), (outp, outn)) in OPAMPS.items():
        lines.append(f"let {tag}_in = v({node(inp)}) - v({node(inn)})")
        lines.append(f"let {tag}_out = v({node(outp)}) - v({node(outn)})")
        columns += [f"{tag}_in", f"{tag}_out"]
    for side, found in devices.items():
        for kind in ("pmos", "nmos"):
            terms = [f"abs({probe(name, model)})" for name, model, k in found if k == kind]
            lines.append(f"let iq_{side}_{kind} = {' + '.join(terms)}")
            columns.append(f"iq_{side}_{kind}")
    for column, vector in margin_columns:
        lines.append(f"let {column} = {vector}")
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata operating_point.txt {' '.join(columns)}",
              f"wrdata margins.txt {' '.join(column for column, _ in margin_columns)}",
              f'echo "window_ends_s = {quiet:g} {positive:g} {negative:g}"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def window_mean(time, signal, end, width=WINDOW_S):
    """Time average of signal over [end - width, end], and its drift (second half less first)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    start = end - width
    if time[0] > start or time[-1] < end * (1 - 1e-9):
        raise ReadoutError(f"record does not cover the window {start:.4g} to {end:.4g} s")
    grid = np.linspace(start, end, 201)
    values = np.interp(grid, time, signal)
    halves = values[:101].mean(), values[100:].mean()
    return float(values.mean()), float(halves[1] - halves[0])


def dc_gain(table, tag, ends):
    """Differential DC gain of one op-amp from its positive and negative windows."""
    _, positive, negative = ends
    time = table["time"]
    readings = {}
    for column in (f"{tag}_in", f"{tag}_out"):
        if column not in table:
            raise ReadoutError(f"record has no {column} column")
        plus, drift_plus = window_mean(time, table[column], positive)
        minus, drift_minus = window_mean(time, table[column], negative)
        delta = plus - minus
        if delta == 0:
            raise ReadoutError(f"{column} does not move with the input step")
        if max(abs(drift_plus), abs(drift_minus)) > DRIFT * abs(delta):
            raise ReadoutError(f"{column} still drifts at the end of a window")
        readings[column] = delta
    gain = readings[f"{tag}_out"] / readings[f"{tag}_in"]
    if gain <= 0:
        raise ReadoutError(f"{tag}: output moves against its input, gain {gain:.4g}")
    return 20 * math.log10(gain)


def quiescent(table, ends):
    """OpampB's output-stage current per side, the mean of its PMOS and NMOS, in uA."""
    quiet = ends[0]
    currents = {}
    for side in ("p", "n"):
        values = []
        for kind in ("pmos", "nmos"):
            column = f"iq_{side}_{kind}"
            if column not in table:
                raise ReadoutError(f"record has no {column} column")
            mean, drift = window_mean(table["time"], table[column], quiet)
            if mean <= 0:
                raise ReadoutError(f"{column} carries no current")
            if abs(drift) > DRIFT * mean:
                raise ReadoutError(f"{column} still drifts at the end of the quiescent window")
            values.append(mean)
        currents[side] = 1e6 * sum(values) / 2
    return currents


def worse_ratio(currents, typical=IQ_TYPICAL_UA):
    """The side's current over the typical that lies farther from 1 in ratio."""
    if typical <= 0:
        raise ReadoutError("typical current must be positive")
    ratios = [currents[side] / typical for side in sorted(currents)]
    return max(ratios, key=lambda r: abs(math.log(r)))


def read_ends(log):
    pattern = re.compile(r"^\s*window_ends_s\s*=\s*(\S+)\s+(\S+)\s+(\S+)")
    ends = None
    with open(log) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                ends = tuple(float(x) for x in match.groups())
    if ends is None:
        raise ReadoutError(f"{log}: no window_ends_s line")
    return ends


def worst_margins(folder, margins, ends):
    """Least Vds - Vdsat in mV over each op-amp's class, at the quiescent window, and its device."""
    table = read_table(os.path.join(folder, "margins.txt"))
    worst = {}
    for cell, classes in margins.items():
        for kind, found in classes.items():
            least = None
            for index, (name, _) in enumerate(found):
                column = f"m_{cell}_{kind}_{index}"
                if column not in table:
                    raise ReadoutError(f"margin record has no {column} column")
                value, _ = window_mean(table["time"], table[column], ends[0])
                if least is None or value < least[0]:
                    least = (value, name)
            if least is None:
                raise ReadoutError(f"{cell} has no {kind} devices")
            worst[(cell, kind)] = (1e3 * least[0], least[1])
    return worst


def readout(folder, margins=None):
    table = read_table(os.path.join(folder, "operating_point.txt"))
    ends = read_ends(os.path.join(folder, "operating_point.log"))
    figures = {f"gain_{tag}_db": dc_gain(table, tag, ends) for tag in OPAMPS}
    currents = quiescent(table, ends)
    figures["iq_opampb_p_ua"] = currents["p"]
    figures["iq_opampb_n_ua"] = currents["n"]
    figures["iq_opampb_ratio"] = worse_ratio(currents)
    if margins:
        for (cell, kind), (value, _) in worst_margins(folder, margins, ends).items():
            figures[f"{'head' if kind == 'head' else 'sat'}_{cell}_mv"] = value
    return figures


def worst_devices(folder, margins):
    """The device behind each least margin, for the points record."""
    ends = read_ends(os.path.join(folder, "operating_point.log"))
    return " ".join(f"{cell}.{kind}:{name}={value:.1f}mV"
                    for (cell, kind), (value, name) in worst_margins(folder, margins, ends).items())


def config_corners(path):
    """Every corner of a configuration, following its includes."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    corners = list(config.get("corner", []))
    includes = config.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        corners += config_corners(included)
    return corners


def extra_points(config, corner_name):
    """Temperature ends at the lowest supply that the corner's process and passives
    do not already have as a corner of the configuration."""
    corners = config_corners(config)
    here = [c for c in corners if c["name"] == corner_name]
    if len(here) != 1:
        raise ReadoutError(f"{config}: no single corner {corner_name}")
    keys = ("process", "res", "cap", "hbt")
    same = [c for c in corners if all(c.get(k) == here[0].get(k) for k in keys)]
    return [temp for temp in TEMPERATURE_ENDS
            if not any(math.isclose(c["vdd"], LOW_SUPPLY) and c["temp"] == temp for c in same)]


def point_header(header, folder, temp):
    """The corner's header at the lowest supply and another temperature."""
    with open(header) as handle:
        text = handle.read()
    text, temps = re.subn(r"^\.temp\s+\S+", f".temp {temp}", text, flags=re.MULTILINE)
    text, supplies = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={LOW_SUPPLY}", text,
                             flags=re.MULTILINE)
    if temps != 1 or supplies != 1:
        raise ReadoutError(f"{header}: no single .temp and .param vdd line")
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def simulate(folder, text):
    path = os.path.join(folder, "operating_point.sp")
    log = os.path.join(folder, "operating_point.log")
    with open(path, "w") as handle:
        handle.write(text)
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    errors = [line.strip() for line in text.splitlines()
              if re.match(r"\s*(error|.*fatal)", line, re.IGNORECASE)]
    if code != 0 or errors:
        raise ReadoutError(f"{folder}: ngspice exit {code}; {'; '.join(errors[:3])}")
    match = re.findall(r"^trim_code = (\S+)", text, re.MULTILINE)
    if not match:
        raise ReadoutError(f"{folder}: no trim_code in the log")
    return int(float(match[-1]))


def run(env, config=None):
    missing = [name for name in REQUIRED if not env.get(name)]
    if missing:
        raise ReadoutError(f"not set: {', '.join(missing)}")
    folder = env["SIGNOFF_DIR"]
    range_mhz = int(float(env["SIGNOFF_RANGE_MHZ"]))
    if range_mhz not in SETTLE_S:
        raise ReadoutError(f"no timing for the {range_mhz} MHz range")
    devices = output_devices(env["SIGNOFF_NETLIST"])
    margins = {cell: margin_devices(env["SIGNOFF_NETLIST"], cell) for cell in OPAMP_PATHS}
    code = simulate(folder, deck(env, devices, margins, range_mhz, env["SIGNOFF_HEADER"]))
    figures = {"trim_code": float(code)}
    figures.update(readout(folder, margins))

    # The bias does not depend on the range, so only the 4 MHz run adds the
    # lowest supply's temperature ends. The search runs at 27 C and 1.20 V on
    # the same die, so the points take the corner's code.
    points = extra_points(config, env.get("SIGNOFF_CORNER", "")) if config and range_mhz == 4 else []
    report = [f"{env.get('SIGNOFF_CORNER', 'corner')}: " +
              " ".join(f"{k}={v:.4g}" for k, v in figures.items()),
              "  worst " + worst_devices(folder, margins)]
    for temp in points:
        point = os.path.join(folder, f"point_{LOW_SUPPLY:g}v_{temp}c")
        os.makedirs(point, exist_ok=True)
        header = point_header(env["SIGNOFF_HEADER"], point, temp)
        title = f"{env.get('SIGNOFF_CORNER', 'the corner')}'s process at {LOW_SUPPLY:g} V, {temp} C"
        simulate(point, deck(env, devices, margins, range_mhz, header, trim_force=code, title=title))
        extra = readout(point, margins)
        report.append(f"{LOW_SUPPLY:g} V, {temp} C: " + " ".join(f"{k}={v:.4g}" for k, v in extra.items()))
        report.append("  worst " + worst_devices(point, margins))
        for name, value in extra.items():
            if name.startswith(("gain_", "head_", "sat_")):
                figures[name] = min(figures[name], value)
    with open(os.path.join(folder, "points.txt"), "w") as handle:
        handle.write("\n".join(report) + "\n")
    figures["points"] = float(1 + len(points))
    return figures


def main():
    try:
        figures = run(os.environ, sys.argv[1] if len(sys.argv) > 1 else None)
    except (ReadoutError, OSError, ValueError) as error:
        print(f"operating point bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
