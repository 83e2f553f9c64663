"""Average supply power over whole clock periods."""

from measure.wave import MeasureError


def average(time, values, start, end):
    """Time average of a waveform between start and end, by the trapezoid rule."""
    points = [(t, v) for t, v in zip(time, values) if start <= t <= end]
    if len(points) < 2 or points[-1][0] <= points[0][0]:
        raise MeasureError("no waveform points inside the averaging window")
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def supply_power(time, source_current, vdd, start, end):
    """Power delivered by a supply source whose current ngspice reports into its positive pin,
    which is negative while the source delivers power."""
    current = average(time, source_current, start, end)
    if current >= 0:
        raise MeasureError(f"the supply absorbs {current:.3g} A on average: the current's sign or pin is wrong")
    return -vdd * current
