"""OTA core layout (gdstk), sized from circuits/ota.spice, checked against LU.b and wide-metal spacing."""

import argparse
import re
import sys
from pathlib import Path

import gdstk

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout import rules

ROOT = Path(__file__).resolve().parent.parent

# Each row has its tie strip underneath and a wiring channel above. A terminal rises as a Metal3
# stub to its net's Metal2 track in the channel, and the tracks meet one Metal4 spine a net at
# the left edge, where the ports are labelled.
#
# Placement, bottom row first. NAME is a whole device, NAME:i/n the i-th of n equal parts,
# DUMMY:NAME one finger of NAME with every terminal on the substrate, XU... a DFC unit and
# XCM... a Miller capacitor.
# The rows follow the signal, so o1 and o2 each span a few neighbouring rows.
ROWS = [
    ("n", "DUMMY:XM1 XM1:0/2 XM2:0/2 DUMMY:XM1"),
    ("n", "DUMMY:XM1 XM2:1/2 XM1:1/2 DUMMY:XM1"),
    ("n", "XMT1 XMT1D XMR1P XMR1N XEQ1N"),
    ("p", "XM3:0/4 XM4:0/4 XM4:1/4 XM3:1/4 XM3:2/4 XM4:2/4 XM4:3/4 XM3:3/4"),
    ("p", "XM12 XM13 XEQ1P"),
    ("cap", "XCM1P XCM1N"),
    ("p", "XMT2D XMT2 XEQ2P"),
    ("p", "XM6 XM7"),
    ("n", "XM8:0/2 XM9:0/2 XM9:1/2 XM8:1/2 XM8S:0/2 XM9S:0/2 XM9S:1/2 XM8S:1/2"),
    ("n", "XM10 XM11 XEQ2N"),
    ("unit", "XUP0 XUP1 XUP2 XUP3 XUP4"),
    ("unit", "XUP5 XUP6 XUP7 XUP8 XUP9"),
    ("unit", "XUP10 XUP11 XUP12 XUP13 XUP14"),
    ("unit", "XUP15 XUP16 XUP17 XUP18 XUP19"),
    ("unit", "XUP20 XUP21 XUP22 XUP23 XUP24"),
    ("unit", "XUP25 XUP26 XUP27 XUP28 XUP29"),
    ("unit", "XUN0 XUN1 XUN2 XUN3 XUN4"),
    ("unit", "XUN5 XUN6 XUN7 XUN8 XUN9"),
    ("unit", "XUN10 XUN11 XUN12 XUN13 XUN14"),
    ("unit", "XUN15 XUN16 XUN17 XUN18 XUN19"),
    ("unit", "XUN20 XUN21 XUN22 XUN23 XUN24"),
    ("unit", "XUN25 XUN26 XUN27 XUN28 XUN29"),
    ("cap", "XCM2P XCM2N"),
]

# the DFC unit, one row of its own devices
UNIT_ROW = {"n": "XSN XMN", "p": "XMP XSP"}

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "MIM": (36, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Vmim": (129, 0), "TopMetal2": (134, 0),
}
LABEL = (50, 25)

# drawing grid and a few distances (um)
GRID = 0.005
PAD = 0.3
VIA = 0.19
CUT = 0.16
CUT_PITCH = 0.34
DIFF_PITCH = 0.38
STUB_PITCH = 0.65
TRACK = 0.3
SUPPLY_TRACK = 0.8
TRACK_SPACE = 0.35
SPINE_PITCH = 1.0
BLOCK_GAP = 0.9
TAP = 1.0
TAP_GAP = 0.8
SUPPLIES = ("vdd", "vss")

# Nets whose wire capacitance the loops see, with the common-mode controls. Their tracks and
# spines alternate with the others where there are enough, and keep QUIET_SPACE from any
# neighbour, as do the equaliser clocks.
QUIET = ("o1p", "o1n", "o2p", "o2n", "n4p", "n4n", "outp", "outn", "inp", "inn", "cm1", "cm23")
CLOCKS = ("eq", "eqb")
QUIET_SPACE = 1.2


class LayoutError(RuntimeError):
    """The netlist or the placement table cannot be drawn."""


def alternate(nets):
    """Quiet nets between the others, then a supply and the clocks last, so that a clock's one
    neighbour is a supply."""
    clocks = [net for net in nets if net in CLOCKS]
    supplies = [net for net in nets if net in SUPPLIES]
    shield = supplies[-1:] if clocks else []
    quiet = [net for net in nets if net in QUIET]
    other = [net for net in nets if net not in QUIET and net not in CLOCKS and net not in shield]
    order = []
    while quiet or other:
        if quiet:
            order.append(quiet.pop(0))
        if other:
            order.append(other.pop(0))
    return order + shield + clocks


def arrange(nets):
    """Tracks of a channel from its base: [(net, offset of the track's middle)] and the height."""
    tracks = []
    level = 0.5
    previous = None
    for net in alternate(nets):
        width = SUPPLY_TRACK if net in SUPPLIES else TRACK
        if previous is not None:
            level += QUIET_SPACE if {net, previous} & {*QUIET, *CLOCKS} else TRACK_SPACE
        tracks.append((net, level + width / 2))
        level += width
        previous = net
    return tracks, level + 0.15


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *LAYER[layer]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, x, y, lower, upper):
    """Stacked cuts from Metal<lower> to Metal<upper>, with a pad on every metal between."""
    for level in range(lower, upper + 1):
        if lower < level < upper:
            # a pad that meets no wire must still hold the minimum metal area
            box(cell, f"Metal{level}", x - PAD / 2, y - 0.25, x + PAD / 2, y + 0.25)
        else:
            square(cell, f"Metal{level}", x, y, PAD)
    for level in range(lower, upper):
        square(cell, f"Via{level}", x, y, VIA)


# netlist

def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text.strip())
    if not match:
        raise LayoutError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_netlist(path):
    """{subcircuit: {"ports": [...], "devices": {name: {...}}}} from a SPICE file."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    circuits = {}
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = {"ports": words[2:], "devices": {}}
            circuits[words[1]] = current
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            params = {}
            nodes = []
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = value
                else:
                    nodes.append(word)
            model = nodes.pop()
            current["devices"][words[0].upper()] = {"nodes": nodes, "model": model, "params": params}
    return circuits


def transistor(device):
    model = device["model"]
    if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
        raise LayoutError(f"{model} is not a transistor")
    params = device["params"]
    try:
        w = parse_value(params["w"]) * 1e6
        l = parse_value(params["l"]) * 1e6
        ng = int(params.get("ng", "1"))
    except KeyError as missing:
        raise LayoutError(f"a transistor without {missing}") from None
    d, g, s, b = device["nodes"]
    return {"kind": model[-4], "w": w, "l": l, "ng": ng, "nets": {"d": d, "g": g, "s": s, "b": b}}


# transistor with its gate, source and drain brought out as Metal3 stubs to its right

def draw_transistor(cell, x, y, kind, finger, l, ng, nets):
    """Returns (right edge, stubs as (x, y, net), N+ rectangles)."""
    finger = snap(finger)
    l = snap(l)
    pitch = l + DIFF_PITCH
    width = snap(ng * pitch + 0.3)
    box(cell, "Activ", x, y, x + width, y + finger)

    # fingers and the gate bar above them
    centres = [x + 0.34 + i * pitch + l / 2 for i in range(ng)]
    for centre in centres:
        box(cell, "GatPoly", centre - l / 2, y - 0.18, centre + l / 2, y + finger + 0.25)
    top = y + finger
    box(cell, "GatPoly", centres[0] - 0.2, top + 0.25, centres[-1] + 0.2, top + 0.61)
    for centre in centres:
        square(cell, "Cont", centre, top + 0.44, CUT)

    # source and drain strips, alternating from the left
    count = int((finger - 0.30) / CUT_PITCH + 1e-6) + 1
    start = y + (finger - ((count - 1) * CUT_PITCH + CUT)) / 2 + CUT / 2
    strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
    for strip in strips:
        box(cell, "Metal1", strip - 0.08, y, strip + 0.08, y + finger)
        for k in range(count):
            square(cell, "Cont", strip, start + k * CUT_PITCH, CUT)

    # Metal2 bars: source low, drain high
    low, high = y + 0.2, y + finger - 0.2
    right = x + width
    stub = {"s": right + 0.55, "d": right + 0.55 + STUB_PITCH, "g": right + 0.55 + 2 * STUB_PITCH}
    for terminal, level, picked in (("s", low, strips[0::2]), ("d", high, strips[1::2])):
        for strip in picked:
            via(cell, strip, level, 1, 2)
        box(cell, "Metal2", picked[0] - PAD / 2, level - PAD / 2, stub[terminal] + PAD / 2, level + PAD / 2)
        via(cell, stub[terminal], level, 2, 3)
    gate = top + 0.44
    box(cell, "Metal1", centres[0] - 0.15, gate - PAD / 2, stub["g"] + PAD / 2, gate + PAD / 2)
    via(cell, stub["g"], gate, 1, 3)

    if kind == "p":
        box(cell, "pSD", x - 0.18, y - 0.3, x + width + 0.18, top + 0.71)
        nplus = []
    else:
        nplus = [(x, y, x + width, y + finger)]
    stubs = [(stub["s"], low, nets["s"]), (stub["d"], high, nets["d"]), (stub["g"], gate, nets["g"])]
    return stub["g"] + PAD / 2, stubs, nplus


def transistor_height(finger):
    return snap(finger) + 0.71


def moved(rectangles, dx, dy):
    return [(x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in rectangles]


# taps

def draw_tap(cell, kind, x0, x1, y):
    """A tie strip along a row, Metal1 over one row of contacts; returns the stub position."""
    box(cell, "Activ", x0, y, x1, y + TAP)
    if kind == "n":
        box(cell, "pSD", x0 - 0.1, y - 0.1, x1 + 0.1, y + TAP + 0.1)
    middle = y + TAP / 2
    box(cell, "Metal1", x0 + 0.05, middle - 0.15, x1 - 0.05, middle + 0.15)
    count = int((x1 - x0 - 0.46) / 0.5) + 1
    for k in range(count):
        square(cell, "Cont", x0 + 0.15 + CUT / 2 + k * 0.5, middle, CUT)
    stub = x1 - 0.3
    via(cell, stub, middle, 1, 3)
    return stub, middle


# rows

class Layout:
    def __init__(self, netlist):
        circuits = read_netlist(netlist)
        for name in ("ota", "ota_dfc_unit"):
            if name not in circuits:
                raise LayoutError(f"{netlist} has no subcircuit {name}")
        self.ota = circuits["ota"]
        self.unit = circuits["ota_dfc_unit"]
        self.library = gdstk.Library("ota", unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell("ota")
        self.nplus = []
        self.ties = []
        self.wells = []
        self.placed = []
        self.unit_cell = None

    def device(self, name, devices):
        if name not in devices:
            raise LayoutError(f"{name} is in the placement but not in the netlist")
        return transistor(devices[name])

    def blocks(self, text, devices):
        """(kind, finger width, l, fingers, nets, bulk, entry) for every entry of a row."""
        out = []
        for entry in text.split():
            if entry.startswith("DUMMY:"):
                device = self.device(entry[6:], devices)
                tie = device["nets"]["b"]
                out.append((device["kind"], device["w"] / device["ng"], device["l"], 1,
                            {"s": tie, "d": tie, "g": tie}, device["nets"]["b"], entry))
                continue
            name, _, part = entry.partition(":")
            device = self.device(name, devices)
            index, parts = (int(k) for k in part.split("/")) if part else (0, 1)
            if device["ng"] % parts:
                raise LayoutError(f"{name} has {device['ng']} fingers, which do not split in {parts}")
            out.append((device["kind"], device["w"] / device["ng"], device["l"], device["ng"] // parts,
                        device["nets"], device["nets"]["b"], entry))
            self.placed.append((name, index, parts))
        return out

    def transistor_row(self, cell, kind, text, devices, x, y):
        """Tie strip, then the devices of one kind. Returns the stubs, the N+, tie and well
        rectangles, the right edge and the top."""
        blocks = self.blocks(text, devices)
        bulks = {bulk for _, _, _, _, _, bulk, _ in blocks}
        kinds = {block[0] for block in blocks}
        if kinds != {kind} or len(bulks) != 1:
            raise LayoutError(f"row {text!r}: one kind of device on one bulk net is drawn per row")
        bulk = bulks.pop()

        stubs, nplus = [], []
        cursor = x
        base = y + TAP + TAP_GAP
        top = base
        for _, finger, l, ng, nets, _, _ in blocks:
            right, found, area = draw_transistor(cell, cursor, base, kind, finger, l, ng, nets)
            stubs += found
            nplus += area
            top = max(top, base + transistor_height(finger))
            cursor = right + BLOCK_GAP
        end = cursor + 0.3
        stub, middle = draw_tap(cell, kind, x, end, y)
        stubs.append((stub, middle, bulk))
        ties = [(x, y, end, y + TAP)] if kind == "n" else []
        wells = [(x - 0.5, y - 0.5, end + 0.5, top + 0.5)] if kind == "p" else []
        for well in wells:
            box(cell, "NWell", *well)
        return stubs, nplus, ties, wells, end + 0.5, top + 0.5

    def channel(self, cell, stubs, y, spine=None, through=None):
        """Metal2 tracks over a row. Each stub rises to its net's track; nets in through rise to
        the channel's top instead. Returns (the channel's top, {net: track y})."""
        nets = []
        for _, _, net in stubs:
            if net not in nets and (through is None or net not in through):
                nets.append(net)
        tracks = {}
        offsets, height = arrange(nets)
        for net, offset in offsets:
            half = (SUPPLY_TRACK if net in SUPPLIES else TRACK) / 2
            tracks[net] = y + offset
            xs = [sx for sx, _, n in stubs if n == net]
            left = spine(net) if spine else min(xs)
            box(cell, "Metal2", left - PAD / 2, y + offset - half, max(xs) + PAD / 2, y + offset + half)
        top = y + height
        for sx, sy, net in stubs:
            if net in tracks:
                box(cell, "Metal3", sx - PAD / 2, sy, sx + PAD / 2, tracks[net] + PAD / 2)
                via(cell, sx, tracks[net], 2, 3)
            else:
                box(cell, "Metal3", sx - PAD / 2, sy, sx + PAD / 2, top)
        return top, tracks

    # DFC unit, drawn once

    def draw_unit(self):
        cell = self.library.new_cell("ota_dfc_unit")
        devices = self.unit["devices"]
        drawn = sorted(" ".join(UNIT_ROW.values()).split())
        if drawn != sorted(devices):
            raise LayoutError(f"the DFC unit has {' '.join(sorted(devices))}, and UNIT_ROW places {' '.join(drawn)}")
        nstubs, nplus, ties, _, right, ntop = self.transistor_row(cell, "n", UNIT_ROW["n"], devices, 0, 0)
        pstubs, _, _, wells, end, ptop = self.transistor_row(cell, "p", UNIT_ROW["p"], devices, right + 1.2, 0)
        ports = set(self.unit["ports"])
        stubs = nstubs + pstubs
        top, _ = self.channel(cell, stubs, max(ntop, ptop), through=ports)
        exposed = [(sx, top, net) for sx, _, net in stubs if net in ports]
        self.unit_cell = (cell, end + 1.5, top, exposed, nplus, ties, wells)

    def unit_row(self, text, x, y):
        if self.unit_cell is None:
            self.draw_unit()
        cell, width, height, exposed, nplus, ties, wells = self.unit_cell
        ports = self.unit["ports"]
        stubs = []
        cursor = x
        for name in text.split():
            instance = self.ota["devices"].get(name)
            if instance is None or instance["model"] != "ota_dfc_unit":
                raise LayoutError(f"{name} is not a DFC unit of the netlist")
            mapping = dict(zip(ports, instance["nodes"]))
            self.top.add(gdstk.Reference(cell, (cursor, y)))
            stubs += [(cursor + sx, y + sy, mapping[net]) for sx, sy, net in exposed]
            self.nplus += moved(nplus, cursor, y)
            self.ties += moved(ties, cursor, y)
            self.wells += moved(wells, cursor, y)
            self.placed.append((name, 0, 1))
            cursor += width
        return stubs, cursor, y + height

    # Miller capacitors

    def cap_row(self, text, x, y):
        stubs = []
        cursor = x
        top = y
        for name in text.split():
            device = self.ota["devices"].get(name)
            if device is None or device["model"] != "cap_cmim":
                raise LayoutError(f"{name} is not a MIM capacitor of the netlist")
            w = snap(parse_value(device["params"]["w"]) * 1e6)
            l = snap(parse_value(device["params"]["l"]) * 1e6)
            plate, bottom = device["nodes"]
            found, right, high = self.draw_cap(cursor + 0.6, y + 0.6, w, l, plate, bottom)
            stubs += found
            top = max(top, high)
            cursor = right + 2.0
            self.placed.append((name, 0, 1))
        return stubs, cursor, top

    def draw_cap(self, x, y, w, l, plate, bottom):
        cell = self.top
        box(cell, "MIM", x, y, x + w, y + l)
        box(cell, "Metal5", x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6)
        box(cell, "TopMetal1", x - 0.02, y - 0.02, x + w + 0.02, y + l + 0.02)
        for i in range(int((w - 0.8 - 0.42) / 1.26 + 1e-6) + 1):
            for j in range(int((l - 0.8 - 0.42) / 1.26 + 1e-6) + 1):
                box(cell, "Vmim", x + 0.4 + i * 1.26, y + 0.4 + j * 1.26, x + 0.82 + i * 1.26, y + 0.82 + j * 1.26)

        # bottom plate: a Metal5 tab to the right, down to Metal3
        box(cell, "Metal5", x + w, y - 0.6, x + w + 2.0, y + 1.4)
        low = (x + w + 1.3, y + 0.4)
        via(cell, *low, 3, 5)

        # top plate: TopMetal1 out to a Metal5 island, down to Metal3
        box(cell, "TopMetal1", x + w, y + l - 1.64, x + w + 5.0, y + l + 0.02)
        box(cell, "Metal5", x + w + 3.4, y + l - 3.4, x + w + 4.8, y + l - 0.2)
        box(cell, "TopVia1", x + w + 3.89, y + l - 0.91, x + w + 4.31, y + l - 0.49)
        high = (x + w + 4.1, y + l - 2.7)
        via(cell, *high, 3, 5)
        stubs = [(low[0], low[1], bottom), (high[0], high[1], plate)]
        return stubs, x + w + 5.0, y + l + 0.6

    # whole block

    def draw(self):
        netnames = []
        plan = []
        y = 0.0
        for kind, text in ROWS:
            if kind in ("n", "p"):
                stubs, nplus, ties, wells, right, top = self.transistor_row(self.top, kind, text, self.ota["devices"], 0.0, y)
                self.nplus += nplus
                self.ties += ties
                self.wells += wells
            elif kind == "unit":
                stubs, right, top = self.unit_row(text, 0.0, y)
            elif kind == "cap":
                stubs, right, top = self.cap_row(text, 0.0, y)
            else:
                raise LayoutError(f"unknown row kind {kind}")
            plan.append((stubs, top))
            for _, _, net in stubs:
                if net not in netnames:
                    netnames.append(net)
            # the next row starts above this row's channel, which is sized below
            y = top + arrange({net for _, _, net in stubs})[1] + 1.5

        for name in self.ota["devices"]:
            parts = sorted((index, count) for entry, index, count in self.placed if entry == name)
            if not parts or parts != [(k, parts[0][1]) for k in range(parts[0][1])]:
                raise LayoutError(f"{name} is not placed exactly once: {parts}")

        # spines left of the rows, one a net
        spine_x = {}
        left, previous = -2.0, None
        for net in alternate(sorted(netnames, key=lambda net: (net not in self.ota["ports"], net))):
            if previous is not None:
                left -= SPINE_PITCH + (0.5 if {net, previous} & {*QUIET, *CLOCKS} else 0.0)
            spine_x[net] = left
            previous = net
        reach = {}
        for stubs, top in plan:
            _, tracks = self.channel(self.top, stubs, top, spine=spine_x.get)
            for net, level in tracks.items():
                via(self.top, spine_x[net], level, 2, 4)
                low, high = reach.get(net, (level, level))
                reach[net] = (min(low, level), max(high, level))
        for net, (low, high) in reach.items():
            half = 0.3 if net in SUPPLIES else PAD / 2
            box(self.top, "Metal4", spine_x[net] - half, low - 0.25, spine_x[net] + half, high + 0.25)
        for port in self.ota["ports"]:
            if port not in reach:
                raise LayoutError(f"the port {port} has no wire")
            low, high = reach[port]
            self.top.add(gdstk.Label(port, (spine_x[port], (low + high) / 2), layer=LABEL[0], texttype=LABEL[1]))
        return self.library


# measurements on the drawn shapes

def rectangles(cell, layer):
    out = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        points = polygon.points
        xs = sorted({round(p[0], 4) for p in points})
        ys = sorted({round(p[1], 4) for p in points})
        if len(points) != 4 or len(xs) != 2 or len(ys) != 2:
            raise LayoutError(f"a shape on {layer} is not a rectangle")
        out.append((xs[0], ys[0], xs[1], ys[1]))
    return out


def measure(library):
    top = library.top_level()[0]
    flat = top.copy("measured").flatten()
    failures = []

    activ = rectangles(flat, LAYER["Activ"])
    psd = rectangles(flat, LAYER["pSD"])
    wells = rectangles(flat, LAYER["NWell"])
    psd_polygons = [gdstk.rectangle(r[:2], r[2:]) for r in psd]
    nplus, ties = [], []
    for rect in activ:
        inside = gdstk.boolean([gdstk.rectangle(rect[:2], rect[2:])], psd_polygons, "and")
        (ties if inside else nplus).append(rect)
    well_polygons = [gdstk.rectangle(r[:2], r[2:]) for r in wells]
    ties = [r for r in ties if not gdstk.boolean([gdstk.rectangle(r[:2], r[2:])], well_polygons, "and")]
    uncovered, farthest = rules.tie_distance(nplus, ties, wells)
    print(f"LU.b: {len(nplus)} N+ shapes, {len(ties)} ties, farthest corner {farthest:.2f} um, "
          f"{uncovered:.4f} um2 beyond {rules.TIE_REACH_UM:g} um")
    if uncovered > 1e-6:
        failures.append(f"LU.b: {uncovered:.4f} um2 of N+ lies farther than {rules.TIE_REACH_UM:g} um from a tie")

    for layer in rules.WIDE_SPACING:
        shapes = rectangles(flat, LAYER[layer])
        if not shapes:
            print(f"{layer}: not used")
            continue
        found = rules.wide_spacing(layer, shapes)
        print(f"{layer}: {len(shapes)} shapes, {len(found)} wide-metal spacing violations")
        for violation in found[:5]:
            failures.append(f"{layer}: space {violation[0]} um where {violation[1]} um is needed "
                            f"(run {violation[2]}, width {violation[3]}) between {violation[4]} and {violation[5]}")
        if len(found) > 5:
            failures.append(f"{layer}: {len(found) - 5} more")
    return failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(ROOT / "circuits" / "ota.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "ota.gds"))
    options = parser.parse_args()

    library = Layout(options.netlist).draw()
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    print(f"{out}: {x1 - x0:.1f} um x {y1 - y0:.1f} um")

    try:
        failures = measure(gdstk.read_gds(out))
    except Exception:
        out.unlink()
        raise
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    if failures:
        out.unlink()
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
