"""Integrated noise from a .noise density."""

import math

from measure.wave import MeasureError


def integrate_rms(freq, density, low, high):
    """RMS value of a noise density (V/sqrt(Hz)) between low and high, by the trapezoid rule on
    the simulated points with the band edges interpolated on log frequency."""
    if len(freq) != len(density) or len(freq) < 2:
        raise MeasureError("frequency and density differ in length or are too short")
    if not freq[0] <= low < high <= freq[-1]:
        raise MeasureError(f"band {low:g} to {high:g} Hz is not inside the simulated {freq[0]:g} to {freq[-1]:g} Hz")
    power = [value * value for value in density]

    def at(f):
        for k in range(1, len(freq)):
            if freq[k] >= f:
                share = (math.log(f) - math.log(freq[k - 1])) / (math.log(freq[k]) - math.log(freq[k - 1]))
                return power[k - 1] + share * (power[k] - power[k - 1])
        return power[-1]

    points = [(low, at(low))] + [(f, p) for f, p in zip(freq, power) if low < f < high] + [(high, at(high))]
    total = sum((f1 - f0) * (p0 + p1) / 2 for (f0, p0), (f1, p1) in zip(points, points[1:]))
    return math.sqrt(total)
