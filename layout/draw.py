"""Drawing primitives shared by the layout scripts: SG13G2 layers, rectangles on a 5 nm grid,
stacked vias, transistors, MIM capacitors and tie strips, a reader for the circuits' netlists,
and the two rules that the scripts measure on their own shapes (LU.b and wide-metal spacing)."""

import argparse
import re
import sys
from pathlib import Path

import gdstk

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout import rules

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "MIM": (36, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Vmim": (129, 0), "TopMetal2": (134, 0),
}
TEXT = 25
GRID = 0.005
PAD = 0.3
VIA = 0.19
CUT = 0.16
CUT_PITCH = 0.34
DIFF_PITCH = 0.38
STUB_PITCH = 0.65
NARROW_SPACE = 0.21
TAP = 1.0
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
class LayoutError(RuntimeError):
    """The netlist or the placement table cannot be drawn."""


def mirror(net):
    """The n net of a p net and the other way round; a net without the suffix is shared."""
    if net.endswith("p"):
        return net[:-1] + "n"
    if net.endswith("n"):
        return net[:-1] + "p"
    return net


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))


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


def draw_transistor(cell, x, y, kind, finger, l, ng, nets):
    """A transistor with its gate, source and drain brought out as Metal3 stubs to its right.
    Returns (right edge, stubs as (x, y, net))."""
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
    strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
    for strip in strips:
        draw_strip(cell, strip, y, finger)

    # Metal2 bars: source low, drain high
    low, high = y + 0.2, y + finger - 0.2
    if high - low < PAD + NARROW_SPACE:
        # Both bars do not fit over a narrow finger, so the source bar runs under the active and
        # its strips reach down to it.
        low, high = y - 0.45, y + finger / 2
        for strip in strips[0::2]:
            box(cell, "Metal1", strip - 0.08, low, strip + 0.08, y)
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
    stubs = [(stub["s"], low, nets["s"]), (stub["d"], high, nets["d"]), (stub["g"], gate, nets["g"])]
    return stub["g"] + PAD / 2, stubs


def draw_strip(cell, x, y, finger):
    """A source or drain strip: Metal1 over a column of contacts."""
    count = int((finger - 0.30) / CUT_PITCH + 1e-6) + 1
    start = y + (finger - ((count - 1) * CUT_PITCH + CUT)) / 2 + CUT / 2
    box(cell, "Metal1", x - 0.08, y, x + 0.08, y + finger)
    for k in range(count):
        square(cell, "Cont", x, start + k * CUT_PITCH, CUT)


def transistor_height(finger):
    return snap(finger) + 0.71


def draw_mim(cell, x, y, w, l):
    """A cap_cmim: MIM under its TopMetal1 plate, on a Metal5 bottom plate, with its Vmim array."""
    box(cell, "MIM", x, y, x + w, y + l)
    box(cell, "Metal5", x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6)
    box(cell, "TopMetal1", x - 0.02, y - 0.02, x + w + 0.02, y + l + 0.02)
    for i in range(int((w - 0.8 - 0.42) / 1.26 + 1e-6) + 1):
        for j in range(int((l - 0.8 - 0.42) / 1.26 + 1e-6) + 1):
            box(cell, "Vmim", x + 0.4 + i * 1.26, y + 0.4 + j * 1.26, x + 0.82 + i * 1.26, y + 0.82 + j * 1.26)


def draw_tap(cell, kind, x0, x1, y, stub=True):
    """A tie strip along a row, Metal1 over one row of contacts; returns the stub position. A
    strip that starts on the axis meets its mirror image there."""
    box(cell, "Activ", x0, y, x1, y + TAP)
    if kind == "n":
        box(cell, "pSD", x0 - 0.1, y - 0.1, x1 + 0.1, y + TAP + 0.1)
    middle = y + TAP / 2
    box(cell, "Metal1", x0 if x0 == 0 else x0 + 0.05, middle - 0.15, x1 - 0.05, middle + 0.15)
    count = int((x1 - x0 - 0.46) / 0.5) + 1
    for k in range(count):
        square(cell, "Cont", x0 + 0.15 + CUT / 2 + k * 0.5, middle, CUT)
    if not stub:
        return None, middle
    position = x1 - 0.3
    via(cell, position, middle, 1, 3)
    return position, middle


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
    outside = [r for r in nplus if gdstk.boolean([gdstk.rectangle(r[:2], r[2:])], well_polygons, "not")]
    if not outside:
        # a block of PMOS alone: its only N+ is the well ties
        print(f"LU.b: {len(nplus)} N+ shapes, every one in a well, {len(ties)} ties")
    else:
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


def script_main(layout, cell):
    """A layout script's command: draw the cell from its netlist, write the GDS, measure its rules
    and remove the GDS on a violation, so that a failed drawing never meets signoff."""
    root = Path(__file__).resolve().parent.parent
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(root / "circuits" / f"{cell}.spice"))
    parser.add_argument("--out", default=str(root / "build" / "gds" / f"{cell}.gds"))
    options = parser.parse_args()

    library = layout(options.netlist).draw()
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
