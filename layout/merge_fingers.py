#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into multiplied devices.

Magic extracts every finger of OpampB as a MOS of its own, about 440 in all,
which makes each TIA run about five times slower than the schematic. Fingers
with the same model, gate, bulk, length and width whose channel ends land on
the same two nets are one device with m = N; their junction areas and
perimeters are summed and shared out evenly. Every other line, the parasitic
capacitors among them, is kept as it is.

Usage: merge_fingers.py EXTRACTED OUTPUT
"""

import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION = ("as", "ad", "ps", "pd")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def parse_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"cannot read the number {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation line with nothing before it")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def merge(lines):
    """Return the merged lines and the number of MOS before and after."""
    lines = join_continuations(lines)
    groups = OrderedDict()
    order = []
    for line in lines:
        fields = line.split()
        is_mos = len(fields) > 5 and fields[0][0] in "Xx" and fields[5] in MOS_MODELS
        if not is_mos and any(model in fields for model in MOS_MODELS):
            raise NetlistError(f"cannot read the MOS line {line!r}")
        if is_mos:
            name, drain, gate, source, bulk, model = fields[:6]
            params = {}
            for item in fields[6:]:
                key, equals, value = item.partition("=")
                if not equals or not value:
                    raise NetlistError(f"{name}: cannot read the parameter {item!r}")
                params[key.lower()] = value
            for key in ("w", "l") + JUNCTION:
                if key not in params:
                    raise NetlistError(f"{name} has no {key}")
            if "m" in params and parse_number(params["m"]) != 1:
                raise NetlistError(f"{name} is already multiplied")
            if source < drain:
                drain, source = source, drain
                params["as"], params["ad"] = params["ad"], params["as"]
                params["ps"], params["pd"] = params["pd"], params["ps"]
            key = (model, drain, gate, source, bulk, params["w"], params["l"])
            if key not in groups:
                groups[key] = []
                order.append(("mos", key))
            groups[key].append((name, params))
        else:
            order.append(("line", line))

    merged = []
    for kind, item in order:
        if kind == "line":
            merged.append(item)
            continue
        model, drain, gate, source, bulk, width, length = item
        members = groups[item]
        count = len(members)
        name, first = members[0]
        shared = {key: sum(parse_number(p[key]) for _, p in members) / count for key in JUNCTION}
        extra = " ".join(f"{k}={v}" for k, v in first.items() if k not in ("w", "l", "m") + JUNCTION)
        text = (f"{name} {drain} {gate} {source} {bulk} {model} w={width} l={length}"
                f" as={shared['as']:.6g} ad={shared['ad']:.6g} ps={shared['ps']:.6g} pd={shared['pd']:.6g}")
        if count > 1:
            text += f" m={count}"
        if extra:
            text += " " + extra
        merged.append(text)
    before = sum(len(members) for members in groups.values())
    return merged, before, len(groups)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    with open(argv[1]) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{argv[1]} holds no subcircuit")
    merged, before, after = merge(lines)
    if after == 0:
        raise NetlistError(f"{argv[1]} holds no MOS")
    with open(argv[2], "w") as handle:
        handle.write("* parallel fingers merged by layout/merge_fingers.py\n")
        handle.write("\n".join(merged) + "\n")
    print(f"{argv[2]}: {before} MOS fingers merged into {after} devices")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
