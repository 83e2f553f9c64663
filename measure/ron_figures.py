"""On-resistance of the bootstrapped switch, late in the last on phase of the bench's clock."""

from measure import edges
from measure.supply import average
from measure.wave import MeasureError, figure, read, run_folder, supply_voltage

COLUMNS = ["time", "v(ph)", "v(high)", "v(low)", "i(vhigh)", "i(vlow)"]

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


def on_resistance(table, vdd):
    """Voltage between the two outputs over the difference of the currents that their sources
    deliver into the switches. ngspice gives a delivered current as negative."""
    time = table["time"]
    start, end = late_window(time, table["v(ph)"], vdd / 2)
    across = average(time, [high - low for high, low in zip(table["v(high)"], table["v(low)"])], start, end)
    current = average(time, [low - high for high, low in zip(table["i(vhigh)"], table["i(vlow)"])], start, end)
    if across == 0 or current / across <= 0:
        raise MeasureError(f"the switches pass {current:.3g} A between outputs {across:.3g} V apart")
    return across / current


def main():
    table = read(run_folder() / "ron.txt", COLUMNS)
    figure("ron_ohm", on_resistance(table, supply_voltage()))


if __name__ == "__main__":
    main()
