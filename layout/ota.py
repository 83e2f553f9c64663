"""OTA core layout (gdstk), sized from circuits/ota.spice and drawn as two mirror-image halves,
checked against LU.b and wide-metal spacing."""

import sys
from pathlib import Path

import gdstk

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout import rules
from layout.draw import script_main
from layout.draw import (CUT, DIFF_PITCH, LAYER, MOS, PAD, TAP, TEXT, LayoutError, box,  # noqa: F401
                         draw_mim, draw_strip, draw_tap, draw_transistor, measure, parse_value,
                         read_netlist, snap, square, transistor, transistor_height, via)

ROOT = Path(__file__).resolve().parent.parent

# One half is drawn, right of the axis x = 0, and placed again mirrored; the mirror carries every
# p net into its n net. ROWS lists the right half from the bottom, each row from the axis outward.
# NAME is a whole device, NAME:i/n the i-th of n equal parts, DUMMY:NAME one finger of NAME with
# every terminal on its bulk. The left half holds each entry's counterpart, the device whose nets
# are the mirrored ones (the other part of a device that is its own counterpart). The third field
# names devices that sit on the axis, between a p net and its n net; their fingers are stacked so
# that each one is its own mirror image.
#
# A transistor row has its tie strip underneath and a channel of Metal2 tracks above. A unit row
# holds DFC units side by side, whose own Metal2 rails run through the row, and may mix enable
# groups. Neighbouring unit rows share a tie strip, so every second one is drawn upside down.
ROWS = [
    ("n", "XM1:0/2 DUMMY:XM1 XMT1:1/2 XMT1D:1/2", "XEQ1N"),
    ("n", "XM2:1/2 DUMMY:XM2 XMR1P", ""),
    ("p", "XM12", "XEQ1P"),
    ("p", "XM3 XMT2:1/2 XMT2D:1/2 XEQ2P:1/2 XM6", ""),
    ("n", "XM8 XM8S XEQ2N:1/2 XM10", "XEQ4N"),
    ("unit", "XUP0 XUP1 XUP2 XUP3 XUP4 XUP5 XUP6 XUP7 XUP8 XUP9"),
    ("unit", "XUP10 XUP11 XUP12 XUP13 XUP14 XUP15 XUP16 XUP17 XUP18 XUP19"),
    ("unit", "XUP20 XUP21 XUP22 XUP23 XUP24 XUP25 XUP26 XUP27 XUP28 XUP29"),
]

# Capacitors lie over the rows, from the bottom of the row named, next to the nodes they join.
CAPS = [("XCM1P", 2), ("XCM2P", 4)]

# the DFC unit: its NMOS under its PMOS, each group left to right
UNIT_ROW = {"n": "XSN XMN", "p": "XMP XSP"}


# drawing grid and a few distances (um)
TRACK = 0.3
SUPPLY_TRACK = 0.8
TRACK_SPACE = 0.35
SPINE_PITCH = 1.0
BLOCK_GAP = 0.9
SEGMENT_GAP = 2.5
CAP_INSET = 1.0
TAP_GAP = 0.8
ROW_GAP = 1.0
SUPPLIES = ("vdd", "vss")

# the axis lane holds the axis devices; the spines of both halves lie beside it
LANE = 1.5
STACK_GAP = 1.3

# DFC unit: device spacing, bar pitch inside the fingers and rail pitch beyond the gate heads
UNIT_EDGE = 0.15
UNIT_GAP = 0.3
UNIT_TAP_GAP = 0.6
BAR_PITCH = 0.55
SLOT_OFFSET = 0.7
SLOT_PITCH = 0.6

# crossing straps on Metal5
STRAP = 0.4
STRAP_PITCH = 1.0
PAIR_GAP = 4.0

# Nets whose wire capacitance the loops see, with the common-mode controls. Their tracks keep
# QUIET_SPACE from any neighbour, as do the equaliser clocks.
QUIET = ("o1p", "o1n", "o2p", "o2n", "n4p", "n4n", "outp", "outn", "inp", "inn", "cm1", "cm23")
CLOCKS = ("eq", "eqb")
QUIET_SPACE = 0.8


def alternate(nets):
    """Quiet nets between the others, then a supply and the clocks last, so that a clock's one
    neighbour is a supply."""
    nets = sorted(nets)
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


# netlist


def partners(nets):
    """{p net: n net, n net: p net} for every pair of names that differ only in a last p or n."""
    out = {}
    for net in nets:
        if net.endswith("p") and net[:-1] + "n" in nets:
            out[net] = net[:-1] + "n"
            out[net[:-1] + "n"] = net
    return out


# transistors


def draw_axis_device(cell, y, kind, finger, l, ng, right, gate):
    """A device between a p net and its n net, centred on the axis: its fingers are stacked, each
    with one strip on either side of the axis. Only the right strip is wired here; the mirrored
    half wires the left one. Returns (stubs, height)."""
    finger = snap(finger)
    l = snap(l)
    half = snap(l / 2 + 0.34)
    strip = snap(l / 2 + 0.19)
    stub = snap(strip + 0.53)
    stubs = []
    for k in range(ng):
        base = y + k * (finger + 0.61 + STACK_GAP)
        top = base + finger
        box(cell, "Activ", -half, base, half, top)
        box(cell, "GatPoly", -l / 2, base - 0.18, l / 2, top + 0.25)
        box(cell, "GatPoly", -0.2, top + 0.25, 0.2, top + 0.61)
        square(cell, "Cont", 0, top + 0.44, CUT)
        via(cell, 0, top + 0.44, 1, 3)
        for x in (-strip, strip):
            draw_strip(cell, x, base, finger)
        middle = base + finger / 2
        box(cell, "Metal1", strip - 0.08, middle - PAD / 2, stub + PAD / 2, middle + PAD / 2)
        via(cell, stub, middle, 1, 3)
        if kind == "p":
            box(cell, "pSD", -half - 0.18, base - 0.3, half + 0.18, top + 0.71)
        stubs += [(stub, middle, right), (0.0, top + 0.44, gate)]
    return stubs, ng * (finger + 0.61 + STACK_GAP) - STACK_GAP + 0.1


def draw_fingers(cell, x, base, up, kind, finger, l, ng):
    """Fingers for the DFC unit, with no wiring of their own: Activ from base, gate heads on the
    side away from it (above when up, below otherwise). Returns (strip x positions, last gate
    centre, head level as a distance from base)."""
    finger = snap(finger)
    l = snap(l)
    sign = 1 if up else -1

    def span(layer, x0, v0, x1, v1):
        box(cell, layer, x0, base + sign * v0, x1, base + sign * v1)

    pitch = l + DIFF_PITCH
    width = snap(ng * pitch + 0.3)
    span("Activ", x, 0, x + width, finger)
    centres = [x + 0.34 + i * pitch + l / 2 for i in range(ng)]
    for centre in centres:
        span("GatPoly", centre - l / 2, -0.18, centre + l / 2, finger + 0.25)
        square(cell, "Cont", centre, base + sign * (finger + 0.44), CUT)
    span("GatPoly", centres[0] - 0.2, finger + 0.25, centres[-1] + 0.2, finger + 0.61)
    span("Metal1", centres[0] - 0.15, finger + 0.29, centres[-1] + 0.15, finger + 0.59)
    strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
    for strip in strips:
        draw_strip(cell, strip, min(base, base + sign * finger), finger)
    if kind == "p":
        span("pSD", x - 0.18, -0.3, x + width + 0.18, finger + 0.71)
    return strips, centres[-1], finger + 0.44


def cap_tabs(y, l):
    """Heights of a cap's bottom-plate tab and top-plate tab."""
    return y + 0.4, y + l - 0.82


# the block


class Layout:
    def __init__(self, netlist):
        circuits = read_netlist(netlist)
        for name in ("ota", "ota_dfc_unit"):
            if name not in circuits:
                raise LayoutError(f"{netlist} has no subcircuit {name}")
        self.ota = circuits["ota"]
        self.unit = circuits["ota_dfc_unit"]
        nets = set(self.ota["ports"])
        for device in self.ota["devices"].values():
            nets.update(device["nodes"])
        self.partner = partners(nets)
        self.home = self.home_nets()

    def swap(self, net):
        return self.partner.get(net, net)

    def device(self, name):
        if name not in self.ota["devices"]:
            raise LayoutError(f"{name} is in the placement but not in the netlist")
        return self.ota["devices"][name]

    # mirror images

    def counterpart(self, name):
        """The device whose nets are the mirror images of this one's."""
        device = self.device(name)
        mirrored = [self.swap(net) for net in device["nodes"]]

        def matches(other):
            if other["model"] != device["model"] or other["params"] != device["params"]:
                return False
            nodes = other["nodes"]
            # source and drain may trade places
            exchanged = [nodes[2], nodes[1], nodes[0], nodes[3]] if other["model"] in MOS else None
            return nodes == mirrored or exchanged == mirrored

        found = [other for other, candidate in self.ota["devices"].items() if matches(candidate)]
        if name in found:
            return name
        if len(found) == 1:
            return found[0]
        for index, letter in enumerate(name):
            if letter in "NP":
                flipped = name[:index] + {"N": "P", "P": "N"}[letter] + name[index + 1:]
                if flipped in found:
                    return flipped
        raise LayoutError(f"{name} has no mirror image in the netlist")

    def home_nets(self):
        """Of every p and n pair, the net that the drawn half wires more often."""
        count = {}
        for row in ROWS:
            if row[0] == "unit":
                continue
            for entry in row[1].split():
                if entry.startswith("DUMMY:"):
                    continue
                for net in self.device(entry.partition(":")[0])["nodes"]:
                    count[net] = count.get(net, 0) + 1
        home = set()
        for net, other in self.partner.items():
            if count.get(net, 0) > count.get(other, 0):
                home.add(net)
        return home

    def place(self, name, index, parts):
        other = self.counterpart(name)
        if other == name:
            if parts % 2 or index == parts - 1 - index:
                raise LayoutError(f"{name} is its own mirror image: place it on the axis or in an even number of parts")
            self.placed += [(name, index, parts), (name, parts - 1 - index, parts)]
        else:
            self.placed += [(name, index, parts), (other, index, parts)]

    def blocks(self, text):
        """(kind, finger width, l, fingers, nets, bulk, entry) for every entry of a row."""
        out = []
        for entry in text.split():
            if entry.startswith("DUMMY:"):
                device = transistor(self.device(entry[6:]))
                tie = device["nets"]["b"]
                out.append((device["kind"], device["w"] / device["ng"], device["l"], 1,
                            {"s": tie, "d": tie, "g": tie}, tie, entry))
                continue
            name, _, part = entry.partition(":")
            device = transistor(self.device(name))
            index, parts = (int(k) for k in part.split("/")) if part else (0, 1)
            if device["ng"] % parts:
                raise LayoutError(f"{name} has {device['ng']} fingers, which do not split in {parts}")
            out.append((device["kind"], device["w"] / device["ng"], device["l"], device["ng"] // parts,
                        device["nets"], device["nets"]["b"], entry))
            self.place(name, index, parts)
        return out

    def axis_device(self, name):
        device = transistor(self.device(name))
        nets = device["nets"]
        if self.swap(nets["d"]) != nets["s"] or nets["d"] == nets["s"] \
                or self.swap(nets["g"]) != nets["g"] or self.swap(nets["b"]) != nets["b"]:
            raise LayoutError(f"{name} does not join a p net to its n net, so it cannot sit on the axis")
        right = nets["d"] if nets["d"] in self.home else nets["s"]
        self.placed.append((name, 0, 1))
        return device, right

    # rows of the half

    def transistor_row(self, kind, text, axis, x0, y):
        """Devices of one kind from x0 over their tie strips, the first strip from the axis. A
        row with more than one bulk net (a PMOS with its bulk on its source) is drawn in
        segments, each with its own strip and well. Returns the stubs and the top."""
        blocks = self.blocks(text)
        onaxis = [self.axis_device(name) for name in axis.split()]
        if {block[0] for block in blocks} | {device["kind"] for device, _ in onaxis} != {kind}:
            raise LayoutError(f"row {text!r}: one kind of device is drawn per row")
        segments = []
        for block in blocks:
            if not segments or segments[-1][0] != block[5]:
                segments.append((block[5], []))
            segments[-1][1].append(block)
        if any(device["nets"]["b"] != segments[0][0] for device, _ in onaxis):
            raise LayoutError(f"row {text!r}: an axis device must share the first bulk net")

        stubs = []
        base = y + TAP + TAP_GAP
        top = base
        for device, right in onaxis:
            found, height = draw_axis_device(self.half, base, kind, device["w"] / device["ng"], device["l"],
                                                device["ng"], right, device["nets"]["g"])
            stubs += found
            top = max(top, base + height)
        cursor = x0
        spans = []
        for bulk, members in segments:
            start = 0 if not spans else cursor - 0.3
            for _, finger, l, ng, nets, _, _ in members:
                right, found = draw_transistor(self.half, cursor, base, kind, finger, l, ng, nets)
                stubs += found
                top = max(top, base + transistor_height(finger))
                cursor = right + BLOCK_GAP
            spans.append((bulk, start, cursor + 0.3))
            cursor += SEGMENT_GAP
        # fingers too tall for one strip to reach their far end get a second strip above them
        levels = [y]
        if top - (y + TAP) > rules.TIE_REACH_UM - 2.0:
            levels.append(top + 0.3)
            top += 0.3 + TAP
        for bulk, start, end in spans:
            for level in levels:
                stub, middle = draw_tap(self.half, kind, start, end, level)
                stubs.append((stub, middle, bulk))
            if kind == "p":
                box(self.half, "NWell", start - 0.5 if start else 0, y - 0.5, end + 0.5, top + 0.5)
        return stubs, top + 0.5

    def caps(self, rows):
        """{name: (x from x0, y, w, l, plate net, bottom net)} of every capacitor. A cap that would
        meet the one below it is moved up, since their tabs share the side toward the spines."""
        out = {}
        above = None
        for name, row in CAPS:
            device = self.device(name)
            if device["model"] != "cap_cmim":
                raise LayoutError(f"{name} is not a MIM capacitor of the netlist")
            w = snap(parse_value(device["params"]["w"]) * 1e6)
            l = snap(parse_value(device["params"]["l"]) * 1e6)
            if l < 5:
                raise LayoutError(f"{name} is too short for its two tabs")
            y = rows[row]["y"] + 0.6
            if above is not None:
                y = max(y, above + 2.0)
            above = y + l
            plate, bottom = device["nodes"]
            out[name] = (CAP_INSET, snap(y), w, l, plate, bottom)
        return out

    def draw_caps(self, rows, x0, spine_x):
        """Each cap_cmim over the rows, its plates joined to the spines by a Metal5 tab (bottom
        plate) and by a TopMetal1 tab to a Metal5 island (top plate)."""
        for name, (inset, y, w, l, plate, bottom) in self.caps(rows).items():
            x = x0 + inset
            draw_mim(self.half, x, y, w, l)
            low, high = cap_tabs(y, l)
            box(self.half, "Metal5", spine_x[bottom] - PAD / 2, low - 0.5, x, low + 0.5)
            via(self.half, spine_x[bottom], low, 4, 5)
            box(self.half, "TopMetal1", spine_x[plate] - 0.7, high - 0.82, x, high + 0.82)
            box(self.half, "Metal5", spine_x[plate] - 0.7, high - 2.5, spine_x[plate] + 0.7, high + 0.7)
            square(self.half, "TopVia1", spine_x[plate], high, 0.42)
            via(self.half, spine_x[plate], high - 1.8, 4, 5)

    # DFC units

    def unit_plan(self, names):
        """The drawing of a row of units: device positions, bar and rail levels and the nets of
        every rail."""
        devices = self.unit["devices"]
        ports = self.unit["ports"]
        drawn = sorted(" ".join(UNIT_ROW.values()).split())
        if drawn != sorted(devices):
            raise LayoutError(f"the DFC unit has {' '.join(sorted(devices))}, and UNIT_ROW places {' '.join(drawn)}")
        mappings = []
        for name in names:
            instance = self.ota["devices"].get(name)
            if instance is None or instance["model"] != "ota_dfc_unit":
                raise LayoutError(f"{name} is not a DFC unit of the netlist")
            mappings.append(dict(zip(ports, instance["nodes"])))
            self.place(name, 0, 1)

        def net_of(local, mapping):
            return mapping[local] if local in mapping else None

        regions = {}
        for kind, up in (("n", True), ("p", False)):
            parts = [(name, transistor(devices[name])) for name in UNIT_ROW[kind].split()]
            if {part["kind"] for _, part in parts} != {kind} or len({part["nets"]["b"] for _, part in parts}) != 1:
                raise LayoutError(f"UNIT_ROW {kind}: one kind of device on one bulk net")
            supply = parts[0][1]["nets"]["b"]
            bars, gates = [], []
            for _, part in parts:
                for terminal in ("s", "d"):
                    net = part["nets"][terminal]
                    if net != supply and net not in bars:
                        bars.append(net)
                if part["nets"]["g"] not in gates:
                    gates.append(part["nets"]["g"])
            if supply in ports and len({mapping[supply] for mapping in mappings}) > 1:
                raise LayoutError(f"the units of one row must share their {supply} net")
            # A port that a strip meets runs through the row where every unit shares its net. The
            # nodes between device and switch are shared by the units of one enable group only:
            # each group's bar joins its own units, which must lie side by side.
            for net in bars:
                if net not in ports or len({mapping[net] for mapping in mappings}) == 1:
                    continue
                outer = [mapping[net] for mapping in mappings]
                for k, name in enumerate(outer):
                    if name in outer[:k] and outer[k - 1] != name:
                        raise LayoutError(f"the units on {name} are not side by side in their row")
            # one rail for each net that a gate meets in this row
            slots = []
            for net in gates:
                for mapping in mappings:
                    key = (net, net_of(net, mapping))
                    if key not in slots:
                        slots.append(key)
            fingers = [part["w"] / part["ng"] for _, part in parts]
            bar_level = {net: 0.2 + k * BAR_PITCH for k, net in enumerate(bars)}
            if bars and max(bar_level.values()) > min(fingers) - 0.2:
                raise LayoutError(f"the unit's {kind} fingers are too short for {len(bars)} bars")
            heads = max(fingers) + 0.44
            slot_level = {key: heads + SLOT_OFFSET + k * SLOT_PITCH for k, key in enumerate(slots)}
            depth = (max(slot_level.values()) if slots else heads) + 0.15
            positions, x = [], UNIT_EDGE
            for _, part in parts:
                positions.append(x)
                x += part["ng"] * (part["l"] + DIFF_PITCH) + 0.3 + UNIT_GAP
            regions[kind] = {"parts": parts, "up": up, "supply": supply, "bars": bar_level,
                             "slots": slot_level, "depth": depth, "positions": positions,
                             "width": x - UNIT_GAP + UNIT_EDGE, "fingers": fingers}

        n, p = regions["n"], regions["p"]
        n["base"] = TAP + UNIT_TAP_GAP
        p["base"] = snap(n["base"] + n["depth"] + 0.3 + p["depth"])
        width = snap(max(n["width"], p["width"]))
        well = (n["base"] + n["depth"] + p["base"] - p["depth"]) / 2
        tap = p["base"] + UNIT_TAP_GAP
        through = {net for net in ports if len({mapping[net] for mapping in mappings}) == 1}
        return {"regions": regions, "mappings": mappings, "width": width, "well": well, "tap": tap,
                "ports": ports, "through": through, "height": tap + TAP + 0.5, "cells": {}, "spans": {}}

    def unit_cell(self, plan, mapping):
        """One unit of a row, its gates tied to the rails of its own nets; drawn once a variant."""
        choice = []
        for kind in ("n", "p"):
            for _, part in plan["regions"][kind]["parts"]:
                gate = part["nets"]["g"]
                choice.append((gate, mapping.get(gate)))
        key = tuple(choice)
        if key in plan["cells"]:
            return plan["cells"][key]
        cell = self.library.new_cell(f"ota_dfc_unit_{len(self.library.cells)}")
        width = plan["width"]
        ports = plan["ports"]
        for kind in ("n", "p"):
            region = plan["regions"][kind]
            base, sign = region["base"], 1 if region["up"] else -1
            tie = TAP / 2 if region["up"] else plan["tap"] + TAP / 2
            spans = {}
            for (name, part), x in zip(region["parts"], region["positions"]):
                strips, head_x, head = draw_fingers(cell, x, base, region["up"], kind,
                                                       part["w"] / part["ng"], part["l"], part["ng"])
                for index, strip in enumerate(strips):
                    net = part["nets"]["s" if index % 2 == 0 else "d"]
                    if net == region["supply"]:
                        box(cell, "Metal1", strip - 0.08, base, strip + 0.08, tie)
                        continue
                    level = base + sign * region["bars"][net]
                    via(cell, strip, level, 1, 2)
                    spans.setdefault(net, []).append(strip)
                gate = part["nets"]["g"]
                level = base + sign * region["slots"][(gate, mapping.get(gate))]
                via(cell, head_x, base + sign * head, 1, 3)
                box(cell, "Metal3", head_x - PAD / 2, base + sign * head, head_x + PAD / 2, level)
                via(cell, head_x, level, 2, 3)
                spans.setdefault((gate, mapping.get(gate)), []).append(head_x)

            # rails: a port's runs through the row, a net of a group or of the unit alone joins
            # its own strips (unit_row joins a group's units)
            for net, v in region["bars"].items():
                if net in plan["through"]:
                    low, high = 0, width
                else:
                    low, high = min(spans[net]) - PAD / 2, max(spans[net]) + PAD / 2
                    plan["spans"][(kind, net)] = (low, high)
                box(cell, "Metal2", low, base + sign * v - PAD / 2, high, base + sign * v + PAD / 2)
            for key, v in region["slots"].items():
                low, high = (0, width) if key[0] in ports else (min(spans[key]) - PAD / 2, max(spans[key]) + PAD / 2)
                box(cell, "Metal2", low, base + sign * v - PAD / 2, high, base + sign * v + PAD / 2)
            if kind == "p":
                box(cell, "pSD", 0, base - sign * 0.3, width, base + sign * (max(region["fingers"]) + 0.71))
        plan["cells"][key] = cell
        return cell

    def unit_row(self, text, x0, y, shared=None):
        """DFC units side by side from x0 with their tie strips and well from the axis. A row that
        follows a unit row shares its upper tie strip, shared as (kind, bottom of the strip): over
        a p strip the row is drawn upside down. Returns the rails as (net, y, layer), the top and
        the strip that the next unit row may share."""
        names = text.split()
        plan = self.unit_plan(names)
        width, height, tap = plan["width"], plan["height"], plan["tap"]
        flip = shared is not None and shared[0] == "p"
        if shared is None:
            origin = y
        elif flip:
            origin = shared[1] - (height - tap - TAP)
        else:
            origin = shared[1]

        def at(v):
            return origin + height - v if flip else origin + v

        for k, mapping in enumerate(plan["mappings"]):
            cell = self.unit_cell(plan, mapping)
            x = x0 + k * width
            if flip:
                self.half.add(gdstk.Reference(cell, (x, origin + height), x_reflection=True))
            else:
                self.half.add(gdstk.Reference(cell, (x, origin)))
        end = x0 + len(names) * width
        first = plan["mappings"][0]
        rails = []
        n, p = plan["regions"]["n"], plan["regions"]["p"]
        _, middle = draw_tap(self.half, "n", 0, end + 0.3, min(at(0), at(TAP)), stub=False)
        rails.append((first[n["supply"]], middle, 1))
        _, middle = draw_tap(self.half, "p", 0, end + 0.3, min(at(tap), at(tap + TAP)), stub=False)
        rails.append((first[p["supply"]], middle, 1))
        box(self.half, "NWell", 0, at(plan["well"]), end + 0.8, at(height))
        for kind, region in (("n", n), ("p", p)):
            sign = 1 if region["up"] else -1
            for net, v in region["bars"].items():
                level = at(region["base"] + sign * v)
                if net in plan["through"]:
                    rails.append((first[net], level, 2))
                    continue
                if net not in plan["ports"]:
                    continue
                # a group's bar: joined from unit to unit, and kept to this row
                low, high = plan["spans"][(kind, net)]
                outer = [mapping[net] for mapping in plan["mappings"]]
                for k in range(len(outer) - 1):
                    if outer[k] == outer[k + 1]:
                        box(self.half, "Metal2", x0 + k * width + high - PAD, level - PAD / 2,
                            x0 + (k + 1) * width + low + PAD, level + PAD / 2)
                for name in set(outer):
                    if self.group_rows.setdefault(name, y) != y:
                        raise LayoutError(f"the units on {name} lie in more than one row")
            for (net, outer), v in region["slots"].items():
                if net in plan["ports"]:
                    rails.append((outer, at(region["base"] + sign * v), 2))
        following = ("n", origin + height - TAP) if flip else ("p", origin + tap)
        return rails, x0, origin + height, following

    # whole block

    def build(self, x0):
        """The half, drawn with its rows from x0. Returns each row's connections: tracks of a
        channel still to be drawn, or rails already drawn."""
        self.library = gdstk.Library("ota", unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell("ota")
        self.half = self.library.new_cell("ota_half")
        self.placed = []
        self.group_rows = {}
        rows = []
        y = 0.0
        shared = None
        for row in ROWS:
            kind, text = row[0], row[1]
            axis = row[2] if len(row) > 2 else ""
            if kind == "unit":
                if axis:
                    raise LayoutError("a unit row has no axis devices")
                rails, start, top, shared = self.unit_row(text, x0, y, shared)
                rows.append({"rails": rails, "start": start, "y": y})
                y = top + ROW_GAP
                continue
            shared = None
            if kind not in ("n", "p"):
                raise LayoutError(f"unknown row kind {kind}")
            stubs, top = self.transistor_row(kind, text, axis, x0, y)
            offsets, height = arrange({net for _, _, net in stubs})
            rows.append({"stubs": stubs, "y": y, "tracks": {net: top + offset for net, offset in offsets}})
            y = top + height + ROW_GAP
        for name, row in CAPS:
            if not 0 <= row < len(ROWS):
                raise LayoutError(f"{name} lies over row {row}, which does not exist")
            self.place(name, 0, 1)

        for name in self.ota["devices"]:
            parts = sorted((index, count) for entry, index, count in self.placed if entry == name)
            if not parts or parts != [(k, parts[0][1]) for k in range(parts[0][1])]:
                raise LayoutError(f"{name} is not placed exactly once: {parts}")
        return rows

    def levels(self, rows):
        """{net: [y of each track or rail]} over the rows."""
        out = {}
        for row in rows:
            for net, level in row["tracks"].items() if "tracks" in row else [(net, level) for net, level, _ in row["rails"]]:
                out.setdefault(net, []).append(level)
        return out

    def spines(self, rows):
        """Spine columns, their vertical reach and the Metal5 straps that join a net's two halves
        where the half holds both nets of a pair."""
        levels = self.levels(rows)
        counts = {}
        for row in rows:
            nets = set(row["tracks"]) if "tracks" in row else {net for net, _, _ in row["rails"]}
            for net in nets:
                counts[net] = counts.get(net, 0) + 1
        blocked = []
        for _, y, _, l, plate, bottom in self.caps(rows).values():
            low, high = cap_tabs(y, l)
            for net, level in ((bottom, low), (plate, high), (plate, high - 1.8)):
                levels.setdefault(net, []).append(level)
                counts[net] = counts.get(net, 0) + 2
            blocked += [(low - 2.5, low + 2.5), (high - 4.5, high + 2.7)]
        paired = {net for net in levels if self.swap(net) != net and self.swap(net) in levels}
        needed = {net for net in levels if counts[net] > 1 or net in paired}
        reach = {net: [min(levels[net]), max(levels[net])] for net in needed}

        # One strap for each net of a pair, between its spine here and its mirror's. The two
        # straps of a pair lie side by side over the device band of a transistor row, where no
        # track runs under the spines, and other pairs keep PAIR_GAP away: a track or a strap
        # beside only one of the two would couple unequally into p and n.
        bands = [(row["y"] + TAP + 0.6, min(row["tracks"].values()) - 1.2) for row in rows if "tracks" in row]
        straps = []
        taken = []

        def clear(level):
            pair = (level, level + STRAP_PITCH)
            return any(start <= level and level + STRAP_PITCH <= end for start, end in bands) and \
                all(abs(y - used) >= PAIR_GAP for y in pair for used in taken) and \
                not any(start - STRAP / 2 < y < end + STRAP / 2 for y in pair for start, end in blocked)

        candidates = [start + k * STRAP_PITCH / 4 for start, end in bands for k in range(int((end - start) * 4) + 1)]
        for net in sorted(net for net in paired if net.endswith("p")):
            other = self.swap(net)
            low = max(reach[net][0], reach[other][0])
            high = min(reach[net][1], reach[other][1])
            middle = (low + high) / 2
            free = [level for level in candidates if clear(level)]
            if not free:
                raise LayoutError(f"no room for the straps of {net} and {other}")
            level = min(free, key=lambda level: (not low <= level <= high, abs(level - middle)))
            for end, y in ((net, level), (other, level + STRAP_PITCH)):
                taken.append(y)
                for spine in (end, self.swap(end)):
                    reach[spine] = [min(reach[spine][0], y), max(reach[spine][1], y)]
                straps.append((end, self.swap(end), y))

        # nets whose reaches do not overlap share a column
        column, last = {}, []
        for net in sorted(needed, key=lambda net: (reach[net][0], net)):
            for index, high in enumerate(last):
                if reach[net][0] > high + 2.0:
                    column[net] = index
                    last[index] = reach[net][1]
                    break
            else:
                column[net] = len(last)
                last.append(reach[net][1])
        return column, reach, straps, len(last)

    def draw(self):
        trial = self.build(LANE + 1.0)
        _, _, _, columns = self.spines(trial)
        x0 = snap(LANE + 0.5 + columns * SPINE_PITCH + 0.8)
        rows = self.build(x0)
        column, reach, straps, _ = self.spines(rows)
        spine_x = {net: snap(LANE + 0.5 + index * SPINE_PITCH) for net, index in column.items()}

        self.wires = {net: (x, (low + high) / 2, 4) for net, x in spine_x.items() for low, high in [reach[net]]}
        for row in rows:
            if "tracks" in row:
                self.channel(row, spine_x)
                continue
            for net, level, layer in row["rails"]:
                left = 0 if self.swap(net) == net else spine_x.get(net, row["start"])
                metal = f"Metal{layer}"
                box(self.half, metal, left - PAD / 2 if left else 0, level - PAD / 2, row["start"] + PAD, level + PAD / 2)
                if net in spine_x:
                    via(self.half, spine_x[net], level, layer, 4)
                self.wires.setdefault(net, (row["start"], level, layer))
        for net, (low, high) in reach.items():
            half = 0.3 if net in SUPPLIES else PAD / 2
            box(self.half, "Metal4", spine_x[net] - half, low - 0.25, spine_x[net] + half, high + 0.25)
        self.draw_caps(rows, x0, spine_x)

        # the half and its mirror image
        self.top.add(gdstk.Reference(self.half, (0, 0)))
        self.top.add(gdstk.Reference(self.half, (0, 0), rotation=3.141592653589793, x_reflection=True))

        # straps across the axis, on Metal5 over the spines
        for net, other, level in straps:
            right, left = spine_x[net], -spine_x[other]
            box(self.top, "Metal5", left - PAD / 2, level - STRAP / 2, right + PAD / 2, level + STRAP / 2)
            for x in (left, right):
                via(self.top, x, level, 4, 5)

        # a port is labelled on its spine, or on its one track where it has none
        for port in self.ota["ports"]:
            if port in self.wires:
                x, y, layer = self.wires[port]
            elif self.swap(port) in self.wires:
                x, y, layer = self.wires[self.swap(port)]
                x = -x
            else:
                raise LayoutError(f"the port {port} has no wire")
            self.top.add(gdstk.Label(port, (x, y), layer=LAYER[f"Metal{layer}"][0], texttype=TEXT))
        return self.library

    def channel(self, row, spine_x):
        """Metal2 tracks over a row; each stub rises to its net's track. A net of both halves runs
        to the axis and meets its mirror image there."""
        stubs = row["stubs"]
        for net, level in row["tracks"].items():
            half = (SUPPLY_TRACK if net in SUPPLIES else TRACK) / 2
            xs = [sx for sx, _, n in stubs if n == net]
            if net in spine_x:
                xs.append(spine_x[net])
            left = 0 if self.swap(net) == net else min(xs) - PAD / 2
            box(self.half, "Metal2", left, level - half, max(xs) + PAD / 2, level + half)
            if net in spine_x:
                via(self.half, spine_x[net], level, 2, 4)
            self.wires.setdefault(net, (max(xs), level, 2))
        for sx, sy, net in stubs:
            level = row["tracks"][net]
            box(self.half, "Metal3", sx - PAD / 2, sy, sx + PAD / 2, level)
            via(self.half, sx, level, 2, 3)


def main():
    return script_main(Layout, "ota")


if __name__ == "__main__":
    sys.exit(main())
