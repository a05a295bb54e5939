import math
import os
import re
import sys
from pathlib import Path

PDK_PYTHON = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(PDK_PYTHON), str(PDK_PYTHON / "pycell4klayout-api/source/python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

ROOT = Path.cwd()
CELLS = ROOT / "cells"
OUT = ROOT / "build/gds/core.gds"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
    "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0),
    "nwell": (31, 0), "tgo": (44, 0),
}
LABEL_PURPOSE = 25

PORTS = ("inp inn outp outn o1p o1n isnk1 isnk2 isrc1 isrc2 vref1 hold holdi p1 p1b p2 p2b d1 d1b d2 d2b "
         "vdd_tail cmfb1_o cmfb1_i vdd vss").split()
PROBED = "vgp vgn vcmi fa fb tail ip in fp fn".split()


# netlist

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text, params):
    text = text.strip("{}")
    if text in params:
        return number(params[text], params)
    match = re.fullmatch(r"([-+0-9.e]+)([fpnumk]?)", text.lower())
    if not match:
        raise ValueError(f"cannot read value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_subcircuits():
    subcircuits = {}
    for path in sorted(CELLS.glob("*.spice")):
        lines = []
        for raw in path.read_text().splitlines():
            raw = raw.split(";")[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw and not raw.startswith("*"):
                lines.append(raw)
        current = None
        for line in lines:
            words = line.lower().split()
            if words[0] == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                defaults = dict(w.split("=") for w in words[2:] if "=" in w)
                current = subcircuits[words[1]] = {"ports": ports, "defaults": defaults, "body": []}
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0].startswith("x"):
                current["body"].append(words)
    return subcircuits


def flatten(subcircuits, name, prefix="", nets=None, params=None):
    cell = subcircuits[name]
    nets = nets or {port: port for port in cell["ports"]}
    params = dict(cell["defaults"], **(params or {}))
    devices = []
    for words in cell["body"]:
        pins = [w for w in words[1:] if "=" not in w]
        values = dict(w.split("=") for w in words[1:] if "=" in w)
        model, pins = pins[-1], pins[:-1]
        mapped = [nets.get(pin, prefix + pin) for pin in pins]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], mapped))
            given = {key: str(number(value, params)) for key, value in values.items()}
            devices += flatten(subcircuits, model, prefix + words[0] + ".", inner, given)
            continue
        size = {key: number(value, params) * 1e6 for key, value in values.items() if key in ("w", "l")}
        device = {"name": prefix + words[0], "model": model, "pins": mapped, **size,
                  "ng": int(number(values.get("ng", "1"), params))}
        devices.append(device)
    return devices


# drawing primitives

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
index = {key: layout.layer(*value) for key, value in LAYERS.items()}


def box(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    number_, _ = LAYERS[layer]
    top.shapes(layout.layer(number_, LABEL_PURPOSE)).insert(pya.DText(text, pya.DTrans(x, y)))


VIA = {"via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42, "topvia2": 0.9}


vias = set()


def via(kind, x, y):
    key = (kind, round(x * 1000), round(y * 1000))
    if key not in vias:
        vias.add(key)
        square(kind, x, y, VIA[kind])


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if cell is None:
            raise RuntimeError(f"PCell {name} {params} not made")
        pcells[key] = cell
    return pcells[key]


def shapes_of(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(index[layer]))
    region.merge()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda b: b.left)


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def um(value):
    return f"{value:.3f}u"


# transistors

# a pin for the channel wiring: a bar along which a vertical stub may start
class Terminal:
    def __init__(self, net, x0, x1, y, direction, layer):
        self.net, self.x0, self.x1, self.y, self.direction, self.layer = net, x0, x1, y, direction, layer


# one transistor, its Activ's lower left at (x, y); unflipped, the gate strap is above the Activ
def draw_mos(device, x, y, nets, flip=False, drain_side="up"):
    kind = "pmosHV" if device["model"].endswith("pmos") else "nmosHV"
    cell = pcell(kind, w=um(device["w"]), l=um(device["l"]), ng=device["ng"])
    activ = shapes_of(cell, "activ")[0]
    finger_w = activ.height()
    dx = x - activ.left
    if flip:
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M0, dx, y + activ.top)))
    else:
        place(cell, dx, y - activ.bottom)
    strips = [b.moved(dx, 0) for b in shapes_of(cell, "m1")]
    fingers = [b.moved(dx, 0) for b in shapes_of(cell, "poly")]
    drain, gate, source = nets

    def height(v):
        return y + finger_w - v if flip else y + v

    def local_box(layer, x0, v0, x1, v1):
        box(layer, x0, height(v0), x1, height(v1))

    def side(direction):
        return {"up": "down", "down": "up"}[direction] if flip else direction

    terminals = []

    # gate strap beyond the Activ's top edge
    g0, g1 = fingers[0].left, fingers[-1].right
    centre = (g0 + g1) / 2
    g0, g1 = min(g0, centre - 0.3), max(g1, centre + 0.3)
    for finger in fingers:
        local_box("poly", finger.left, finger_w, finger.right, finger_w + 0.3)
        square("cont", finger.center().x, height(finger_w + 0.48), 0.16)
    local_box("poly", g0, finger_w + 0.3, g1, finger_w + 0.66)
    local_box("m1", g0 - 0.7, finger_w + 0.35, g1 + 0.7, finger_w + 0.61)
    terminals.append(Terminal(gate, g0 - 0.5, g1 + 0.5, height(finger_w + 0.48), side("up"), "m1"))

    # sources on a Metal1 bus beyond the bottom edge, drains on a Metal2 bar across the middle
    evens, odds = strips[0::2], strips[1::2]
    for strip in evens:
        local_box("m1", strip.left, -0.29, strip.right, 0)
    s0, s1 = evens[0].center().x, evens[-1].center().x
    local_box("m1", s0 - 0.2, -0.55, s1 + 0.2, -0.29)
    terminals.append(Terminal(source, s0, s1, height(-0.42), side("down"), "m1"))
    mid = y + finger_w / 2
    for strip in odds:
        square("m1", strip.center().x, mid, 0.29)
        via("via1", strip.center().x, mid)
    d0, d1 = odds[0].center().x, odds[-1].center().x
    box("m2", d0 - 0.15, mid - 0.15, d1 + 0.15, mid + 0.15)
    terminals.append(Terminal(drain, d0, d1, mid, side(drain_side), "m2"))
    return terminals


# floorplan of the transistor rows, top row first
# a name listed more than once is split into equal parallel parts, and "dummy:NAME" is one part (or
# one finger) of NAME with every pin on its bulk, which LVS drops as a shorted device

PAIR_A, PAIR_B, NEUTRAL_A, NEUTRAL_B = "xota1.xmpa", "xota1.xmpb", "xota1.xmna", "xota1.xmnb"
PAIR_DUMMY = "dummy:" + PAIR_A
SINK_A, SINK_B, CASCODE_A, CASCODE_B = "xota1.xmsa", "xota1.xmsb", "xota1.xmca", "xota1.xmcb"


def chopper(instance, kind):
    return [f"{instance}.xm{kind}{gate}" for gate in range(1, 5)]


ROWS = [
    {"type": "p", "wells": [("vdd", chopper("xchin", "p") + chopper("xchfb", "p"))]},
    {"type": "n", "ties": True, "devices": chopper("xchin", "n") + chopper("xchfb", "n") + ["xso1", "xso2"]},
    {"type": "p", "drain": "down", "wells": [
        ("tail", [PAIR_DUMMY, PAIR_A, PAIR_B, PAIR_B, PAIR_A, NEUTRAL_A, NEUTRAL_B, PAIR_DUMMY]),
        ("vcmi", ["xcoup.xrbp", "xcoup.xrbn", "xota1.xmrr"])]},
    {"type": "p", "flip": True, "drain": "down", "wells": [
        ("tail", [PAIR_DUMMY, PAIR_B, PAIR_A, PAIR_A, PAIR_B, NEUTRAL_B, NEUTRAL_A, PAIR_DUMMY]),
        ("vdd_tail", ["xota1.xmt"])]},
    {"type": "n", "ties": True, "devices": ["dummy:" + CASCODE_A] + [CASCODE_A, CASCODE_B, CASCODE_B, CASCODE_A] * 2
     + ["xota1.xmbc", "dummy:" + CASCODE_A]},
    {"type": "n", "ties": True, "devices": ["dummy:" + SINK_A] + [SINK_A, SINK_B, SINK_B, SINK_A] * 2 + [SINK_A, SINK_B]
     + ["xota1.xmnd", "xota1.xmbs", "xdemod.xn1", "xdemod.xn2", "xdemod.xn3", "xdemod.xn4", "dummy:" + SINK_A]},
    {"type": "p", "wells": [
        ("vdd", ["xota1.xmla", "xota1.xmqa", "xdemod.xp1", "xdemod.xp2", "xota1.xmq1", "xota1.xmq2", "xota1.xmld",
                 "xota1.xmpd", "xota1.xmc1", "xota1.xmc2", "xota1.xmv1", "xdemod.xp3", "xdemod.xp4",
                 "xota1.xmqb", "xota1.xmlb"]),
        ("xota1.tc1", ["xota1.xma1", "xota1.xma2"]), ("xota1.tc2", ["xota1.xmb1", "xota1.xmb2"])]},
    {"type": "n", "ties": True, "devices": ["xota1.xmx", "xota1.xmy", "xota1.xmxm", "xota1.xmv2", "xota1.xmrs",
                                            "xcoup.xswp", "xcoup.xswn"]},
]

# the virtual nodes share no channel with a clock but the one under the array, where shields part them
CLOCKS = {"p1", "p1b", "p2", "p2b", "d1", "d1b", "d2", "d2b"}
VIRTUAL = ("vgp", "vgn")


def shielded_block(name):
    return name in VIRTUAL or name.startswith("vss/")

ROW_X0 = 4.0
ARRAY_X0 = 4.6
DEVICE_GAP = 1.8
WELL_GAP = 4.0
WELL_MARGIN = 1.0
TRACK_PITCH = 0.7
SHIELD_WIDTH = 0.6
SHIELD_PITCH = SHIELD_WIDTH + TRACK_PITCH - 0.3
SHIELD_GAP = 1.4
VIRTUAL_CLEARANCE = 3.0
TRUNK_REACH = 3.0
TRUNK_PITCH = 0.8


def build_rows(devices):
    by_name = {device["name"]: device for device in devices if device["model"].startswith("sg13_hv")}
    listed = [name for spec in ROWS for _, names in spec.get("wells", [("vss", spec.get("devices"))]) for name in names]
    parts = {name: listed.count(name) for name in set(listed) if not name.startswith("dummy:")}
    missing = sorted(set(by_name) - set(parts))
    unknown = sorted(set(parts) - set(by_name))
    if missing or unknown:
        raise ValueError(f"netlist devices not placed: {missing}; placed but not in the netlist: {unknown}")

    def piece(name):
        device = by_name[name]
        count = parts[name]
        if device["ng"] % count:
            raise ValueError(f"{name}: {device['ng']} fingers do not split into {count} parts")
        return dict(device, w=device["w"] / count, ng=device["ng"] // count)

    rows = []
    for spec in ROWS:
        groups = spec["wells"] if spec["type"] == "p" else [("vss", spec["devices"])]
        row = {"type": spec["type"], "ties": spec.get("ties", True), "flip": spec.get("flip", False),
               "drain": spec.get("drain", "up"), "groups": []}
        for well, names in groups:
            items = []
            for name in names:
                if name.startswith("dummy:"):
                    item = piece(name[len("dummy:"):])
                    if parts[name[len("dummy:"):]] == 1:
                        item = dict(item, w=item["w"] / item["ng"], ng=1)
                    item = dict(item, name=name, pins=[item["pins"][3]] * 4)
                else:
                    item = piece(name)
                bulk = item["pins"][3]
                if bulk != well:
                    raise ValueError(f"{name}: bulk {bulk} placed in {'the substrate' if well == 'vss' else well}")
                items.append(item)
            row["groups"].append((well, items))
        rows.append(row)
    return rows


# capacitor array

# plate spacing: Metal5 beside wide plates (M5.e) and TopMetal1 (TM1.b)
METAL5_SPACE = 0.24
TOPMETAL1_SPACE = 1.64
INNER_COLUMNS, INNER_ROWS = 12, 17
# columns whose top plates are on vgn (the others on vgp); both sets have their centroid on the axis
VGN_COLUMNS = {1, 3, 4, 5, 9, 11}
CENTRE_ROW = INNER_ROWS // 2
# centre row: the feedback units, each with a dummy on its outer side
CENTRE = {4: ("dummy", "vgn"), 5: ("cfb", "vgn"), 6: ("cfb", "vgp"), 7: ("dummy", "vgp")}
FEEDBACK_NET = {"vgn": "fp", "vgp": "fn"}


def array_plan(devices):
    caps = [device for device in devices if device["model"] == "cap_cmim"]
    sizes = {(round(cap["w"], 3), round(cap["l"], 3)) for cap in caps}
    if len(sizes) != 1:
        raise ValueError(f"capacitor units of several sizes: {sizes}")
    counts = {}
    for cap in caps:
        counts[tuple(cap["pins"])] = counts.get(tuple(cap["pins"]), 0) + 1
    plan = {}
    for row in range(INNER_ROWS):
        for column in range(INNER_COLUMNS):
            top_net = "vgn" if column in VGN_COLUMNS else "vgp"
            kind = "cin"
            if row == CENTRE_ROW and column in CENTRE:
                kind, top_net = CENTRE[column]
            bottom = {"cin": {"vgp": "ip", "vgn": "in"}[top_net], "cfb": FEEDBACK_NET[top_net], "dummy": "vss"}[kind]
            plan[row + 1, column + 1] = (kind, top_net, bottom)
    drawn = {}
    for kind, top_net, bottom in plan.values():
        if kind != "dummy":
            drawn[top_net, bottom] = drawn.get((top_net, bottom), 0) + 1
    if drawn != counts:
        raise ValueError(f"array holds {drawn}, the netlist {counts}")
    width, length = sizes.pop()
    return plan, width, length


# rows and columns 0 and the last are the dummy ring
def draw_array(plan, width, length, x0, y0):
    unit = pcell("cmim", w=um(width), l=um(length))
    top_plate = shapes_of(unit, "tm1")[0]
    plate = shapes_of(unit, "m5")[0]
    tie_reach = 1.54
    pitch = max(plate.width() + METAL5_SPACE, width + tie_reach - top_plate.left + TOPMETAL1_SPACE)
    pitch = math.ceil(pitch * 10 - 1e-6) / 10
    rows, columns = INNER_ROWS + 2, INNER_COLUMNS + 2
    exits = []
    lines = {}

    def origin(row, column):
        return x0 + column * pitch, y0 + row * pitch

    for row in range(rows):
        for column in range(columns):
            ux, uy = origin(row, column)
            place(unit, ux, uy)
            kind, top_net, bottom = plan.get((row, column), ("dummy", None, "vss"))
            if kind == "dummy":
                # top plate tied to its own bottom plate beside the MIM
                cy = uy + length / 2
                box("m5", ux + plate.right - 0.1, cy - 0.31, ux + width + 1.22, cy + 0.31)
                via("topvia1", ux + width + 0.91, cy)
                box("tm1", ux + top_plate.right - 0.1, cy - 0.82, ux + width + tie_reach, cy + 0.82)
            else:
                via("topvia2", ux + width / 2, uy + length / 2)
            if kind == "cin":
                via("via4", ux - 0.35, uy + length / 2)
            if (row, column) in plan and kind != "cin":
                # feedback and inner dummy units leave the array on Metal3 along their row
                line_y = uy + length * (0.25 if kind == "cfb" else 0.75)
                via("via4", ux + width + 0.3, line_y)
                square("m4", ux + width + 0.3, line_y, 0.4)
                via("via3", ux + width + 0.3, line_y)
                lines[row, column] = (line_y, bottom)
    # ring of dummies: bottom plates merged into one vss frame
    for row in range(rows):
        for column in range(columns):
            ux, uy = origin(row, column)
            ring = row in (0, rows - 1) or column in (0, columns - 1)
            if not ring:
                continue
            if row in (0, rows - 1) and column < columns - 1:
                box("m5", ux + plate.right - 0.1, uy + plate.bottom, ux + pitch + plate.left + 0.1, uy + plate.top)
            if column in (0, columns - 1) and row < rows - 1:
                box("m5", ux + plate.left, uy + plate.top - 0.1, ux + plate.right, uy + pitch + plate.bottom + 0.1)
    left = x0 + plate.left
    right = x0 + (columns - 1) * pitch + plate.right
    bottom_edge = y0 + plate.bottom
    feedback_x = {"left": left - 2.0, "right": right + 2.0}
    for (row, column), (line_y, net) in lines.items():
        ux, uy = origin(row, column)
        side = "left" if column <= columns // 2 - 1 else "right"
        if net == "vss":
            # ends in the ring column on its own side
            ring_x = origin(row, 0 if side == "left" else columns - 1)[0] + width / 2
            box("m3", ux + width + 0.3, line_y - 0.15, ring_x, line_y + 0.15)
            square("m3", ring_x, line_y, 0.4)
            square("m3", ux + width + 0.3, line_y, 0.4)
            via("via3", ring_x, line_y)
            square("m4", ring_x, line_y, 0.4)
            via("via4", ring_x, line_y)
        else:
            end = feedback_x[side]
            box("m3", ux + width + 0.3, line_y - 0.15, end, line_y + 0.15)
            square("m3", end, line_y, 0.4)
            square("m3", ux + width + 0.3, line_y, 0.4)
            via("via3", end, line_y)
            exits.append(("m4", net, end, line_y))
    # top plates on TopMetal2 strips and bottom plates on Metal4 strips, one each a column
    stack_y = bottom_edge - 3.0
    for column in range(1, columns - 1):
        ux, _ = origin(0, column)
        top_net = "vgn" if column - 1 in VGN_COLUMNS else "vgp"
        bottom_net = {"vgp": "ip", "vgn": "in"}[top_net]
        _, last_y = origin(rows - 1, column)
        box("tm2", ux + width / 2 - 1.5, stack_y - 1.0, ux + width / 2 + 1.5, last_y - pitch + length)
        cx = ux + width / 2
        via("topvia2", cx, stack_y)
        square("tm1", cx, stack_y, 1.9)
        via("topvia1", cx, stack_y)
        square("m5", cx, stack_y, 0.7)
        via("via4", cx, stack_y)
        exits.append(("m4", top_net, cx, stack_y))
        box("m4", ux - 0.55, stack_y, ux - 0.15, last_y - pitch + length)
        exits.append(("m4", bottom_net, ux - 0.35, stack_y))
    # vss of the ring from its lower left unit
    ux, uy = origin(0, 0)
    via("via4", ux + width / 2, uy + plate.bottom + 0.3)
    square("m4", ux + width / 2, uy + plate.bottom + 0.3, 0.4)
    exits.append(("m4", "vss", ux + width / 2, uy + plate.bottom + 0.3))
    extent = pya.DBox(left, bottom_edge, right, y0 + (rows - 1) * pitch + plate.top)
    return exits, extent


# rows, channels and tracks

def activ_size(item):
    kind = "pmosHV" if item["model"].endswith("pmos") else "nmosHV"
    cell = pcell(kind, w=um(item["w"]), l=um(item["l"]), ng=item["ng"])
    activ = shapes_of(cell, "activ")[0]
    return activ.width(), activ.height()


def main():
    OUT.unlink(missing_ok=True)
    subcircuits = read_subcircuits()
    devices = flatten(subcircuits, "core")
    rows = build_rows(devices)
    plan, unit_w, unit_l = array_plan(devices)

    # horizontal placement
    for row in rows:
        x = ROW_X0
        row["wells"] = []
        for group, (well, items) in enumerate(row["groups"]):
            if group:
                x += WELL_GAP + 2 * WELL_MARGIN
            start = x
            for item in items:
                item["activ_w"], item["activ_h"] = activ_size(item)
                item["x"] = x
                x += item["activ_w"] + DEVICE_GAP
            row["wells"].append((well, start, x - DEVICE_GAP))
        row["height"] = max(item["activ_h"] for _, items in row["groups"] for item in items)
    width = max(x1 for row in rows for _, _, x1 in row["wells"]) + ROW_X0

    # nets of each channel, channel k above row k
    nets_in = [set() for _ in range(len(rows) + 1)]
    for k, row in enumerate(rows):
        for well, items in row["groups"]:
            for item in items:
                drain, gate, source, bulk = item["pins"]
                for net, direction in ((gate, "up"), (source, "down"), (drain, row["drain"])):
                    if row["flip"]:
                        direction = {"up": "down", "down": "up"}[direction]
                    nets_in[k if direction == "up" else k + 1].add(net)
            nets_in[k + 1].add(well if row["type"] == "p" else "vss")
    nets_in[0] |= {net for _, top_net, bottom in plan.values() for net in (top_net, bottom)}
    for net in PORTS + PROBED:
        if not any(net in nets for nets in nets_in):
            raise ValueError(f"net {net} reaches no channel")

    shielded = [len(set(VIRTUAL) & nets) for nets in nets_in]
    channel_height = [len(nets) * TRACK_PITCH + 2.4 + (count + 1) * SHIELD_PITCH + SHIELD_GAP if count else
                      len(nets) * TRACK_PITCH + 2.4 for nets, count in zip(nets_in, shielded)]
    tie_depth = 2.4
    row_top_extra = 0.8
    y = 2.5
    channel_y = [0.0] * (len(rows) + 1)
    channel_y[len(rows)] = y
    y += channel_height[len(rows)]
    for k in range(len(rows) - 1, -1, -1):
        rows[k]["y"] = y + tie_depth
        y = rows[k]["y"] + rows[k]["height"] + row_top_extra
        channel_y[k] = y
        y += channel_height[k]
    region_top = y

    # capacitor array above the rows
    ring_top = region_top + 1.0
    exits, array_box = draw_array(plan, unit_w, unit_l, ARRAY_X0, ring_top + 7.0)
    width = max(width, array_box.right + 4.0)

    # draw devices, ties and wells
    terminals = [[] for _ in range(len(rows) + 1)]
    for k, row in enumerate(rows):
        ya = row["y"]
        for well, x0, x1 in row["wells"]:
            for _, items in row["groups"]:
                for item in items:
                    if x0 <= item["x"] <= x1:
                        drain, gate, source, bulk = item["pins"]
                        found = draw_mos(item, item["x"], ya, (drain, gate, source), row["flip"], row["drain"])
                        for terminal in found:
                            terminals[k if terminal.direction == "up" else k + 1].append(terminal)
            if row["type"] == "p":
                box("nwell", x0 - WELL_MARGIN, ya - 2.8, x1 + WELL_MARGIN, ya + row["height"] + 0.8)
                tie_x0, tie_x1 = x0 - WELL_MARGIN + 0.8, x1 + WELL_MARGIN - 0.8
                place(pcell("ntap1", w=um(tie_x1 - tie_x0), l=um(1.0)), tie_x0, ya - 2.0)
                terminals[k + 1].append(Terminal(well, tie_x0 + 0.3, tie_x1 - 0.3, ya - 1.5, "down", "m1"))
        if row["type"] == "n" and row["ties"]:
            place(pcell("ptap1", w=um(width - 2.0), l=um(1.0)), 1.0, ya - 2.0)
            terminals[k + 1].append(Terminal("vss", ROW_X0, width - ROW_X0, ya - 1.5, "down", "m1"))
    # the pair's two rows share one well
    pair_wells = [(rows[k]["y"], [w for w in rows[k]["wells"] if w[0] == "tail"][0]) for k in range(len(rows))
                  if any(w[0] == "tail" for w in rows[k]["wells"])]
    (y_low, (_, a0, a1)), (y_high, (_, b0, b1)) = sorted(pair_wells)
    box("nwell", min(a0, b0) - WELL_MARGIN, y_low - 2.8, max(a1, b1) + WELL_MARGIN, y_high)

    # substrate ring round the block, and a row under the array
    block_top = array_box.top + 2.0
    place(pcell("ptap1", w=um(width - 2.0), l=um(1.0)), 1.0, 0.5)
    place(pcell("ptap1", w=um(width - 2.0), l=um(1.0)), 1.0, ring_top)
    place(pcell("ptap1", w=um(width - 2.0), l=um(1.0)), 1.0, block_top)
    place(pcell("ptap1", w=um(1.0), l=um(block_top + 1.0 - 0.5)), 0.0, 0.5)
    place(pcell("ptap1", w=um(1.0), l=um(block_top + 1.0 - 0.5)), width - 1.0, 0.5)
    box("tgo", -0.5, 0.0, width + 0.5, ring_top + 1.5)
    for layer, net, x, ey in exits:
        terminals[0].append(Terminal(net, x, x, ey, "down", layer))

    # tracks and stubs, channel by channel
    m2_used = []  # (x0, x1, y0, y1, net)
    m4_used = []
    tracks = {}  # (channel, name) -> [y, x0, x1, width]

    # track names from the channel's bottom; the virtual nodes lie on the side their stubs come from,
    # each between two vss shields
    def order(channel):
        ups = {t.net for t in terminals[channel] if t.direction == "up"}
        downs = {t.net for t in terminals[channel] if t.direction == "down"}
        nets = sorted(ups - downs) + sorted(ups & downs) + sorted(downs - ups)
        virtual = [net for net in VIRTUAL if net in nets]
        if not virtual:
            return nets
        if channel and CLOCKS & set(nets):
            raise ValueError(f"channel {channel} holds {sorted(CLOCKS & set(nets))} beside the virtual nodes")
        if set(virtual) & ups and set(virtual) & downs:
            raise ValueError(f"channel {channel}: virtual nodes reached from both sides")
        block = ["vss/0"] + [name for i, net in enumerate(virtual) for name in (net, f"vss/{i + 1}")]
        rest = [net for net in nets if net not in virtual]
        return block + rest if set(virtual) & ups else rest + block

    for channel in range(len(rows) + 1):
        y = channel_y[channel] + 1.2
        names = order(channel)
        for i, name in enumerate(names):
            if i and shielded_block(name) != shielded_block(names[i - 1]):
                y += SHIELD_GAP
            track_width = SHIELD_WIDTH if "/" in name else 0.3
            tracks[channel, name] = [y + track_width / 2, None, None, track_width]
            y += track_width + TRACK_PITCH - 0.3

    def free(used, x, y0, y1, net, half):
        for ux0, ux1, uy0, uy1, other in used:
            if other == net:
                offset = abs((ux0 + ux1) / 2 - x)
                if ux1 - ux0 > 0.45 or offset < 0.001 or offset > 0.55:
                    continue
            if y0 < uy1 + 0.25 and y1 > uy0 - 0.25 and x - half < ux1 + 0.25 and x + half > ux0 - 0.25:
                return False
        return True

    for terminal in (terminal for channel in terminals for terminal in channel if terminal.layer == "m2"):
        m2_used.append((terminal.x0 - 0.15, terminal.x1 + 0.15, terminal.y - 0.15, terminal.y + 0.15, terminal.net))

    for channel in range(len(rows) + 1):
        for terminal in sorted(terminals[channel], key=lambda t: t.x1 - t.x0):
            track = tracks[channel, terminal.net]
            ty = track[0]
            y0, y1 = sorted((terminal.y, ty))
            used = m4_used if terminal.layer == "m4" else m2_used
            steps = int((terminal.x1 - terminal.x0) / 0.05)
            mid = (terminal.x0 + terminal.x1) / 2
            candidates = sorted((terminal.x0 + i * 0.05 for i in range(steps + 1)), key=lambda v: abs(v - mid))
            candidates = [round(v / 0.005) * 0.005 for v in candidates] or [terminal.x0]
            for x in candidates:
                if free(used, x, y0 - 0.15, y1 + 0.15, terminal.net, 0.15):
                    break
            else:
                raise RuntimeError(f"no room for a stub of {terminal.net} in channel {channel} near x={terminal.x0:.2f}")
            if terminal.layer == "m4":
                box("m4", x - 0.2, y0 - 0.15, x + 0.2, y1 + 0.15)
                via("via3", x, ty)
                used.append((x - 0.2, x + 0.2, y0 - 0.15, y1 + 0.15, terminal.net))
            else:
                if terminal.layer == "m1":
                    via("via1", x, terminal.y)
                box("m2", x - 0.15, y0 - 0.15, x + 0.15, y1 + 0.15)
                via("via2", x, ty)
                used.append((x - 0.15, x + 0.15, y0 - 0.15, y1 + 0.15, terminal.net))
            track[1] = x if track[1] is None else min(track[1], x)
            track[2] = x if track[2] is None else max(track[2], x)

    # both virtual nodes span the same length, so a trunk that crosses one crosses the other alike
    for channel in range(len(rows) + 1):
        spans = [tracks[channel, net] for net in VIRTUAL if (channel, net) in tracks]
        if len(spans) == 2 and all(span[1] is not None for span in spans):
            x0, x1 = min(span[1] for span in spans), max(span[2] for span in spans)
            for span in spans:
                span[1], span[2] = x0, x1

    # shields span the virtual nodes' tracks
    for (channel, name), track in tracks.items():
        if name.startswith("vss/"):
            spans = [tracks[channel, net] for net in VIRTUAL if (channel, net) in tracks]
            track[1] = min(span[1] for span in spans) - 0.5
            track[2] = max(span[2] for span in spans) + 0.5

    # trunks on Metal4 join the tracks of one net
    by_net = {}
    for (channel, name), track in tracks.items():
        by_net.setdefault(name.split("/")[0], []).append(track)
    trunk_used = list(m4_used)
    # the virtual nodes' trunks last, in a column no clock or hold track reaches within TRUNK_REACH:
    # a track end 2 um from one trunk alone gave 0.03 fF, about 5 uV of offset
    for net in sorted(by_net, key=lambda n: (n in VIRTUAL, -len(by_net[n]))):
        net_tracks = by_net[net]
        net_tracks = [t for t in net_tracks if t[1] is not None]
        if len(net_tracks) < 2:
            continue
        ys = [t[0] for t in net_tracks]
        y0, y1 = min(ys), max(ys)
        xs = sorted(x for t in net_tracks for x in (t[1], t[2]))
        mid = xs[len(xs) // 2]
        for step in range(4000):
            x = round((mid + (step + 1) // 2 * TRUNK_PITCH * (1 if step % 2 else -1)) / 0.005) * 0.005
            if not 2.0 < x < width - 2.0 or not free(trunk_used, x, y0 - 0.2, y1 + 0.2, net, 0.15):
                continue
            if net in VIRTUAL and any(track[1] - TRUNK_REACH <= x <= track[2] + TRUNK_REACH
                                      and y0 - 0.2 <= track[0] <= y1 + 0.2
                                      for (_, name), track in tracks.items()
                                      if name in CLOCKS | {"hold", "holdi"} and track[1] is not None):
                continue
            if all(abs(x - (ux0 + ux1) / 2) > VIRTUAL_CLEARANCE or y0 > uy1 or y1 < uy0
                   for ux0, ux1, uy0, uy1, other in trunk_used
                   if other != net and "vss" not in (net, other) and (net in VIRTUAL or other in VIRTUAL)):
                break
        else:
            raise RuntimeError(f"no trunk for {net}")
        box("m4", x - 0.15, y0 - 0.15, x + 0.15, y1 + 0.15)
        trunk_used.append((x - 0.15, x + 0.15, y0 - 0.15, y1 + 0.15, net))
        for track in net_tracks:
            via("via3", x, track[0])
            track[1], track[2] = min(track[1], x), max(track[2], x)

    labelled = set()
    for (channel, net), (ty, x0, x1, track_width) in sorted(tracks.items()):
        if x0 is None:
            continue
        box("m3", x0 - 0.3, ty - track_width / 2, x1 + 0.3, ty + track_width / 2)
        if net in PORTS + PROBED and net not in labelled:
            label("m3", net, (x0 + x1) / 2, ty)
            labelled.add(net)
    missing = [net for net in PORTS + PROBED if net not in labelled]
    if missing:
        raise ValueError(f"nets without a label: {missing}")

    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))
    bbox = top.dbbox()
    print(f"core: {bbox.width():.1f} um x {bbox.height():.1f} um, written to {OUT.relative_to(ROOT)}")


main()
