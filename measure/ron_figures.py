"""On-resistance of the bootstrapped switch, late in the last on phase of the bench's clock."""

from measure import edges
from measure.wave import MeasureError, figure, read, run_folder, supply_voltage

# the 8 ns before the last 1 ns of the phase, as in the block bench
WINDOW = 8e-9
BEFORE_FALL = 1e-9
# the gate must have had this long to settle before the window opens
SETTLE = 10e-9


def late_window(time, clock, level):
    """(start, end) of the averaging window in the last on phase that ends inside the record."""
    rises = edges.crossings(time, clock, level, falling=False)
    falls = edges.crossings(time, clock, level, falling=True)
    phases = [(rise, next(fall for fall in falls if fall > rise)) for rise in rises if any(fall > rise for fall in falls)]
    if not phases:
        raise MeasureError("no whole on phase in the record")
    rise, fall = phases[-1]
    start, end = fall - BEFORE_FALL - WINDOW, fall - BEFORE_FALL
    if start < rise + SETTLE:
        raise MeasureError(f"the on phase from {rise:.4g} to {fall:.4g} s is too short to measure late in it")
    return start, end


def average(time, values, start, end):
    """Time average over [start, end] by the trapezoid rule on the simulator's own points."""
    total, span = 0.0, 0.0
    for k in range(1, len(time)):
        low, high = max(time[k - 1], start), min(time[k], end)
        if high <= low:
            continue
        slope = (values[k] - values[k - 1]) / (time[k] - time[k - 1])
        first = values[k - 1] + slope * (low - time[k - 1])
        last = values[k - 1] + slope * (high - time[k - 1])
        total += (first + last) / 2 * (high - low)
        span += high - low
    if span < (end - start) * (1 - 1e-9):
        raise MeasureError(f"the record does not cover {start:.4g} to {end:.4g} s")
    return total / span


def on_resistance(table, vdd):
    """Voltage across the switch over the current through it from out to in. The source at out
    delivers that current, so ngspice gives it as negative."""
    time = table["time"]
    start, end = late_window(time, table["v(ph)"], vdd / 2)
    across = [out - into for out, into in zip(table["v(out)"], table["v(in)"])]
    current = -average(time, table["i(vout)"], start, end)
    if current == 0:
        raise MeasureError("no current through the switch")
    return average(time, across, start, end) / current


def main():
    table = read(run_folder() / "ron.txt", ["time", "v(ph)", "v(in)", "v(out)", "i(vout)"])
    figure("ron_ohm", on_resistance(table, supply_voltage()))


if __name__ == "__main__":
    main()
