"""Two SG13G2 rules measured on the layout script's own rectangles: LU.b and the wide-metal spacing."""

import math

import gdstk

TIE_REACH_UM = 20.0

# layer: (width above which a line is wide, run above which the space counts, space), then the
# same for lines whose width and run both pass 10 um
WIDE_SPACING = {
    "Metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    "Metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "TopMetal2": [(5.0, 50.0, 5.0)],
}
BUCKET_UM = 10.0


class RuleError(RuntimeError):
    """The shapes could not be measured."""


def _checked(rectangles, what):
    if not isinstance(rectangles, (list, tuple)):
        raise RuleError(f"{what}: not a list of rectangles")
    out = []
    for rectangle in rectangles:
        try:
            x0, y0, x1, y1 = (float(value) for value in rectangle)
        except (TypeError, ValueError):
            raise RuleError(f"{what}: {rectangle!r} is not a rectangle") from None
        if not all(math.isfinite(value) for value in (x0, y0, x1, y1)) or x1 <= x0 or y1 <= y0:
            raise RuleError(f"{what}: {rectangle!r} is not a rectangle")
        out.append((x0, y0, x1, y1))
    return out


def _polygons(rectangles):
    return [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in rectangles]


def _area(polygons):
    return sum(polygon.area() for polygon in polygons)


def tie_distance(nplus, ties, well=(), reach=TIE_REACH_UM):
    """LU.b over every point: the parts of the N+ rectangles outside the well rectangles that lie
    farther than reach from every tie outside the well. Returns the uncovered area in um2 and,
    for the report, the largest distance from a corner of the N+ area to its nearest tie."""
    nplus = _checked(nplus, "N+")
    ties = _checked(ties, "ties")
    well = _checked(list(well), "well")
    if not nplus:
        raise RuleError("N+: no shapes to measure")

    area = gdstk.boolean(_polygons(nplus), _polygons(well), "not") if well else _polygons(nplus)
    area = gdstk.boolean(area, [], "or")
    if not area:
        raise RuleError("N+: every shape lies in the well")
    if well:
        ties = [tie for tie in ties if gdstk.boolean(_polygons([tie]), _polygons(well), "not")]
    tie_area = gdstk.boolean(_polygons(ties), _polygons(well), "not") if ties and well else _polygons(ties)

    # The round offset is drawn with chords inside its arcs, so it never covers a point that lies
    # farther than reach; an uncovered sliver a chord's depth wide is reported, never missed.
    covered = gdstk.offset(tie_area, reach, join="round", tolerance=0.002) if tie_area else []
    uncovered = gdstk.boolean(area, covered, "not") if covered else area
    farthest = 0.0
    for polygon in area:
        for x, y in polygon.points:
            farthest = max(farthest, _nearest(x, y, ties))
    for polygon in uncovered:
        for x, y in polygon.points:
            farthest = max(farthest, _nearest(x, y, ties))
    return _area(uncovered), farthest


def _nearest(x, y, rectangles):
    best = math.inf
    for x0, y0, x1, y1 in rectangles:
        dx = max(x0 - x, 0.0, x - x1)
        dy = max(y0 - y, 0.0, y - y1)
        best = min(best, math.hypot(dx, dy))
    return best


def wide_spacing(layer, rectangles):
    """Spacing beside wide lines on one metal layer. Returns the violations, each as
    (space, needed, run, width, first rectangle, second rectangle)."""
    if layer not in WIDE_SPACING:
        raise RuleError(f"{layer}: no wide-metal rule")
    rectangles = _checked(rectangles, layer)
    if not rectangles:
        raise RuleError(f"{layer}: no shapes to measure")
    steps = WIDE_SPACING[layer]
    reach = max(space for _, _, space in steps)
    metal = gdstk.boolean(_polygons(rectangles), [], "or")

    narrowest = min(wide for wide, _, _ in steps)
    buckets = {}
    for index, (x0, y0, x1, y1) in enumerate(rectangles):
        for i in range(int(math.floor(x0 / BUCKET_UM)), int(math.floor(x1 / BUCKET_UM)) + 1):
            for j in range(int(math.floor(y0 / BUCKET_UM)), int(math.floor(y1 / BUCKET_UM)) + 1):
                buckets.setdefault((i, j), []).append(index)

    violations = []
    seen = set()
    for a, (x0, y0, x1, y1) in enumerate(rectangles):
        if min(x1 - x0, y1 - y0) <= narrowest:
            continue
        near = set()
        for i in range(int(math.floor((x0 - reach) / BUCKET_UM)), int(math.floor((x1 + reach) / BUCKET_UM)) + 1):
            for j in range(int(math.floor((y0 - reach) / BUCKET_UM)), int(math.floor((y1 + reach) / BUCKET_UM)) + 1):
                near.update(buckets.get((i, j), ()))
        for b in sorted(near):
            pair = (min(a, b), max(a, b))
            if b == a or pair in seen:
                continue
            seen.add(pair)
            found = _pair(rectangles[pair[0]], rectangles[pair[1]], steps, metal)
            if found:
                violations.append(found)
    return violations


def _pair(first, second, steps, metal):
    ax0, ay0, ax1, ay1 = first
    bx0, by0, bx1, by1 = second
    gap_x = max(bx0 - ax1, ax0 - bx1)
    gap_y = max(by0 - ay1, ay0 - by1)
    run_y = min(ay1, by1) - max(ay0, by0)
    run_x = min(ax1, bx1) - max(ax0, bx0)
    if gap_x > 0 and run_y > 0:
        space, run = gap_x, run_y
        box = (min(ax1, bx1), max(ay0, by0), max(ax0, bx0), min(ay1, by1))
    elif gap_y > 0 and run_x > 0:
        space, run = gap_y, run_x
        box = (max(ax0, bx0), min(ay1, by1), min(ax1, bx1), max(ay0, by0))
    else:
        return None
    width = max(min(ax1 - ax0, ay1 - ay0), min(bx1 - bx0, by1 - by0))
    needed = 0.0
    for wide, long, step in steps:
        if width > wide and run > long:
            needed = max(needed, step)
    if space >= needed - 1e-9:
        return None

    # metal that fills the gap joins the two shapes: no space there
    gap = gdstk.rectangle(box[:2], box[2:])
    if not gdstk.boolean([gap], metal, "not"):
        return None
    return (round(space, 4), needed, round(run, 4), round(width, 4), first, second)
