"""Held values, settling and slewing from a transient of the sample-and-hold."""

import bisect
import math

from measure.wave import MeasureError


def value_at(time, values, when):
    """Linear interpolation of a waveform at one instant inside the simulated span."""
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("waveform and time differ in length or are too short")
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the simulated {time[0]:.4g} to {time[-1]:.4g} s")
    k = bisect.bisect_left(time, when)
    if time[k] == when or k == 0:
        return values[k]
    t0, t1 = time[k - 1], time[k]
    return values[k - 1] + (values[k] - values[k - 1]) * (when - t0) / (t1 - t0)


def held_errors(time, output, source, samples):
    """Error of each held sample: output at the end of hold less the input at its sampling instant.
    samples is a list of (sampling instant, end of hold)."""
    if not samples:
        raise MeasureError("no samples to measure")
    return [value_at(time, output, end) - value_at(time, source, taken) for taken, end in samples]


def worst_at_ends(time, values, samples):
    """Largest |value| at the end of each hold; samples as in held_errors."""
    if not samples:
        raise MeasureError("no samples to measure")
    return max(abs(value_at(time, values, end)) for _, end in samples)


def error_pct(errors, step=0.5):
    """Worst held error as a percentage of the held excursion (0.5 V for each level of the 1 V step)."""
    if not errors:
        raise MeasureError("no held errors")
    return 100.0 * max(abs(error) for error in errors) / step


def step_error_pct(errors, step=0.5):
    """Worst error of the step between consecutive held levels, as a percentage of each level's
    excursion. An error common to both levels (an offset) cancels."""
    if len(errors) < 2:
        raise MeasureError("a step needs two held samples")
    return 100.0 * max(abs(later - earlier) / 2 for earlier, later in zip(errors, errors[1:])) / step


def offset_and_gain_error(levels, errors):
    """Held offset and gain error from the errors of samples at positive and negative levels.
    The offset is the mean of the two levels' mean errors, where the gain error cancels, and the
    gain error is the slope of the error against the level (-1e-4 holds 0.01% low)."""
    if len(levels) != len(errors):
        raise MeasureError("levels and errors differ in number")
    high = [error for level, error in zip(levels, errors) if level > 0]
    low = [error for level, error in zip(levels, errors) if level < 0]
    if not high or not low:
        raise MeasureError("the offset needs held samples at both a positive and a negative level")
    high_level = sum(level for level in levels if level > 0) / len(high)
    low_level = sum(level for level in levels if level < 0) / len(low)
    high_error, low_error = sum(high) / len(high), sum(low) / len(low)
    return (high_error + low_error) / 2, (high_error - low_error) / (high_level - low_level)


def settling_time(time, output, start, end, final, tolerance):
    """Time from start until the output last leaves final +- tolerance before end.
    Returns infinity when it has not settled by end."""
    inside = [(t, v) for t, v in zip(time, output) if start <= t <= end]
    if len(inside) < 2:
        raise MeasureError("no waveform points inside the settling window")
    if abs(inside[-1][1] - final) > tolerance:
        return math.inf
    last_out = start
    for (t0, v0), (t1, v1) in zip(inside, inside[1:]):
        if abs(v0 - final) > tolerance >= abs(v1 - final):
            edge = final + math.copysign(tolerance, v0 - final)
            last_out = t0 + (t1 - t0) * (edge - v0) / (v1 - v0)
    return last_out - start


def slewing_time(time, output, start, end, share=0.9):
    """Time from start until the slope last exceeds `share` of its peak inside the window,
    which marks the end of slewing for a step that slews and then settles linearly."""
    points = [(t, v) for t, v in zip(time, output) if start <= t <= end]
    if len(points) < 3:
        raise MeasureError("no waveform points inside the slewing window")
    slopes = [((t0 + t1) / 2, abs(v1 - v0) / (t1 - t0)) for (t0, v0), (t1, v1) in zip(points, points[1:]) if t1 > t0]
    peak = max(slope for _, slope in slopes)
    if peak <= 0:
        raise MeasureError("the output does not move in the slewing window")
    last = max(t for t, slope in slopes if slope >= share * peak)
    return last - start
