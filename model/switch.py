"""Track-phase sampling through the input switch, whose on-resistance moves with the level."""

import numpy as np

from model.inputs import ModelError
from model.spline import spline

TIME_CONSTANTS = 30
STEPS = 600


def resistance_fit(levels, resistance):
    """Ron against the level: a cubic spline of log Ron through the measured points. The spline has
    no kink that could fake a harmonic, the logarithm keeps it positive, and it follows a switch
    that turns off inside the range, as a weak bootstrap does, down to its off-state floor."""
    levels, resistance = np.asarray(levels, float), np.asarray(resistance, float)
    if np.any(resistance <= 0):
        raise ModelError("a switch resistance is not positive")
    if len(levels) < 4 or np.any(np.diff(levels) <= 0):
        raise ModelError("the switch levels must rise from point to point, four at least")
    logarithm = spline(levels, np.log(resistance))

    def on_resistance(level):
        return np.exp(logarithm(level))

    return on_resistance


def sampled(source, on_resistance, series_resistance, capacitance, instants, track_time):
    """Voltage on Cs at each sampling instant: the RC equation integrated with RK4 over the end of
    the track phase. source(t) gives the absolute input level. A fast switch is integrated over
    some tens of time constants, starting on the source. A slow one is integrated over the whole
    track, starting on the previous sample's level, where the held output left the plate."""
    instants = np.asarray(instants, dtype=float)
    slowest = (series_resistance + np.max(on_resistance(source(instants)))) * capacitance
    if not slowest > 0 or not track_time > 0:
        raise ModelError("the sampling network has no time constant or no track phase")
    span = min(TIME_CONSTANTS * slowest, track_time)
    step = span / STEPS
    time = instants - span
    voltage = source(time) if span < track_time else source(instants - (instants[1] - instants[0]))

    def slope(t, v):
        return (source(t) - v) / ((series_resistance + on_resistance(v)) * capacitance)

    for _ in range(STEPS):
        k1 = slope(time, voltage)
        k2 = slope(time + step / 2, voltage + step / 2 * k1)
        k3 = slope(time + step / 2, voltage + step / 2 * k2)
        k4 = slope(time + step, voltage + step * k3)
        voltage = voltage + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        time = time + step
    return voltage
