"""OpampB layout from the IHP SG13G2 PCells, written to build/layout/opampb.gds."""

import json
import math
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import schematic  # noqa: E402

OUTPUT = "build/layout/opampb.gds"

SCHEMATIC = "circuits/opampb.sp"
SWITCH_SCHEMATIC = "circuits/tia_switch.sp"

# layout choices: resistor segments (even), capacitor columns, input pair sections
SEGMENTS = {"rzp": 4, "rzn": 4, "rcp": 2, "rcn": 2}
CAP_COLUMNS = [["ccp", "cwp", "cabp", "csp"], ["ccn", "cwn", "cabn", "csn", "cgr"]]
PAIR_SECTIONS = 2
PAIR_TAIL = "tail"


def read_schematic():
    """Devices, input pair, capacitors, resistors and switches of circuits/opampb.sp.

    MOS: kind, w, l, ng, m, drain, gate, source, bulk (um). The input pair is
    every PMOS on the tail net, drawn as one common-centroid array. Each
    tia_switch instance is drawn flat from circuits/tia_switch.sp.
    """
    devices, caps, resistors, switches, pair = {}, {}, {}, {}, {}
    for instance, model, nets, size in schematic.devices(SCHEMATIC, "opampb"):
        name = instance[1:]
        if model in schematic.MOS:
            entry = (model.split("_")[-1], size["w"], size["l"], size["ng"], size["m"], *nets)
            if entry[0] == "pmos" and nets[2] == PAIR_TAIL:
                pair.setdefault((nets[0], nets[1]), []).append(entry)
            else:
                devices[name] = entry
        elif model == "cap_cmim":
            if abs(size["w"] - size["l"]) > 1e-6:
                raise SystemExit(f"{instance}: only square capacitors are drawn")
            caps[name] = (nets[0], nets[1], size["w"])
        elif model in schematic.RESISTORS:
            resistors[name] = (model, nets[0], nets[1], size["w"], size["l"], SEGMENTS[name])
        elif model == "tia_switch":
            ports, parts = schematic.switch_devices(SWITCH_SCHEMATIC, size)
            mapping = dict(zip(ports, nets))
            switches[name] = []
            for part, part_model, part_nets, part_size in parts:
                mapped = [mapping.get(net, f"{name}_{net}") for net in part_nets]
                key = f"{name}.{part[1:]}"
                devices[key] = (part_model.split("_")[-1], part_size["w"], part_size["l"],
                                part_size["ng"], part_size["m"], *mapped)
                switches[name].append(key)
        else:
            raise SystemExit(f"{instance}: no drawing for model {model}")

    # input pair: two equal halves of equal units
    if len(pair) != 2:
        raise SystemExit(f"input pair: {len(pair)} drain and gate groups on {PAIR_TAIL}")
    (a, units_a), (b, units_b) = pair.items()
    shapes = {(kind, w, l, ng, m, bulk) for kind, w, l, ng, m, _, _, _, bulk in units_a + units_b}
    if len(units_a) != len(units_b) or len(shapes) != 1:
        raise SystemExit("input pair: halves differ in count or size")
    _, w, l, ng, m, bulk = shapes.pop()
    if m != 1 or ng % 2:
        raise SystemExit("input pair: units need an even ng and no m")
    pair = {"units": len(units_a), "sections": PAIR_SECTIONS, "w": w, "l": l, "ng": ng,
            "a": a, "b": b, "tail": PAIR_TAIL, "bulk": bulk}
    return devices, pair, caps, resistors, switches


DEVICES, PAIR, CAPS, RESISTORS, SWITCHES = read_schematic()


def switch_row(kind):
    return [key for keys in SWITCHES.values() for key in keys if DEVICES[key][0] == kind]


# rows from bottom to top; the output stages and switches sit level with the Miller capacitors
ROWS = [
    ["rzp", "rcp", "rcn", "rzn"],
    ["nop", "non"],
    ["pop", "rpo", "pon"],
    switch_row("nmos"),
    switch_row("pmos"),
    ["fnp", "cnp", "scp", "rfn", "bcn", "scn", "cnn", "fnn"],
    ["snp", "bn0", "bn1", "rno", "sd", "sm", "pass", "bcnt", "cmd1", "cmd2", "snn"],
    ["cpp", "cpn", "rfp", "sen", "fpp", "fpn"],
    ["spp", "tail", "spn"],
    ["pair"],
    ["bp0", "bp1", "bp2", "bcp", "bcpt", "bp3", "ref", "cmt", "cm1", "cm2"],
]
placed = [name for names in ROWS for name in names if name != "pair" and name not in RESISTORS]
unplaced = set(DEVICES) - set(placed)
unknown = set(placed) - set(DEVICES)
if unplaced or unknown or len(placed) != len(set(placed)):
    raise SystemExit(f"rows: unplaced {sorted(unplaced)}, unknown {sorted(unknown)}")
if {name for column in CAP_COLUMNS for name in column} != set(CAPS):
    raise SystemExit("capacitor columns do not hold exactly the schematic's capacitors")

PORTS = ["inp", "inn", "outp", "outn", "sensep", "sensen", "vcm", "ib", "sel1m", "park1m", "vdd", "vss"]
WIDE = {"vdd": 1.2, "vss": 1.2, "outp": 0.6, "outn": 0.6}

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "m3pin": (30, 2), "m3text": (30, 25),
}

# latch-up reach from the kit's DRC rules: any part of a P+ FET in NWell
# to an NWell tie (LU.a), of an N+ FET outside NWell to a substrate tie (LU.b)
RULES = os.path.join(os.environ["PDK_ROOT"],
                     "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
with open(RULES) as rules:
    DRC_RULES = json.load(rules)["drc_rules"]
REACH = {"pmos": DRC_RULES["LU_a"], "nmos": DRC_RULES["LU_b"]}

TRACK = 0.56  # pitch of M2 row tracks
DEVICE_GAP = 1.2
WELL_GAP = 3.0  # NWell to NWell of another net, clears the taps' nBuLay too
ROW_GAP = 1.5
TRUNK_SPACE = 0.35
CAP_SPACE = 4.0


def finger_pitch(length):
    return length + 0.38


def mos_span(length, fingers):
    """Length of a PCell's active along the row."""
    return fingers * finger_pitch(length) + 0.3


def grid(value):
    return round(value / 0.005) * 0.005


def um(value):
    return f"{round(value, 4):g}u"


layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("opampb")
sketch = layout.create_cell("sketch")
target = [top]
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(name, x1, y1, x2, y2):
    target[0].shapes(layer[name]).insert(db.DBox(grid(x1), grid(y1), grid(x2), grid(y2)))


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    target[0].insert(db.DCellInstArray(cell.cell_index(), db.DTrans(grid(x), grid(y))))


def via1_pad(x, y):
    rect("m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    rect("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


class Row:
    """Devices on one baseline; S/D and bulk reach M2 tracks below, gates M2 tracks above."""

    def __init__(self, y):
        self.y = y
        self.x = 0.0
        self.height = 0.0
        self.below = []  # (net, x, y where the M1 stub starts)
        self.above = []
        self.wells = []  # (bulk net, x1, x2)

    def mos(self, kind, width, length, strips, gates):
        """One PCell; strips and gates list the nets finger by finger, None for a dummy gate."""
        fingers = len(gates)
        x, y = self.x, self.y
        pitch = finger_pitch(length)
        pcell(kind, {"w": um(width * fingers), "l": um(length), "ng": str(fingers)}, x, y)
        self.height = max(self.height, width)
        for index, net in enumerate(strips):
            self.below.append((net, x + 0.15 + index * pitch, y + 0.05))
        centres = [x + 0.34 + length / 2 + index * pitch for index in range(fingers)]
        half = max(length, 0.3) / 2
        nets = [net for net in dict.fromkeys(gates) if net is not None]

        # gate bar above, on M1 over a poly bar
        upper = [c for c, net in zip(centres, gates) if net == nets[0]]
        top_y = y + width
        for c in upper:
            rect("poly", c - length / 2, top_y, c + length / 2, top_y + 0.4)
            rect("cont", c - 0.08, top_y + 0.47, c + 0.08, top_y + 0.63)
        rect("poly", upper[0] - half, top_y + 0.4, upper[-1] + half, top_y + 0.7)
        rect("m1", upper[0] - 0.13, top_y + 0.42, upper[-1] + 0.13, top_y + 0.68)
        self.above.append((nets[0], upper[0], top_y + 0.6))

        # second gate net on a poly bar below, contacted beyond both ends
        if len(nets) > 1:
            lower = [c for c, net in zip(centres, gates) if net == nets[1]]
            ends = (x - 0.45, x + mos_span(length, fingers) + 0.45)
            for c in lower:
                rect("poly", c - length / 2, y - 0.4, c + length / 2, y)
            rect("poly", ends[0] - 0.15, y - 0.7, ends[1] + 0.15, y - 0.4)
            for end in ends:
                rect("cont", end - 0.08, y - 0.63, end + 0.08, y - 0.47)
                rect("m1", end - 0.13, y - 0.68, end + 0.13, y - 0.42)
                self.below.append((nets[1], end, y - 0.5))

        # dummy gates tied to their outer strip
        for index, net in enumerate(gates):
            if net is not None:
                continue
            c = centres[index]
            strip = x + 0.15 + (0 if index == 0 else fingers) * pitch
            rect("poly", c - length / 2, top_y, c + length / 2, top_y + 0.4)
            rect("poly", c - half, top_y + 0.4, c + half, top_y + 0.7)
            rect("cont", c - 0.08, top_y + 0.47, c + 0.08, top_y + 0.63)
            rect("m1", min(c, strip) - 0.13, top_y + 0.42, max(c, strip) + 0.13, top_y + 0.68)
            rect("m1", strip - 0.08, top_y - 0.1, strip + 0.08, top_y + 0.68)
        self.x = x + mos_span(length, fingers)

    def tap(self, bulk, nwell):
        length = max(self.height, 1.0)
        self.x += DEVICE_GAP
        pcell("ntap1" if nwell else "ptap1", {"w": um(1), "l": um(length)}, self.x, self.y)
        self.below.append((bulk, self.x + 0.5, self.y + 0.3))
        self.x += 1.0 + DEVICE_GAP

    def device(self, name):
        """One device in equal sections with a tap between, so that every part
        of it lies within latch-up reach of a tap in its row."""
        kind, width, length, ng, m, drain, gate, source, bulk = DEVICES[name]
        fingers = ng * m
        sections = latchup_sections(kind, width / ng, length, fingers)
        part = fingers // sections
        strips = [source if index % 2 == 0 else drain for index in range(part + 1)]
        for section in range(sections):
            if section:
                self.tap(bulk, kind == "pmos")
            self.mos(kind, width / ng, length, strips, [gate] * part)

    def pair(self, units):
        p = PAIR
        width = p["w"] / p["ng"]
        strips, gates = [p["tail"]], [None]
        for unit in range(units):
            drain, gate = p["a"] if unit % 4 in (0, 3) else p["b"]
            strips += [p["tail"], drain] * (p["ng"] // 2)
            gates += [gate] * p["ng"]
        strips += [p["tail"], p["tail"]]
        gates += [None]
        self.x += 0.6
        self.mos("pmos", width, p["l"], strips, gates)
        self.x += 0.6

    def resistor(self, name):
        kind, first, second, width, length, segments = RESISTORS[name]
        piece = length / segments
        pitch = width + 1.4
        pad = (0.13, 0.43) if kind == "rppd" else (0.07, 0.33)
        for index in range(segments):
            pcell(kind, {"w": um(width), "l": um(piece)}, self.x + index * pitch, self.y)
        for index in range(segments - 1):
            left = self.x + index * pitch + 0.02
            right = left + pitch + width - 0.04
            if index % 2 == 0:
                rect("m1", left, self.y + piece + pad[0], right, self.y + piece + pad[1])
            else:
                rect("m1", left, self.y - pad[1], right, self.y - pad[0])
        self.below.append((first, self.x + width / 2, self.y - pad[0]))
        self.below.append((second, self.x + (segments - 1) * pitch + width / 2, self.y - pad[0]))
        self.height = max(self.height, piece)
        self.x += segments * pitch + DEVICE_GAP


def latchup_sections(kind, width, length, fingers):
    """Fewest equal sections that keep the farthest corner of each within
    reach of the taps at its ends; a row's first tap may be only 1 um tall,
    so the finger's width counts across."""
    for sections in range(1, fingers + 1):
        if fingers % sections:
            continue
        half = mos_span(length, fingers // sections) / 2
        if math.hypot(half + DEVICE_GAP, width) <= REACH[kind]:
            return sections
    raise SystemExit(f"{kind} finger of {width} x {length} um: no section within latch-up reach")


def build_row(names, y, x0):
    row = Row(y)
    row.x = x0
    group = None  # current bulk: (net, nwell, start x)
    for name in names:
        if name in RESISTORS:
            row.resistor(name)
            continue
        kind, bulk = ("pmos", PAIR["bulk"]) if name == "pair" else (DEVICES[name][0], DEVICES[name][8])
        nwell = kind == "pmos"
        if group and (group[0], group[1]) != (bulk, nwell):
            if group[1]:
                row.wells.append((group[0], group[2], row.x - DEVICE_GAP + 0.9))
            row.x += WELL_GAP
            group = None
        if group is None:
            group = (bulk, nwell, row.x)
            row.x += 0.9 - DEVICE_GAP
            row.tap(bulk, nwell)
        if name == "pair":
            # sections keep every PMOS within latch-up reach of a tap
            for section in range(PAIR["sections"]):
                if section:
                    row.tap(bulk, nwell)
                row.pair(2 * PAIR["units"] // PAIR["sections"])
        else:
            row.device(name)
        row.tap(bulk, nwell)
    if group and group[1]:
        row.wells.append((group[0], group[2], row.x - DEVICE_GAP + 0.9))
    return row


def zone_nets(points):
    return list(dict.fromkeys(net for net, _, _ in points))


# rows, stacked with room for their tracks; a sketch of each row gives its nets and height
rows = []
y = 0.0
target[0] = sketch
for names in ROWS:
    probe = build_row(names, 0.0, 0.0)
    below, above = zone_nets(probe.below), zone_nets(probe.above)
    y += 1.2 + (len(below) - 1) * TRACK + 0.15
    rows.append((names, y, below, above, probe.height))
    y += probe.height + 1.3 + max(len(above) - 1, 0) * TRACK + 0.15 + ROW_GAP

target[0] = top

# capacitors on the left, feeds on M4
feeds = []  # (net, x from, y)
cap_right = 0.0
for column, names in enumerate(CAP_COLUMNS):
    # the second column sits 1 um higher so that no two M4 feeds share a level
    x = column * (max(CAPS[n][2] for n in CAP_COLUMNS[0]) + CAP_SPACE)
    y = 1.0 * column
    for name in names:
        top_net, bottom_net, side = CAPS[name]
        pcell("cmim", {"w": um(side), "l": um(side)}, x, y)
        for index in range(int((side - 0.8) // 1.0) + 1):
            vx = x + 0.4 + index * 1.0
            rect("via4", vx - 0.095, y - 0.395, vx + 0.095, y - 0.205)
        feeds.append((bottom_net, x - 0.6, y - 0.3))
        # The top plate tab starts 2 um inside the plate. TopMetal1 that merely
        # touches the MIM edge is flagged by MIM.e and TM1.b.
        centre = x + side / 2
        rect("tm1", centre - 0.82, y + side - 2.0, centre + 0.82, y + side + 2.2)
        rect("m5", centre - 0.6, y + side + 0.9, centre + 0.6, y + side + 2.1)
        rect("topvia1", centre - 0.21, y + side + 1.29, centre + 0.21, y + side + 1.71)
        rect("via4", centre - 0.095, y + side + 1.405, centre + 0.095, y + side + 1.595)
        feeds.append((top_net, centre - 0.3, y + side + 1.5))
        y += side + CAP_SPACE
        cap_right = max(cap_right, x + side + 0.6)
levels = sorted(y for _, _, y in feeds)
if min(b - a for a, b in zip(levels, levels[1:])) < 0.6:
    raise SystemExit("two capacitor feeds share an M4 level")

# one M3 trunk per net, in a channel between the capacitors and the rows
nets = list(dict.fromkeys([net for _, _, below, above, _ in rows for net in below + above]
                          + [net for net, _, _ in feeds]))
trunk = {}
x = cap_right + 2.0
for net in nets:
    width = WIDE.get(net, 0.3)
    trunk[net] = (x + width / 2, width)
    x += width + TRUNK_SPACE
rows_x = x + 2.0
reach = {net: [] for net in nets}

for net, start, y in feeds:
    centre, width = trunk[net]
    rect("m4", start, y - 0.15, centre + width / 2, y + 0.15)
    rect("via3", centre - 0.095, y - 0.095, centre + 0.095, y + 0.095)
    reach[net].append(y)

for names, y, below, above, height in rows:
    row = build_row(names, y, rows_x)
    for _, x1, x2 in row.wells:
        rect("nwell", x1, y - 0.9, x2, y + height + 0.9)
    for points, order, first in ((row.below, below, y - 1.2), (row.above, above, y + height + 1.3)):
        step = -TRACK if points is row.below else TRACK
        level = {net: first + index * step for index, net in enumerate(order)}
        ends = {}
        for net, x, start in points:
            track = level[net]
            rect("m1", x - 0.08, min(start, track), x + 0.08, max(start, track))
            via1_pad(x, track)
            ends[net] = max(ends.get(net, x), x)
        for net, track in level.items():
            centre, width = trunk[net]
            rect("m2", centre - width / 2, track - 0.15, ends[net] + 0.145, track + 0.15)
            rect("via2", centre - 0.095, track - 0.095, centre + 0.095, track + 0.095)
            reach[net].append(track)

for net, levels in reach.items():
    centre, width = trunk[net]
    low, high = min(levels) - 0.3, max(max(levels) + 0.3, min(levels) + 0.6)
    rect("m3", centre - width / 2, low, centre + width / 2, high)
    if net in PORTS:
        middle = (low + high) / 2
        rect("m3pin", centre - width / 2, low, centre + width / 2, high)
        top.shapes(layer["m3text"]).insert(db.DText(net, db.DTrans(grid(centre), grid(middle))))

missing = set(PORTS) - set(nets)
if missing:
    raise SystemExit(f"ports without a net: {sorted(missing)}")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.clear_cells()
options.add_cell(top.cell_index())
layout.write(OUTPUT, options)
print(f"{OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
