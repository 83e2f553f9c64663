"""Track-phase sampling through the input switch, whose on-resistance moves with the level."""

import numpy as np

from model.inputs import ModelError

TIME_CONSTANTS = 30
STEPS = 600


def _not_a_knot(x, y):
    """Second derivatives of the cubic spline through (x, y) whose third derivative is continuous
    at the second and the last but one point, so that a cubic is reproduced exactly."""
    n = len(x)
    h = np.diff(x)
    system, right = np.zeros((n, n)), np.zeros(n)
    for k in range(1, n - 1):
        system[k, k - 1:k + 2] = h[k - 1], 2 * (h[k - 1] + h[k]), h[k]
        right[k] = 6 * ((y[k + 1] - y[k]) / h[k] - (y[k] - y[k - 1]) / h[k - 1])
    system[0, :3] = h[1], -(h[0] + h[1]), h[0]
    system[-1, -3:] = h[-1], -(h[-2] + h[-1]), h[-2]
    return np.linalg.solve(system, right)


def resistance_fit(levels, resistance):
    """Ron against the level: a cubic spline of log Ron through the measured points. The spline has
    no kink that could fake a harmonic, the logarithm keeps it positive, and it follows a switch
    that turns off inside the range, as a weak bootstrap does, down to its off-state floor."""
    levels, resistance = np.asarray(levels, float), np.asarray(resistance, float)
    if np.any(resistance <= 0):
        raise ModelError("a switch resistance is not positive")
    if len(levels) < 4 or np.any(np.diff(levels) <= 0):
        raise ModelError("the switch levels must rise from point to point, four at least")
    logs = np.log(resistance)
    curvature = _not_a_knot(levels, logs)

    def on_resistance(level):
        level = np.asarray(level, dtype=float)
        k = np.clip(np.searchsorted(levels, level) - 1, 0, len(levels) - 2)
        h = levels[k + 1] - levels[k]
        a, b = (levels[k + 1] - level) / h, (level - levels[k]) / h
        value = (a * logs[k] + b * logs[k + 1]
                 + ((a ** 3 - a) * curvature[k] + (b ** 3 - b) * curvature[k + 1]) * h ** 2 / 6)
        return np.exp(value)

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
