"""Average supply power over whole clock periods."""

from measure.wave import MeasureError


def average(time, values, start, end):
    """Time average over [start, end] by the trapezoid rule on the simulator's own points, the
    window's ends interpolated. A record that does not cover the whole window fails."""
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
    if not end > start or span < (end - start) * (1 - 1e-9):
        raise MeasureError(f"the record does not cover {start:.4g} to {end:.4g} s")
    return total / span


def supply_power(time, source_current, vdd, start, end):
    """Power delivered by a supply source whose current ngspice reports into its positive pin,
    which is negative while the source delivers power."""
    current = average(time, source_current, start, end)
    if current >= 0:
        raise MeasureError(f"the supply absorbs {current:.3g} A on average: the current's sign or pin is wrong")
    return -vdd * current
