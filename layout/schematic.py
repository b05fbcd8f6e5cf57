"""Device sizes for the layout, read from the schematic netlists."""

import math
import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rsil", "rppd")
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(?:[eE]([-+]?\d+))?(meg|[fpnumk])?(?![\w.])", re.IGNORECASE)


class SchematicError(Exception):
    pass


def value(text, params=None):
    """A SPICE number (3.75u) or a brace expression of subcircuit parameters ({wser*0.29u})."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]

    def number(match):
        mantissa = float(match.group(1)) * 10 ** int(match.group(2) or 0)
        return repr(mantissa * SCALE.get((match.group(3) or "").lower(), 1.0))

    expression = NUMBER.sub(number, text)
    names = {"ceil": math.ceil, "floor": math.floor, "max": max, "min": min}
    names.update(params or {})
    try:
        result = eval(expression, {"__builtins__": {}}, names)  # noqa: S307 (project netlists only)
    except Exception as error:
        raise SchematicError(f"cannot evaluate {text!r}: {error}") from None
    return float(result)


def subckt(path, name):
    """Ports, default parameters and instance lines of one subcircuit."""
    with open(path) as handle:
        raw = handle.readlines()
    lines = []
    for line in raw:
        line = line.split(";")[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise SchematicError(f"{path}: continuation with nothing before it")
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    body, header, inside = [], None, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            header, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(words)
    if header is None:
        raise SchematicError(f"{path}: no subcircuit {name}")
    if inside:
        raise SchematicError(f"{path}: subcircuit {name} has no .ends")
    ports = [w.lower() for w in header if "=" not in w]
    defaults = dict(w.lower().split("=", 1) for w in header if "=" in w)
    return ports, defaults, body


def split(words):
    nets = [w.lower() for w in words[1:] if "=" not in w]
    params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
    return words[0].lower(), nets[:-1], nets[-1], params


def devices(path, name, params=None):
    """Every instance of a subcircuit as (name, model, nets, sizes in um and counts).

    MOS get w (total, um), l (um), ng and m; capacitors and resistors w and l
    (um); other subcircuits keep their parameters as text.
    """
    _, defaults, body = subckt(path, name)
    scope = {k: value(v) for k, v in defaults.items()}
    scope.update(params or {})
    found = []
    for words in body:
        instance, nets, model, given = split(words)
        if model in MOS:
            sizes = {"w": value(given["w"], scope) * 1e6, "l": value(given["l"], scope) * 1e6,
                     "ng": int(round(value(given.get("ng", "1"), scope))),
                     "m": int(round(value(given.get("m", "1"), scope)))}
        elif model == "cap_cmim" or model in RESISTORS:
            sizes = {"w": value(given["w"], scope) * 1e6, "l": value(given["l"], scope) * 1e6}
        else:
            sizes = dict(given)
        found.append((instance, model, nets, sizes))
    return found


def switch_devices(path, instance_params):
    """tia_switch's devices at an instance's parameters, its defaults filling the rest."""
    ports, _, _ = subckt(path, "tia_switch")
    params = {k: value(v) for k, v in instance_params.items()}
    return ports, devices(path, "tia_switch", params)
