"""Sampling capacitors and summing-node resets (gdstk), sized from circuits/fa_caps.spice and drawn
as two mirror-image halves, checked against LU.b and wide-metal spacing."""

import sys
from pathlib import Path

import gdstk

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout.draw import mirror, script_main
from layout.draw import (LAYER, MOS, PAD, TAP, TEXT, LayoutError, box, draw_mim, draw_tap, draw_transistor,
                         measure, parse_value, read_netlist, snap, square, transistor, via)

ROOT = Path(__file__).resolve().parent.parent

# The p half is drawn right of the axis x = 0 and placed again mirrored as the n half. From the
# bottom: the capacitor, its top-plate via stack, the reset device, the n-well tie on vcmi and
# the substrate tie. The reset's summing-node strips are brought out on its lower bar and its
# gate on top, so the vcmi bar lies between them. p1ab meets a summing-node wire only inside the
# device, where its gate bar passes over the ends of the strips.
# The gate bar, both tie strips and the n-well cross the axis and meet their mirror images.

# distances (um)
CAP_INSET = 1.5
RESET_INSET = 1.0
PLATE_GAP = 1.0
ISLAND_GAP = 0.5
WELL_TIE_GAP = 1.2
WELL_MARGIN = 0.5
SUBSTRATE_GAP = 1.0

# top-plate tab of TopMetal1 and the Metal5 island under its TopVia1
TAB = 1.64
ISLAND = 1.4
TOP_VIA = 0.42
VIA4_RISE = 1.8


class Layout:
    def __init__(self, netlist):
        circuits = read_netlist(netlist)
        if "fa_caps" not in circuits:
            raise LayoutError(f"{netlist} has no subcircuit fa_caps")
        self.ports = circuits["fa_caps"]["ports"]
        self.devices = circuits["fa_caps"]["devices"]
        self.capacitor, self.reset = self.half_devices()

    def half_devices(self):
        """The p half's capacitor and reset device, each checked against its n mirror image."""
        capacitors = {name: device for name, device in self.devices.items() if device["model"] == "cap_cmim"}
        resets = {name: device for name, device in self.devices.items() if device["model"] in MOS}
        others = set(self.devices) - set(capacitors) - set(resets)
        if others:
            raise LayoutError(f"fa_caps holds {' '.join(sorted(others))}, which this script does not draw")
        if len(capacitors) != 2 or len(resets) != 2:
            raise LayoutError(f"fa_caps has {len(capacitors)} cap_cmim and {len(resets)} transistors, not two of each")

        def side(devices, net):
            # a capacitor on either plate, a transistor on its drain or source
            found = [name for name, device in devices.items()
                     if net in (device["nodes"] if device["model"] == "cap_cmim" else device["nodes"][:3:2])]
            if len(found) != 1:
                raise LayoutError(f"{len(found)} devices of one kind meet {net}, not one")
            return found[0]

        summing = [name for name in self.ports if name.startswith("sum") and name.endswith("p")]
        if len(summing) != 1 or mirror(summing[0]) not in self.ports:
            raise LayoutError("fa_caps needs one pair of summing-node ports, such as sump and sumn")
        placed = []
        for net in (summing[0], mirror(summing[0])):
            capacitor = side(capacitors, net)
            if capacitors[capacitor]["nodes"][0] != net:
                raise LayoutError(f"{capacitor} has its bottom plate on the summing node {net}")
            placed += [capacitor, side(resets, net)]
        if len(set(placed)) != 4:
            raise LayoutError("a device serves both summing nodes")

        capacitor, reset, other_capacitor, other_reset = placed
        for name, other, devices in ((capacitor, other_capacitor, capacitors), (reset, other_reset, resets)):
            one, two = devices[name], devices[other]
            nodes = [mirror(net) for net in one["nodes"]]
            exchanged = [nodes[2], nodes[1], nodes[0], nodes[3]] if len(nodes) == 4 else None
            if one["params"] != two["params"] or two["nodes"] not in (nodes, exchanged):
                raise LayoutError(f"{name} and {other} are not mirror images")

        device = transistor(resets[reset])
        nets = device["nets"]
        if nets["s"] == summing[0]:
            nets["s"], nets["d"] = nets["d"], nets["s"]
        if device["kind"] != "p" or nets["s"] != nets["b"]:
            raise LayoutError(f"{reset} must be a PMOS whose well is its source net")
        params = capacitors[capacitor]["params"]
        try:
            w = snap(parse_value(params["w"]) * 1e6)
            l = snap(parse_value(params["l"]) * 1e6)
        except KeyError as missing:
            raise LayoutError(f"{capacitor} has no {missing}") from None
        plates = capacitors[capacitor]["nodes"]
        return {"w": w, "l": l, "top": plates[0], "bottom": plates[1]}, device

    def draw(self):
        library = gdstk.Library("fa_caps", unit=1e-6, precision=1e-9)
        top = library.new_cell("fa_caps")
        half = library.new_cell("fa_caps_half")
        capacitor, reset = self.capacitor, self.reset
        nets = reset["nets"]
        w, l = capacitor["w"], capacitor["l"]

        # capacitor
        draw_mim(half, CAP_INSET, 0, w, l)

        # reset device, its summing-node bar low and its gate bar on top
        finger = snap(reset["w"] / reset["ng"])
        width = snap(reset["ng"] * (reset["l"] + 0.38) + 0.3)
        summing_x = snap(RESET_INSET + width + 0.55)
        if summing_x - TAB / 2 < CAP_INSET or summing_x + TAB / 2 > CAP_INSET + w:
            raise LayoutError("the top-plate tab does not land on the capacitor")
        top_via = snap(l + 0.6 + PLATE_GAP + 0.7)
        via4 = snap(top_via + VIA4_RISE)
        island_top = via4 + 0.7
        base = snap(island_top + ISLAND_GAP + 0.5)
        _, stubs = draw_transistor(half, RESET_INSET, base, "p", finger, reset["l"], reset["ng"],
                                   {"s": nets["d"], "d": nets["s"], "g": nets["g"]})
        stub = {net: (x, y) for x, y, net in stubs}
        gate_x, gate_y = stub[nets["g"]]
        box(half, "Metal1", 0, gate_y - 0.15, RESET_INSET + 0.34 + reset["l"] / 2, gate_y + 0.15)
        # the gate crosses the axis on Metal1, so its stub pad is grown to the Metal3 minimum area
        box(half, "Metal3", gate_x - PAD / 2, gate_y - 0.25, gate_x + PAD / 2, gate_y + 0.25)

        # summing node: Metal3 down to the stack, TopVia1 and a TopMetal1 tab to the top plate
        x, y = stub[nets["d"]]
        if abs(x - summing_x) > 1e-6:
            raise LayoutError("the reset device's summing-node stub moved")
        box(half, "Metal3", x - PAD / 2, via4, x + PAD / 2, y)
        via(half, x, via4, 3, 5)
        box(half, "Metal5", x - ISLAND / 2, top_via - 0.7, x + ISLAND / 2, island_top)
        square(half, "TopVia1", x, top_via, TOP_VIA)
        box(half, "TopMetal1", x - TAB / 2, l, x + TAB / 2, top_via + TAB / 2)

        # n-well tie on the source net, joined to the source stub
        source_x, source_y = stub[nets["s"]]
        well_tie = snap(base + finger + WELL_TIE_GAP)
        tie_x, tie_y = draw_tap(half, "p", 0, source_x + 0.3, well_tie)
        box(half, "Metal3", source_x - PAD / 2, source_y, source_x + PAD / 2, tie_y)
        right = max(RESET_INSET + width, source_x + 0.3)
        well_top = well_tie + TAP + WELL_MARGIN
        box(half, "NWell", 0, base - WELL_MARGIN, right + WELL_MARGIN, well_top)

        # substrate tie
        _, substrate_y = draw_tap(half, "n", 0, source_x + 0.3, snap(well_top + SUBSTRATE_GAP), stub=False)

        # the half and its mirror image
        top.add(gdstk.Reference(half, (0, 0)))
        top.add(gdstk.Reference(half, (0, 0), rotation=3.141592653589793, x_reflection=True))

        # pins: the shared nets on the axis, each side's own on its half
        shared = {nets["g"]: (0, gate_y, 1), nets["s"]: (0, tie_y, 1)}
        ground = [port for port in self.ports if port not in (*shared, capacitor["top"], capacitor["bottom"],
                                                                mirror(capacitor["top"]), mirror(capacitor["bottom"]))]
        if len(ground) != 1:
            raise LayoutError(f"fa_caps has the ports {' '.join(self.ports)}: one substrate port is drawn")
        shared[ground[0]] = (0, substrate_y, 1)
        pins = dict(shared)
        for sign, flip in ((1, lambda net: net), (-1, mirror)):
            pins[flip(capacitor["top"])] = (sign * summing_x, (via4 + y) / 2, 3)
            pins[flip(capacitor["bottom"])] = (sign * (CAP_INSET + w + 0.3), l / 2, 5)
        for port in self.ports:
            if port not in pins:
                raise LayoutError(f"the port {port} has no wire")
            px, py, level = pins[port]
            top.add(gdstk.Label(port, (px, py), layer=LAYER[f"Metal{level}"][0], texttype=TEXT))
        return library


def main():
    return script_main(Layout, "fa_caps")


if __name__ == "__main__":
    sys.exit(main())
