"""Passive devices of the top netlist, and decks assembled from the project's files."""

import os
import re

from measure.signals import ReadoutError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
PASSIVE_MODELS = ("cap_cmim", "rppd", "rsil", "cparasitic")


def spice_number(text):
    """A SPICE number with its scale suffix (1.5p, 77.12u, 10k)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*",
                         text.strip().lower())
    if not match:
        raise ReadoutError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def _logical_lines(path):
    if not os.path.isfile(path):
        raise ReadoutError(f"missing netlist {path}")
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    return lines


def _split(line):
    fields = re.findall(r"[^\s{]*\{[^}]*\}\S*|\S+", line)
    words = [f.lower() for f in fields[1:] if "=" not in f]
    params = dict(f.lower().split("=", 1) for f in fields[1:] if "=" in f)
    return fields[0].lower(), words, params


def _evaluate(text, values):
    """A parameter value: a SPICE number, or an expression in braces of numbers and parameters."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return spice_number(text)
    tokens = re.findall(r"\d+\.?\d*(?:[eE][-+]?\d+)?(?:meg|[fpnumkg])?|[a-z_]\w*|\*\*|[-+*/()]|\S",
                        text[1:-1].lower())
    python = []
    for token in tokens:
        if re.fullmatch(r"\d.*", token):
            python.append(repr(spice_number(token)))
        elif re.fullmatch(r"[a-z_]\w*", token):
            if token not in values:
                raise ReadoutError(f"unknown parameter {token} in {text}")
            python.append(repr(values[token]))
        elif token in ("**", "+", "-", "*", "/", "(", ")"):
            python.append(token)
        else:
            raise ReadoutError(f"cannot read {text}")
    return float(eval(" ".join(python), {"__builtins__": {}}))


def _arrays(lines, models):
    """Instanced subcircuits made only of the given models and of each other, such as MIM unit arrays."""
    definitions = {}
    current = None
    for line in lines:
        fields = line.split()
        if fields[0].lower() == ".subckt":
            name, words, params = _split(" ".join(fields[1:]))
            current = definitions[name] = {"ports": words, "defaults": params, "body": []}
        elif fields[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["body"].append(line)
    instanced = {_split(line)[1][-1] for line in lines
                 if line.split()[0].lower().startswith("x") and _split(line)[1]}
    definitions = {name: entry for name, entry in definitions.items() if name in instanced}
    arrays = {}
    changed = True
    while changed:
        changed = False
        for name, definition in definitions.items():
            if name in arrays:
                continue
            body = [_split(line) for line in definition["body"]]
            if body and all(inner.startswith("x") and words and (words[-1] in models or words[-1] in arrays)
                            for inner, words, _ in body):
                arrays[name] = definition
                changed = True
    return arrays


def _expand(name, nodes, params, definition, arrays, models):
    values = {key: _evaluate(value, {}) for key, value in definition["defaults"].items()}
    values.update({key: _evaluate(value, values) for key, value in params.items()})
    if len(nodes) != len(definition["ports"]):
        raise ReadoutError(f"{name}: {len(nodes)} nodes for {len(definition['ports'])} ports")
    connect = dict(zip(definition["ports"], nodes))
    devices = {}
    for line in definition["body"]:
        inner, words, inner_params = _split(line)
        inner_nodes = [connect.get(node, f"{name}.{node}") for node in words[:-1]]
        evaluated = {key: _evaluate(value, values) for key, value in inner_params.items()}
        if words[-1] in arrays:
            devices.update(_expand(f"{name}.{inner}", inner_nodes,
                                   {key: repr(value) for key, value in evaluated.items()},
                                   arrays[words[-1]], arrays, models))
        else:
            devices[f"{name}.{inner}"] = {"nodes": inner_nodes, "model": words[-1], "params": evaluated}
    return devices


def instances(path, models=PASSIVE_MODELS):
    """Every instance of the given models in a netlist, by instance name.

    Each entry holds its nodes, model and parameters; continuation lines are
    joined, and only the first definition of a name counts. An instance of a
    subcircuit made only of these models (a MIM unit array) is expanded into
    its units, named NAME.UNIT, and the array's own lines are not listed.
    """
    lines = _logical_lines(path)
    arrays = _arrays(lines, models)
    devices = {}
    inside = None
    for line in lines:
        fields = line.split()
        if fields[0].lower() == ".subckt":
            inside = fields[1].lower()
            continue
        if fields[0].lower() == ".ends":
            inside = None
            continue
        if inside in arrays or not fields[0].lower().startswith("x"):
            continue
        name, words, params = _split(line)
        if not words or name in devices:
            continue
        if words[-1] in arrays:
            for unit, entry in _expand(name, words[:-1], params, arrays[words[-1]], arrays, models).items():
                devices.setdefault(unit, entry)
            continue
        if words[-1] not in models:
            continue
        devices[name] = {"nodes": words[:-1], "model": words[-1],
                         "params": {k: spice_number(v) for k, v in params.items()}}
    if not devices:
        raise ReadoutError(f"{path}: no instance of {', '.join(models)}")
    return devices


def units(array, part="xc"):
    """Pattern of the units of a MIM unit array instance: the capacitors (xc) or their plate loads (xw)."""
    return rf"{re.escape(array)}(\.x[ab])*\.{part}"


def matching(devices, pattern):
    """Names of the devices whose instance name matches pattern in full."""
    names = sorted(n for n in devices if re.fullmatch(pattern, n))
    if not names:
        raise ReadoutError(f"no device matches {pattern!r}")
    return names


def expand(path, seen=()):
    """A project file with its project includes inlined, so a deck can run in any folder."""
    full = path if os.path.isabs(path) else os.path.join(ROOT, path)
    if full in seen:
        raise ReadoutError(f"include loop at {path}")
    if not os.path.isfile(full):
        raise ReadoutError(f"missing include {path}")
    out = []
    with open(full) as handle:
        for line in handle:
            match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if match and not os.path.isabs(match.group(1)):
                out.append(expand(match.group(1), seen + (full,)))
            else:
                out.append(line.rstrip("\n"))
    return "\n".join(out)
