#!/usr/bin/env python3
"""pa_cell layout: the kit's PCells, sized from circuits/pa_cell.sp, placed and wired with gdstk."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuits" / "pa_cell.sp"
OUTPUT = ROOT / "build" / "gds" / "pa_cell.gds"
PCELL_DIR = ROOT / "build" / "gds" / "pcells"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

GRID = 0.005

# layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
TOPVIA1 = (125, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
EXT_BLOCK = (111, 0)
TEXT = {METAL3: (30, 25), METAL4: (50, 25)}

# cut size, spacing and enclosure of each via, Metal1 to Metal2 up to TopVia1
VIA_RULES = {
    VIA1: (0.19, 0.29, 0.06),
    VIA2: (0.19, 0.29, 0.06),
    VIA3: (0.19, 0.29, 0.06),
    VIA4: (0.19, 0.29, 0.06),
    TOPVIA1: (0.42, 0.42, 0.1),
}

PCELL_OF_MODEL = {
    "sg13_lv_nmos": "nmos",
    "sg13_hv_nmos": "nmosHV",
    "sg13_hv_pmos": "pmosHV",
    "cap_cmim": "cmim",
    "rppd": "rppd",
    "rhigh": "rhigh",
}

# riser grid on Metal3: rows alternate between the two phases so that risers that meet
# in a channel from above and from below never share a column
RISER_PITCH = 1.2
RISER_WIDTH = 0.36
ITEM_GAP = 0.8
CHANNEL_MARGIN = 0.8
TAP_SPAN = 16.0
WIDE_NETS = {"vss", "vdd", "vddh", "outp", "outn", "midp", "midn"}
WIDE_TRACK = 1.6
TRACK_WIDTH = 0.44
TRACK_SPACE = 0.42
SPINE_WIDTH = 0.5
SPINE_SPACE = 0.5
# keeps the TopMetal1 of stacked capacitors 1.64 um apart (TM1.b)
CAP_CLEARANCE = 1.5
# capacitors of up to 150 um2 stand in the PMOS row beside the logic they load
SMALL_CAPACITOR = 150e-12

# The level-shifter nodes are held by 1 um PMOS loads, and charge coupled from the switch
# gate, the drains or the vcas lines lifted hia above vddh. Their tracks run between vss
# shields, and their spines keep clear of those nets.
SHIFTER_NETS = ("hia", "hib", "lsa", "lsb")
AGGRESSORS = {"swg", "swd", "outp", "outn", "vfd", "vcas", "vcas_gate"} | set(SHIFTER_NETS)
SHIELD = "vss"

# run inside KLayout, one PCell for each call
PCELL_SCRIPT = """
import json
import pya
library = pya.Library.library_by_name("SG13_dev")
layout = pya.Layout()
layout.dbu = 0.001
cell = layout.create_cell(pcell, "SG13_dev", json.loads(params))
top = layout.create_cell("top")
top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
layout.write(out)
"""


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rectangle(layer, x0, y0, x1, y1):
    return gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                           layer=layer[0], datatype=layer[1])


def si_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumkFPNUMK]?)", text)
    if not match:
        sys.exit(f"can't read the size {text!r} in {NETLIST.name}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    return float(match.group(1)) * scale[match.group(2).lower()]


def um(value):
    return f"{round(value * 1e6, 4):g}u"


# netlist

def read_devices(path=NETLIST):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    devices, ports, inside = [], None, False
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt" and tokens[1] == "pa_cell":
            ports, inside = tokens[2:], True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            first_param = next(i for i, t in enumerate(tokens) if "=" in t)
            params = dict(t.split("=", 1) for t in tokens[first_param:])
            devices.append({
                "name": tokens[0],
                "nodes": tokens[1:first_param - 1],
                "model": tokens[first_param - 1],
                "params": {k.lower(): v for k, v in params.items()},
            })
    if not ports or not devices:
        sys.exit(f"no pa_cell subcircuit in {path}")
    return ports, devices


# PCells

def pcell_key(pcell, params):
    return pcell + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items())).replace(".", "p")


def generate_pcell(job):
    pcell, params, path = job
    if path.exists():
        return
    env = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech" / "klayout"))
    with tempfile.NamedTemporaryFile("w", suffix=".py", delete=False) as script:
        script.write(PCELL_SCRIPT)
    partial = path.with_suffix(".part.gds")
    try:
        run = subprocess.run(["klayout", "-zz", "-r", script.name, "-rd", f"pcell={pcell}",
                              "-rd", f"params={json.dumps(params)}", "-rd", f"out={partial}"],
                             env=env, capture_output=True, text=True)
    finally:
        os.unlink(script.name)
    if run.returncode != 0 or not partial.exists():
        sys.exit(f"KLayout wrote no {pcell} for {params}:\n{run.stdout}{run.stderr}")
    partial.rename(path)


class PCellStore:
    def __init__(self, library):
        self.library = library
        self.cells = {}

    def fetch(self, jobs):
        PCELL_DIR.mkdir(parents=True, exist_ok=True)
        todo = {}
        for pcell, params in jobs:
            key = pcell_key(pcell, params)
            todo[key] = (pcell, params, PCELL_DIR / f"{key}.gds")
        # One KLayout at a time: the kit's PCell library preprocesses its modules into
        # shared files, and two instances starting together broke each other.
        for job in todo.values():
            generate_pcell(job)
        for key, (pcell, params, path) in todo.items():
            source = gdstk.read_gds(str(path))
            original = next(c for c in source.cells if c.name == pcell)
            cell = gdstk.Cell(key)
            # Polygons only: KLayout's device labels sit on well and marker layers, where
            # Magic would take them as net names (both wells would be called "well").
            for polygon in original.polygons:
                cell.add(polygon.copy())
            self.library.add(cell)
            self.cells[key] = cell

    def get(self, pcell, params):
        return self.cells[pcell_key(pcell, params)]


def shapes(cell, layer):
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return boxes


def via_array(layer, box, rows=None):
    """Cuts filling box, with the rule's enclosure kept on every side."""
    size, space, enclosure = VIA_RULES[layer]
    x0, y0, x1, y1 = box
    count_x = max(1, int((x1 - x0 - 2 * enclosure + space) // (size + space)))
    count_y = max(1, int((y1 - y0 - 2 * enclosure + space) // (size + space)))
    if rows:
        count_y = min(count_y, rows)
    start_x = (x0 + x1) / 2 - (count_x * size + (count_x - 1) * space) / 2
    start_y = (y0 + y1) / 2 - (count_y * size + (count_y - 1) * space) / 2
    cuts = []
    for i in range(count_x):
        for j in range(count_y):
            cx = snap(start_x + i * (size + space))
            cy = snap(start_y + j * (size + space))
            cuts.append(rectangle(layer, cx, cy, cx + size, cy + size))
    return cuts


# items: one placed piece each (a MOS segment, a tap, a resistor, a capacitor)

class Item:
    def __init__(self, name, width, height, bottom=0.0, left=0.0, kind=""):
        self.name = name
        self.kind = kind
        self.left = left          # local x of the item's left edge
        self.bottom = bottom      # local y of the item's bottom edge
        self.width = width
        self.height = height
        self.polygons = []
        self.references = []      # (cell, (x, y))
        self.terminals = []       # dicts: net, layer, box, direction
        self.origin = (0.0, 0.0)  # where local (0, 0) lands in the top cell

    def place(self, x, y):
        self.origin = (snap(x - self.left), snap(y - self.bottom))

    def to_top(self, box):
        ox, oy = self.origin
        return (box[0] + ox, box[1] + oy, box[2] + ox, box[3] + oy)

    def extent(self):
        ox, oy = self.origin
        return (ox + self.left, oy + self.bottom,
                ox + self.left + self.width, oy + self.bottom + self.height)


def mos_item(name, cell, nodes, directions):
    """One MOS PCell with its gate strap on top and its source and drain bars on Metal2."""
    drain, gate, source = nodes[0], nodes[1], nodes[2]
    active = max(shapes(cell, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    fingers = sorted(shapes(cell, GATPOLY))
    strips = sorted(b for b in shapes(cell, METAL1))
    finger_width = active[3] - active[1]
    x_first, x_last = active[0], active[2]

    slots_needed = 3
    width = max(x_last - x_first + 1.4, (slots_needed + 0.7) * RISER_PITCH)
    left = snap((x_first + x_last) / 2 - width / 2)
    item = Item(name, snap(width), snap(finger_width + 0.64 + 0.9), bottom=-0.7, left=left, kind="mos")
    item.references.append((cell, (0.0, 0.0)))
    right = left + item.width

    # gate strap: poly bar above the active, contacts, Metal1, Via1, Metal2
    top = active[3]
    for finger in fingers:
        item.polygons.append(rectangle(GATPOLY, finger[0], finger[3] - 0.02, finger[2], top + 0.32))
    bar = (fingers[0][0] - 0.1, top + 0.3, fingers[-1][2] + 0.1, top + 0.64)
    item.polygons.append(rectangle(GATPOLY, *bar))
    count = max(1, int((bar[2] - bar[0] - 0.14 + 0.24) // 0.4))
    start = (bar[0] + bar[2]) / 2 - (count * 0.16 + (count - 1) * 0.24) / 2
    for i in range(count):
        x = snap(start + i * 0.4)
        item.polygons.append(rectangle(CONT, x, top + 0.39, x + 0.16, top + 0.55))
    item.polygons.append(rectangle(METAL1, bar[0], bar[1], bar[2], bar[3]))
    item.polygons += via_array(VIA1, (bar[0], bar[1] + 0.015, bar[2], bar[3] - 0.015), rows=1)
    gate_bar = (left, top + 0.3, right, top + 0.64)
    item.polygons.append(rectangle(METAL2, *gate_bar))

    # source and drain bars across the fingers, one via on each strip
    bar_height = 0.29 if finger_width < 2 else 0.5
    inset = bar_height / 2 + (0 if finger_width < 2 else 0.3)
    centres = {"s": active[1] + inset, "d": active[3] - inset}
    if gate in SHIFTER_NETS and finger_width >= 1:
        # the source bar runs between the gate bar and the drain bar as a shield
        centres = {"s": centres["d"], "d": centres["s"]}
    if finger_width < 1:
        # no room for two bars on a short finger: the source bar goes under the active
        centres["s"] = active[1] - 0.35
    bars = {}
    for role, centre in centres.items():
        box = (left, centre - bar_height / 2, right, centre + bar_height / 2)
        bars[role] = box
        item.polygons.append(rectangle(METAL2, *box))
        for index, strip in enumerate(strips):
            if (index % 2 == 0) != (role == "s"):
                continue
            middle = (strip[0] + strip[2]) / 2
            if centre < active[1]:
                item.polygons.append(rectangle(METAL1, strip[0], centre, strip[2], active[1] + 0.1))
            item.polygons.append(rectangle(METAL1, middle - 0.145, centre - 0.145,
                                           middle + 0.145, centre + 0.145))
            item.polygons.append(rectangle(VIA1, middle - 0.095, centre - 0.095,
                                           middle + 0.095, centre + 0.095))

    item.terminals = [
        {"net": drain, "layer": METAL2, "box": bars["d"], "direction": directions["d"]},
        {"net": source, "layer": METAL2, "box": bars["s"], "direction": directions["s"]},
        {"net": gate, "layer": METAL2, "box": gate_bar, "direction": directions["g"]},
    ]
    return item


def tap_item(name, cell, net, direction):
    """A ptap1 or ntap1 with its Metal1 brought up to a Metal2 bar."""
    metal = max(shapes(cell, METAL1), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    width = 2.2 * RISER_PITCH
    left = snap((metal[0] + metal[2]) / 2 - width / 2)
    item = Item(name, snap(width), snap(metal[3] - metal[1] + 1.4), bottom=metal[1] - 0.7, left=left)
    item.references.append((cell, (0.0, 0.0)))
    pad = (metal[0], metal[1] + 0.05, metal[2], metal[3] - 0.05)
    item.polygons += via_array(VIA1, pad)
    box = (left, pad[1], left + item.width, pad[3])
    item.polygons.append(rectangle(METAL2, *box))
    item.terminals = [{"net": net, "layer": METAL2, "box": box, "direction": direction}]
    return item


def resistor_item(name, cell, nodes):
    """A poly resistor standing upright, both heads brought down to the channel below."""
    heads = sorted(shapes(cell, METAL1), key=lambda b: b[1])
    low, high = heads[0], heads[-1]
    body = max(shapes(cell, EXT_BLOCK), key=lambda b: b[3] - b[1])
    width = max(body[2] - body[0] + 0.8, 3.2 * RISER_PITCH)
    left = snap((body[0] + body[2]) / 2 - width / 2)
    bottom = min(b[1] for b in shapes(cell, EXT_BLOCK)) - 0.5
    top = max(b[3] for b in shapes(cell, EXT_BLOCK)) + 0.5
    item = Item(name, snap(width), snap(top - bottom), bottom=bottom, left=left)
    item.references.append((cell, (0.0, 0.0)))
    item.terminals = []
    for node, head in zip(nodes[:2], (low, high)):
        item.polygons += via_array(VIA1, head, rows=1)
        box = (left, head[1], left + item.width, head[3])
        item.polygons.append(rectangle(METAL2, *box))
        item.terminals.append({"net": node, "layer": METAL2, "box": box, "direction": "down"})
    return item


def capacitor_item(name, cell, nodes):
    """A MIM capacitor; both plates come down to Metal3 pads under its bottom edge."""
    plate = shapes(cell, METAL5)[0]
    top_plate = shapes(cell, TOPMETAL1)[0]
    pad_width = 2.0 * RISER_PITCH
    pad_bottom = plate[1] - 3.6
    pad_top = plate[1] - 1.2

    # top plate: TopMetal1 tongue straight down to its own Metal5 island
    tongue_width = 2.0
    tongue_x = max(top_plate[2] - tongue_width / 2, (top_plate[0] + top_plate[2]) / 2)
    # on a small capacitor the kit's top plate is narrower than TM1.a, so the tongue covers it
    tongue_top = top_plate[1] + 1.0 if top_plate[2] - top_plate[0] >= 1.64 else top_plate[3]
    top_pad = (tongue_x - pad_width / 2, pad_bottom, tongue_x + pad_width / 2, pad_top)
    # bottom plate: Metal5 tongue to the left of it, bridged to the plate on a small capacitor
    bottom_right = min(top_pad[0] - 1.2, plate[0] + 0.4 + pad_width)
    bottom_pad = (bottom_right - pad_width, pad_bottom, bottom_right, pad_top)

    left = min(plate[0], bottom_pad[0])
    right = max(plate[2], top_pad[2])
    item = Item(name, snap(right - left), snap(plate[3] - pad_bottom + 0.3), bottom=pad_bottom - 0.3, left=left)
    item.references.append((cell, (0.0, 0.0)))
    item.polygons.append(rectangle(METAL5, bottom_pad[0], bottom_pad[1], bottom_pad[2], plate[1] + 0.1))
    if bottom_pad[2] < plate[0] + 1.0:
        item.polygons.append(rectangle(METAL5, bottom_pad[0], plate[1] - 0.6, plate[0] + 1.0, plate[1] + 0.1))
    item.polygons.append(rectangle(TOPMETAL1, tongue_x - tongue_width / 2, pad_bottom,
                                   tongue_x + tongue_width / 2, tongue_top))
    item.polygons.append(rectangle(METAL5, *top_pad))
    centre_y = (pad_bottom + pad_top) / 2
    item.polygons.append(rectangle(TOPVIA1, tongue_x - 0.21, centre_y - 0.21, tongue_x + 0.21, centre_y + 0.21))
    for pad in (bottom_pad, top_pad):
        item.polygons.append(rectangle(METAL4, *pad))
        item.polygons.append(rectangle(METAL3, *pad))
        item.polygons += via_array(VIA4, pad)
        item.polygons += via_array(VIA3, pad)
    item.terminals = [
        {"net": nodes[0], "layer": METAL3, "box": top_pad, "direction": "down"},
        {"net": nodes[1], "layer": METAL3, "box": bottom_pad, "direction": "down"},
    ]
    return item


# floorplan

def segment_count(fingers):
    for count in (4, 2, 1):
        if fingers % count == 0:
            return count
    return 1


def common_centroid(pair):
    """Segments of two equal devices in ABBA order (ABBAABBA for four each)."""
    count = min(segment_count(int(d["params"].get("ng", "1"))) for d in pair)
    order = []
    for _ in range(count // 2):
        order += [0, 1, 1, 0]
    if count == 1:
        order = [0, 1]
    return [(pair[index], count) for index in order]


def split(device, count):
    """PCell parameters of one of count equal segments."""
    width = si_value(device["params"]["w"]) / count
    fingers = int(device["params"].get("ng", "1")) // count
    return {"w": um(width), "l": um(si_value(device["params"]["l"])), "ng": str(fingers)}


def finger_width(device):
    return si_value(device["params"]["w"]) / int(device["params"].get("ng", "1"))


def passive_params(device):
    params = {"w": um(si_value(device["params"]["w"])), "l": um(si_value(device["params"]["l"]))}
    if device["model"] in ("rppd", "rhigh"):
        params["b"] = "0"
    return params


def capacitor_area(device):
    return si_value(device["params"]["w"]) * si_value(device["params"]["l"])


def with_taps(items, make_tap):
    """Taps at both ends and between items, so no active lies more than about 15 um
    from one (LU.a and LU.b allow 20 um)."""
    result = [make_tap()]
    run = 0.0
    for item in items:
        if run > 0 and run + item.width > TAP_SPAN:
            result.append(make_tap())
            run = 0.0
        result.append(item)
        run += item.width + ITEM_GAP
    result.append(make_tap())
    return result


def build(devices, library):
    by_name = {d["name"].lower(): d for d in devices}
    placed = set()

    def take(name):
        placed.add(name.lower())
        return by_name[name.lower()]

    def mos(device, count, directions):
        return ("mos", device, PCELL_OF_MODEL[device["model"]], split(device, count), directions)

    # rows bottom up: (kind, [(body, tap, entries)]), tap = (pcell, net, direction)
    up_drain = {"d": "up", "s": "down", "g": "up"}
    across = {"d": "down", "s": "down", "g": "up"}
    all_up = {"d": "up", "s": "up", "g": "up"}
    all_down = {"d": "down", "s": "down", "g": "down"}

    common_source = common_centroid([take("XM1p"), take("XM1n")])
    cascode = common_centroid([take("XM2p"), take("XM2n")])
    switch = take("XMsw")
    switch_count = segment_count(int(switch["params"].get("ng", "1")))
    replica_lv, replica_hv = take("XMr1"), take("XMr2")
    rest = [d for d in devices if d["name"].lower() not in placed]
    known = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "cap_cmim"}
    strays = [d["name"] for d in rest if d["model"] not in known]
    if strays:
        sys.exit(f"no place in the floorplan for {strays}")

    capacitors = [d for d in rest if d["model"] == "cap_cmim" and capacitor_area(d) > SMALL_CAPACITOR]
    small = [("cap", d) for d in rest if d["model"] == "cap_cmim" and capacitor_area(d) <= SMALL_CAPACITOR]
    wells = {}
    for device in rest:
        if device["model"] == "sg13_hv_pmos":
            wells.setdefault(device["nodes"][3], []).append(mos(device, 1, all_down))
    plans = [
        ("lv", [(None, ("ptap1", "vss", "down"),
                 [mos(d, c, up_drain) for d, c in common_source] + [mos(replica_lv, 1, up_drain)])]),
        ("hv", [(None, ("ptap1", "vss", "down"),
                 [mos(d, c, up_drain) for d, c in cascode] + [mos(replica_hv, 1, up_drain)])]),
        ("hv", [(None, ("ptap1", "vss", "down"), [mos(switch, switch_count, across)] * switch_count)]),
        ("hv", [(None, ("ptap1", "vss", "up"),
                 [mos(d, 1, all_up) for d in rest if d["model"] == "sg13_hv_nmos"])]),
        ("pmos", [(body, ("ntap1", body, "down"), group) for body, group in wells.items()]
         + ([(None, None, small)] if small else [])),
        ("passive", [(None, None, [("res", d) for d in rest if d["model"] in ("rppd", "rhigh")])]),
    ]

    # taps as tall as the row's fingers; the ntap stays 1 um wide (NBL.a)
    jobs = []
    tap_params = {}
    for index, (kind, groups) in enumerate(plans):
        heights = [finger_width(e[1]) * 1e6 for _, _, entries in groups for e in entries if e[0] == "mos"]
        length = max([2.0] + heights)
        tap_params[index] = {"w": "1u", "l": um(math.floor(length * 10) / 10 * 1e-6)}
        for _, tap, entries in groups:
            if tap:
                jobs.append((tap[0], tap_params[index]))
            for entry in entries:
                if entry[0] == "mos":
                    jobs.append((entry[2], entry[3]))
                else:
                    device = entry[1]
                    jobs.append((PCELL_OF_MODEL[device["model"]], passive_params(device)))
    jobs += [("cmim", passive_params(d)) for d in capacitors]
    store = PCellStore(library)
    store.fetch(jobs)

    def make(entry):
        if entry[0] == "mos":
            _, device, pcell, params, directions = entry
            return mos_item(device["name"], store.get(pcell, params), device["nodes"], directions)
        device = entry[1]
        cell = store.get(PCELL_OF_MODEL[device["model"]], passive_params(device))
        if entry[0] == "res":
            return resistor_item(device["name"], cell, device["nodes"])
        return capacitor_item(device["name"], cell, device["nodes"])

    rows = []
    for index, (kind, groups) in enumerate(plans):
        placed_groups = []
        for body, tap, entries in groups:
            items = [make(e) for e in entries]
            if tap:
                cell = store.get(tap[0], tap_params[index])
                items = with_taps(items, lambda: tap_item(tap[0], cell, tap[1], tap[2]))
            placed_groups.append((body, items))
        rows.append({"kind": kind, "groups": placed_groups, "column": []})
    return rows, [make(("cap", d)) for d in sorted(capacitors, key=capacitor_area, reverse=True)]


def row_items(row):
    return [item for _, items in row["groups"] for item in items] + row["column"]


def place_row(row, x=0.0):
    for body, items in row["groups"]:
        for item in items:
            item.place(x, 0.0)
            x = item.extent()[2] + ITEM_GAP
        if body is not None:
            x += 3.0


def stack_capacitors(rows, capacitors):
    """The capacitors stand in a column right of the rows above the widest one, the largest
    at the outer corner. What does not fit joins the top row, after its resistors."""
    for row in rows:
        place_row(row)
    rights = [max(item.extent()[2] for item in row_items(row)) for row in rows]
    widest = rights.index(max(rights))
    # The column stands on the second row above the widest one, so that the nets of its
    # plates stay out of the drain channel (vcas beside outp there added 44 fF to outp alone).
    base = widest + 2
    left = max(rights[base:], default=math.inf) + CAP_CLEARANCE
    x = rights[widest]
    top_row = rows[-1]["groups"][-1][1]
    for item in capacitors:
        if base < len(rows) - 1 and x - item.width >= left:
            item.place(x - item.width, 0.0)
            x -= item.width + ITEM_GAP
            rows[base]["column"].append(item)
        else:
            top_row.append(item)
    place_row(rows[-1])


def layout(rows, capacitors, library):
    # Each terminal rises on Metal3 to a Metal4 track of its net in the channel above or
    # below its row (channel k lies under row k). Nets that meet in more than one channel
    # are joined by Metal3 spines on the left edge.
    top = gdstk.Cell("pa_cell")
    library.add(top)
    channel_nets = [dict() for _ in range(len(rows) + 1)]
    channel_tracks = []
    channel_shields = []
    y = 0.0

    def plan_channel(index):
        nets = channel_nets[index]
        # nets arriving only from below sit low, those only from above sit high
        def rank(net):
            sides = {side for _, _, side in nets[net]}
            return (0 if sides == {"up"} else 1 if len(sides) == 2 else 2, net)
        order = sorted(nets, key=rank)

        # shifter nodes stacked on the vss track, each with a shield track above it
        shifter = [net for net in order if net in SHIFTER_NETS]
        if shifter:
            if SHIELD not in nets:
                sys.exit(f"channel {index} carries {shifter} but no {SHIELD} to shield them")
            order = [net for net in order if net not in SHIFTER_NETS]
            at = order.index(SHIELD) + 1
            order[at:at] = [entry for net in shifter for entry in (net, None)]

        tracks, shields = {}, []
        level = 0.0
        for position, net in enumerate(order):
            if net is None:
                neighbours = [n for n in order[position - 1:position + 2:2] if n in SHIFTER_NETS]
                shields.append((level, TRACK_WIDTH, neighbours))
                level += TRACK_WIDTH + TRACK_SPACE
                continue
            width = WIDE_TRACK if net in WIDE_NETS else TRACK_WIDTH
            tracks[net] = (level, width)
            level += width + TRACK_SPACE
        return tracks, shields, level

    # first pass: x positions, and which nets each channel carries
    stack_capacitors(rows, capacitors)
    for index, row in enumerate(rows):
        phase = (index % 2) * RISER_PITCH / 2
        row["height"] = max(item.height for _, items in row["groups"] for item in items)
        for item in row_items(row):
            assign_risers(item, phase)
            for terminal in item.terminals:
                channel = index + (1 if terminal["direction"] == "up" else 0)
                for rx in terminal["risers"]:
                    channel_nets[channel].setdefault(terminal["net"], []).append(
                        (rx, item, terminal["direction"]))

    # second pass: stack channels and rows
    for index in range(len(rows) + 1):
        tracks, shields, height = plan_channel(index)
        base = y + CHANNEL_MARGIN
        channel_tracks.append({net: (base + level, width) for net, (level, width) in tracks.items()})
        channel_shields.append([(base + level, width, nets) for level, width, nets in shields])
        y = base + height + CHANNEL_MARGIN - TRACK_SPACE if tracks else y + CHANNEL_MARGIN
        if index < len(rows):
            row = rows[index]
            for item in row_items(row):
                item.place(item.extent()[0], y)
            y += row["height"]

    # Top-row items above the capacitor column are lifted clear of it; their risers
    # run down past the column's plates to the channel under the row.
    column = [item.extent() for row in rows for item in row["column"]]
    for item in row_items(rows[-1]):
        x0, y0, x1, _ = item.extent()
        below = [box[3] for box in column if box[0] < x1 + ITEM_GAP and x0 < box[2] + ITEM_GAP]
        if below:
            item.place(x0, max(y0, max(below) + CAP_CLEARANCE))

    # spines for nets in more than one channel
    presence = {}
    for index, tracks in enumerate(channel_tracks):
        for net in tracks:
            presence.setdefault(net, []).append(index)
    spine_nets = sorted(n for n, where in presence.items() if len(where) > 1 and n != SHIELD)

    def coupled(a, b):
        meet = min(presence[a][-1], presence[b][-1]) >= max(presence[a][0], presence[b][0])
        return meet and ((a in SHIFTER_NETS and b in AGGRESSORS) or (b in SHIFTER_NETS and a in AGGRESSORS))

    # No shifter spine runs beside an aggressor's. The vss spine goes outermost, so that
    # the shield tracks reach it past every other spine.
    spines = {}
    x = -1.0
    previous = None
    while spine_nets:
        net = next((n for n in spine_nets if previous is None or not coupled(previous, n)), spine_nets[0])
        if previous is not None and coupled(previous, net):
            x -= 3.0
        spine_nets.remove(net)
        width = WIDE_TRACK if net in WIDE_NETS else SPINE_WIDTH
        x -= width / 2
        spines[net] = (x, width)
        x -= width / 2 + SPINE_SPACE
        previous = net
    if SHIELD in presence and len(presence[SHIELD]) > 1:
        width = WIDE_TRACK if SHIELD in WIDE_NETS else SPINE_WIDTH
        spines[SHIELD] = (x - width / 2, width)
    if any(channel_shields) and SHIELD not in spines:
        sys.exit(f"shield tracks need a {SHIELD} spine")

    # draw items
    for row in rows:
        for item in row_items(row):
            ox, oy = item.origin
            for cell, (dx, dy) in item.references:
                top.add(gdstk.Reference(cell, (snap(ox + dx), snap(oy + dy))))
            for polygon in item.polygons:
                top.add(polygon.copy().translate(ox, oy))
        for body, items in row["groups"]:
            boxes = [item.extent() for item in items]
            x0 = min(b[0] for b in boxes)
            x1 = max(b[2] for b in boxes)
            y0 = min(b[1] for b in boxes)
            y1 = max(b[3] for b in boxes)
            if row["kind"] in ("hv", "pmos") and any(item.kind == "mos" for item in items):
                top.add(rectangle(THICK_OXIDE, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3))
            if body is not None:
                top.add(rectangle(NWELL, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3))

    # risers and tracks
    reach = {}
    for row_index, row in enumerate(rows):
        for item in row_items(row):
            for terminal in item.terminals:
                channel = row_index + (1 if terminal["direction"] == "up" else 0)
                track_y, track_w = channel_tracks[channel][terminal["net"]]
                box = item.to_top(terminal["box"])
                for rx in terminal["risers"]:
                    x0, x1 = rx - RISER_WIDTH / 2, rx + RISER_WIDTH / 2
                    if terminal["direction"] == "up":
                        y0, y1 = box[1], track_y + track_w
                    else:
                        y0, y1 = track_y, box[3]
                    top.add(rectangle(METAL3, x0, y0, x1, y1))
                    if terminal["layer"] == METAL2:
                        for cut in via_array(VIA2, (x0, box[1], x1, box[3])):
                            top.add(cut)
                    for cut in via_array(VIA3, (x0, track_y, x1, track_y + track_w)):
                        top.add(cut)
                    reach.setdefault((channel, terminal["net"]), []).append(rx)

    def span(channel, net):
        xs = reach[(channel, net)]
        x0, x1 = min(xs) - 0.5, max(xs) + 0.5
        if net in spines:
            x0 = spines[net][0] - spines[net][1] / 2
        return x0, x1

    def to_spine(net, track_y, track_w):
        sx, sw = spines[net]
        for cut in via_array(VIA3, (sx - sw / 2, track_y, sx + sw / 2, track_y + track_w)):
            top.add(cut)

    labels = {}
    for channel, tracks in enumerate(channel_tracks):
        shifter = [n for n in tracks if n in SHIFTER_NETS]
        for net, (track_y, track_w) in tracks.items():
            x0, x1 = span(channel, net)
            if net == SHIELD and shifter:
                # the vss track is the bottom shield of the shifter stack
                x1 = max([x1] + [span(channel, n)[1] for n in shifter])
            if net in spines:
                to_spine(net, track_y, track_w)
            top.add(rectangle(METAL4, x0, track_y, x1, track_y + track_w))
            labels.setdefault(net, (METAL4, ((x0 + x1) / 2, track_y + track_w / 2)))
        for track_y, track_w, neighbours in channel_shields[channel]:
            x1 = max(span(channel, n)[1] for n in neighbours)
            to_spine(SHIELD, track_y, track_w)
            top.add(rectangle(METAL4, span(channel, SHIELD)[0], track_y, x1, track_y + track_w))
    for net, (sx, sw) in spines.items():
        ys = [channel_tracks[c][net] for c in presence[net]]
        if net == SHIELD:
            ys += [shield[:2] for shields in channel_shields for shield in shields]
        y0 = min(t[0] for t in ys)
        y1 = max(t[0] + t[1] for t in ys)
        top.add(rectangle(METAL3, sx - sw / 2, y0, sx + sw / 2, y1))
        labels[net] = (METAL3, (sx, (y0 + y1) / 2))
    for net, (layer, (lx, ly)) in sorted(labels.items()):
        text_layer = TEXT[layer]
        top.add(gdstk.Label(net, (snap(lx), snap(ly)), layer=text_layer[0], texttype=text_layer[1]))
    return top


def assign_risers(item, phase):
    """Metal3 riser columns of each terminal, on the row's phase of the riser grid."""
    x0, _, x1, _ = item.extent()
    first = math.ceil((x0 + 0.4 - phase) / RISER_PITCH)
    last = math.floor((x1 - 0.4 - phase) / RISER_PITCH)
    columns = [snap(k * RISER_PITCH + phase) for k in range(first, last + 1)]
    ox = item.origin[0]
    for terminal in item.terminals:
        terminal["risers"] = []
    usable = []
    for column in columns:
        fits = [t for t in item.terminals
                if t["box"][0] + ox + RISER_WIDTH / 2 <= column <= t["box"][2] + ox - RISER_WIDTH / 2]
        usable.append((column, fits))
    sequence = item.terminals
    if item.kind == "mos" and any(t["net"] in SHIFTER_NETS for t in item.terminals):
        # a source column between every gate and drain column next to a shifter node
        drain, source, gate = item.terminals
        sequence = [drain, source, gate, source]
    turn = 0
    for column, fits in usable:
        if not fits:
            continue
        # take the terminals in turn, so each gets columns spread over the item
        for step in range(len(sequence)):
            position = (turn + step) % len(sequence)
            if sequence[position] in fits:
                sequence[position]["risers"].append(column)
                turn = position + 1
                break
    for terminal in item.terminals:
        if not terminal["risers"]:
            sys.exit(f"{item.name}: no riser column for {terminal['net']}")


def render(gds, png):
    script = f"""
import pya
view = pya.LayoutView()
view.load_layout({str(gds)!r}, 0)
view.load_layer_props({str(KIT / 'libs.tech' / 'klayout' / 'tech' / 'sg13g2.lyp')!r})
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.save_image({str(png)!r}, 900, 900)
"""
    with tempfile.NamedTemporaryFile("w", suffix=".py", delete=False) as handle:
        handle.write(script)
    try:
        subprocess.run(["klayout", "-zz", "-r", handle.name], check=True, capture_output=True, text=True,
                       env=dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech" / "klayout")))
    finally:
        os.unlink(handle.name)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--png", type=Path, help="also render the layout to this PNG")
    args = parser.parse_args()

    _, devices = read_devices(args.netlist)
    library = gdstk.Library("pa_cell", unit=1e-6, precision=1e-9)
    rows, capacitors = build(devices, library)
    top = layout(rows, capacitors, library)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(args.out))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{args.out}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    if args.png:
        render(args.out, args.png)


if __name__ == "__main__":
    main()
