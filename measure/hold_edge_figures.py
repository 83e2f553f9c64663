"""Figures of the hold-edge bench: excursions early in each hold against the end of that hold."""

from measure.edges import crossings
from measure.held import value_at
from measure.wave import MeasureError, figure, read, read_values, run_folder, supply_voltage

# The early window opens at the fall of the track phase, which starts the non-overlap gap whose
# switch edges kick the summing nodes, and closes EARLY after the rise of the hold phase.
EARLY = 5e-9
END = 0.5e-9
COLUMNS = ["time", "v(ph1)", "v(ph2)", "itail1", "n4cm", "sumcm"]


def holds(time, track, hold, level, after):
    """(track fall, hold rise, hold fall) of every hold that starts after `after` and ends in the
    record; the track phase must fall before the hold phase rises."""
    track_falls = crossings(time, track, level, falling=True)
    rises = crossings(time, hold, level, falling=False)
    falls = crossings(time, hold, level, falling=True)
    found = []
    for rise in rises:
        if rise <= after:
            continue
        before = [fall for fall in track_falls if fall < rise]
        ends = [fall for fall in falls if fall > rise]
        if before and ends and rise - before[-1] < ends[0] - rise:
            found.append((before[-1], rise, ends[0]))
    if not found:
        raise MeasureError("no complete hold after the warm-up")
    return found


def end_value(time, values, end):
    """Mean of a waveform over the last END before the end of hold, by the trapezoid rule on the
    record's own points with both ends interpolated."""
    start = end - END
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < end]
    points.append((end, value_at(time, values, end)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / END


def excursion(time, values, opens, closes, end):
    """Largest |value - end-of-hold mean| from opens to closes, with both ends interpolated."""
    final = end_value(time, values, end)
    inside = [value_at(time, values, opens), value_at(time, values, closes)]
    inside += [v for t, v in zip(time, values) if opens < t < closes]
    return max(abs(v - final) for v in inside)


def worst_excursions(table, level, after):
    """{name: worst excursion in V over the holds} for itail1 over the early window and node 4's
    and the summing nodes' common modes over the early window and over the whole hold."""
    time = table["time"]
    worst = {"itail1": 0.0, "sumcm": 0.0, "n4cm": 0.0, "n4cm_hold": 0.0}
    for track_fall, rise, fall in holds(time, table["v(ph1)"], table["v(ph2)"], level, after):
        if rise + EARLY > fall - END:
            raise MeasureError("the hold is shorter than its early window and end")
        for name in ("itail1", "sumcm", "n4cm"):
            worst[name] = max(worst[name], excursion(time, table[name], track_fall, rise + EARLY, fall))
        worst["n4cm_hold"] = max(worst["n4cm_hold"], excursion(time, table["n4cm"], rise, fall, fall))
    return worst


def main():
    folder = run_folder()
    setup = read_values(folder / "hold_edge.setup", ["warmup"])
    table = read(folder / "hold_edge.txt", COLUMNS, rows=100)
    worst = worst_excursions(table, supply_voltage() / 2, setup["warmup"])
    figure("itail1_kick_mv", 1000 * worst["itail1"])
    figure("sum_kick_mv", 1000 * worst["sumcm"])
    figure("n4_kick_mv", 1000 * worst["n4cm"])
    figure("n4_drift_mv", 1000 * worst["n4cm_hold"])


if __name__ == "__main__":
    main()
