"""Bootstrapped switch layout (gdstk), sized from circuits/bootsw.spice and checked against LU.b and
wide-metal spacing."""

import sys
from pathlib import Path

import gdstk

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout import rules
from layout.draw import script_main
from layout.draw import (LAYER, PAD, TAP, TEXT, LayoutError, box, draw_mim, draw_tap, draw_transistor,
                         measure, parse_value, read_netlist, snap, square, transistor, transistor_height, via)

ROOT = Path(__file__).resolve().parent.parent

# The NMOS row lies under the channel and the PMOS row over it, each with its tie strip on its outer
# side. The main switch comes first, at the left end, and the devices on its gate follow it in both
# rows, so the gate net stays short. PMOS on another bulk net get a well of their own.
ROWS = [
    ("n", "XMS XMI XMK XMF XMN XKN XMB XRN"),
    ("p", "XMC XMT XMP XKQ XKP XRP"),
]
CAPACITOR = "XCB"

# Devices drawn with source and drain exchanged. XMP brings the boosted net nearer the channel.
# The stubs run source, drain, gate from the device, so on the devices driven by ph the drain stub
# would run beside the gate stub up to the channel. Swapped, the stub of the supply or the bottom
# plate lies between them and shields the drain, which ph would otherwise kick past a rail.
SWAPPED = ("XMP", "XMN", "XRN", "XRP")

# drawing grid and a few distances (um)
TRACK = 0.3
SUPPLY_TRACK = 0.8
TRACK_SPACE = 0.35
BLOCK_GAP = 0.9
SEGMENT_GAP = 3.5
TAP_GAP = 0.8
CHANNEL_GAP = 1.0
UPPER_GAP = 1.0
UPPER_TAP_GAP = 0.8
# a narrow finger's source bar lies this far beyond its device
NARROW_REACH = 0.6
SLIDE = 0.05
# a track that meets one stub still holds the minimum Metal2 area
MIN_TRACK = 0.5
SUPPLIES = ("vdd", "vss")

# Metal3 lines keep this far apart, centre to centre, from a pad on another net
CLEAR = PAD + 0.21

# capacitor tabs: via stacks left of the rows, then the Metal5 plate over the rows
BOTTOM_STACK = -1.0
PLATE_STACK = -3.5
# half the least width of TopMetal1
TOP_TAB = 0.82
ISLAND = 0.7


class Layout:
    def __init__(self, netlist):
        circuits = read_netlist(netlist)
        if "bootsw" not in circuits:
            raise LayoutError(f"{netlist} has no subcircuit bootsw")
        self.circuit = circuits["bootsw"]
        self.library = gdstk.Library("bootsw", unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell("bootsw")

    def device(self, name):
        if name not in self.circuit["devices"]:
            raise LayoutError(f"{name} is in the placement but not in the netlist")
        return self.circuit["devices"][name]

    def placement(self):
        """{row kind: [(name, transistor)]}, with every device of the netlist placed exactly once."""
        rows = {}
        placed = [CAPACITOR]
        for kind, text in ROWS:
            rows[kind] = []
            for name in text.split():
                part = transistor(self.device(name))
                if part["kind"] != kind:
                    raise LayoutError(f"{name} is not a {kind}MOS, so it cannot sit in the {kind} row")
                rows[kind].append((name, part))
                placed.append(name)
        if self.device(CAPACITOR)["model"] != "cap_cmim":
            raise LayoutError(f"{CAPACITOR} is not a MIM capacitor")
        if sorted(placed) != sorted(self.circuit["devices"]):
            missing = set(self.circuit["devices"]) ^ set(placed)
            raise LayoutError(f"placed and netlist devices differ: {' '.join(sorted(missing))}")
        return rows

    def nets(self, name, part):
        """The device's nets, source and drain exchanged where SWAPPED asks for it."""
        nets = dict(part["nets"])
        if name in SWAPPED:
            nets["s"], nets["d"] = nets["d"], nets["s"]
        return nets

    def tracks(self, rows):
        """Channel tracks from the bottom: nets of the NMOS row low, of the PMOS row high, so that
        few stubs cross the channel. Returns {net: offset of the middle} and the height."""
        weight = {}
        for kind, sign in (("n", -1), ("p", 1)):
            for _, part in rows[kind]:
                for net in part["nets"].values():
                    weight[net] = weight.get(net, 0) + sign
        for net, sign in (("vss", -1), ("vdd", 1)):
            weight[net] = weight.get(net, 0) + 10 * sign
        for net in self.device(CAPACITOR)["nodes"]:
            weight.setdefault(net, 0)
        order = sorted(weight, key=lambda net: (weight[net], net))
        offsets, level = {}, 0.0
        for net in order:
            width = SUPPLY_TRACK if net in SUPPLIES else TRACK
            offsets[net] = level + width / 2
            level += width + TRACK_SPACE
        return offsets, level - TRACK_SPACE

    def draw(self):
        rows = self.placement()
        offsets, channel_height = self.tracks(rows)
        cell = self.top
        stubs = []

        # NMOS row over its substrate ties, the devices' tops in line under the channel, so that
        # every gate stub lies next to it
        heights = [transistor_height(part["w"] / part["ng"]) for _, part in rows["n"]]
        top = TAP + TAP_GAP + max(heights)
        if top - TAP > rules.TIE_REACH_UM - 2.0:
            raise LayoutError("the NMOS fingers are too tall for one tie strip")
        cursor = 0.0
        for (name, part), height in zip(rows["n"], heights):
            right, found = draw_transistor(cell, cursor, top - height, "n", part["w"] / part["ng"], part["l"],
                                           part["ng"], self.nets(name, part))
            stubs += [(x, y, net, name) for x, y, net in found]
            cursor = right + BLOCK_GAP
        buses = {part["nets"]["b"] for _, part in rows["n"]}
        if len(buses) != 1:
            raise LayoutError(f"the NMOS share one bulk net, not {' '.join(sorted(buses))}")
        bulk = buses.pop()
        stub, middle = draw_tap(cell, "n", -0.3, cursor + 0.3, 0.0)
        stubs.append((stub, middle, bulk, None))

        channel = top + CHANNEL_GAP
        level = {net: channel + offset for net, offset in offsets.items()}

        # Metal3 from each NMOS stub up to its track
        rising = []
        for x, y, net, _ in stubs:
            box(cell, "Metal3", x - PAD / 2, y, x + PAD / 2, level[net])
            via(cell, x, level[net], 2, 3)
            rising.append((x, level[net]))

        def clear(x, net):
            """True where a Metal4 drop to the track of net can land at x: its Metal3 pad must
            keep off every NMOS stub that rises past it."""
            reach = level[net] - 0.25 - 0.21 - PAD / 2
            return all(abs(x - other) >= CLEAR for other, high in rising if high >= reach)

        # PMOS row over the channel, drawn upside down with the gates toward it. Each bulk net has
        # a segment and well of its own, and each device is slid along until its drops land clear
        # of the NMOS stubs.
        upper = snap(channel + channel_height + UPPER_GAP)
        heights = {name: transistor_height(part["w"] / part["ng"]) for name, part in rows["p"]}
        tie_level = snap(upper + max(heights.values()) + NARROW_REACH + UPPER_TAP_GAP)
        segments = []
        for name, part in rows["p"]:
            if not segments or segments[-1][0] != part["nets"]["b"]:
                segments.append((part["nets"]["b"], []))
            segments[-1][1].append((name, part))
        cursor = 0.0
        upper_stubs = []
        for bulk, members in segments:
            start = cursor - 0.3
            for name, part in members:
                finger = part["w"] / part["ng"]
                mirror = upper + heights[name]
                while True:
                    device = gdstk.Cell(f"bootsw_{name.lower()}")
                    right, found = draw_transistor(device, cursor, 0.0, "p", finger, part["l"], part["ng"],
                                                   self.nets(name, part))
                    found = [(x, mirror - y, net) for x, y, net in found]
                    if all(clear(x, net) for x, _, net in found):
                        break
                    cursor = snap(cursor + SLIDE)
                self.library.add(device)
                cell.add(gdstk.Reference(device, (0, mirror), x_reflection=True))
                upper_stubs += found
                cursor = right + BLOCK_GAP
            while not clear(cursor, bulk):
                cursor = snap(cursor + SLIDE)
            end = cursor + 0.3
            stub, middle = draw_tap(cell, "p", start, end, tie_level)
            upper_stubs.append((stub, middle, bulk))
            box(cell, "NWell", start - 0.5, upper - 0.5, end + 0.5, tie_level + TAP + 0.5)
            cursor = end + SEGMENT_GAP

        # Metal4 from each PMOS stub down to its track
        # The stack from Metal2 gives the Metal3 pad the minimum area that a lone cut's pad lacks.
        for x, y, net in upper_stubs:
            via(cell, x, y, 2, 4)
            box(cell, "Metal4", x - PAD / 2, level[net], x + PAD / 2, y)
            via(cell, x, level[net], 2, 4)
            stubs.append((x, y, net, None))

        # Bootstrap capacitor over the rows, centred between its two tracks. Each plate's tab runs
        # to a stack left of the rows, and turns toward its track there when the plate is too
        # short to reach it straight.
        device = self.device(CAPACITOR)
        plate, bottom = device["nodes"]
        w = snap(parse_value(device["params"]["w"]) * 1e6)
        l = snap(parse_value(device["params"]["l"]) * 1e6)
        if min(w, l) < 2 * TOP_TAB:
            raise LayoutError(f"{CAPACITOR} is too small for its TopMetal1 tab")
        tab = level[plate] + 1.8
        y = snap((level[bottom] + tab - l) / 2)
        x = 0.6
        draw_mim(cell, x, y, w, l)

        low = snap(min(max(level[bottom], y + 0.5), y + l - 0.5))
        box(cell, "Metal5", BOTTOM_STACK - 0.5, min(low, level[bottom]) - 0.5,
            BOTTOM_STACK + 0.5, max(low, level[bottom]) + 0.5)
        box(cell, "Metal5", BOTTOM_STACK, low - 0.5, x, low + 0.5)
        via(cell, BOTTOM_STACK, level[bottom], 2, 5)

        high = snap(min(max(tab, y + TOP_TAB), y + l - TOP_TAB))
        box(cell, "TopMetal1", PLATE_STACK - TOP_TAB, min(high, tab) - TOP_TAB,
            PLATE_STACK + TOP_TAB, max(high, tab) + TOP_TAB)
        box(cell, "TopMetal1", PLATE_STACK, high - TOP_TAB, x, high + TOP_TAB)
        box(cell, "Metal5", PLATE_STACK - ISLAND, tab - 2.5, PLATE_STACK + ISLAND, tab + 0.7)
        square(cell, "TopVia1", PLATE_STACK, tab, 0.42)
        via(cell, PLATE_STACK, level[plate], 2, 5)
        stubs += [(BOTTOM_STACK, level[bottom], bottom, None), (PLATE_STACK, level[plate], plate, None)]

        # the tracks, each from its first stub to its last
        ends = {}
        for x, _, net, _ in stubs:
            low, high = ends.get(net, (x, x))
            ends[net] = (min(low, x), max(high, x))
        for net, (low, high) in ends.items():
            half = (SUPPLY_TRACK if net in SUPPLIES else TRACK) / 2
            high = max(high, low + MIN_TRACK)
            box(cell, "Metal2", low - PAD / 2, level[net] - half, high + PAD / 2, level[net] + half)

        # ports: in and out on the main switch's own stubs, the rest at the left end of their tracks
        main = ROWS[0][1].split()[0]
        for port in self.circuit["ports"]:
            found = [(x, y) for x, y, net, name in stubs if net == port and name == main]
            if found and port not in SUPPLIES:
                self.top.add(gdstk.Label(port, found[0], layer=LAYER["Metal3"][0], texttype=TEXT))
            elif port in ends:
                self.top.add(gdstk.Label(port, (ends[port][0], level[port]), layer=LAYER["Metal2"][0], texttype=TEXT))
            else:
                raise LayoutError(f"the port {port} has no wire")
        return self.library


def main():
    return script_main(Layout, "bootsw")


if __name__ == "__main__":
    sys.exit(main())
