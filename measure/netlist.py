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


def instances(path, models=PASSIVE_MODELS):
    """Every instance of the given models in a netlist, by instance name.

    Each entry holds its nodes, model and parameters; continuation lines are
    joined, and only the first definition of a name counts.
    """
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
    devices = {}
    for line in lines:
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            continue
        words = [f for f in fields[1:] if "=" not in f]
        params = dict(f.lower().split("=", 1) for f in fields[1:] if "=" in f)
        if not words or words[-1].lower() not in models:
            continue
        name = fields[0].lower()
        if name in devices:
            continue
        devices[name] = {"nodes": [w.lower() for w in words[:-1]], "model": words[-1].lower(),
                         "params": {k: spice_number(v) for k, v in params.items()}}
    if not devices:
        raise ReadoutError(f"{path}: no instance of {', '.join(models)}")
    return devices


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
