"""Track-phase sampling through the input switch, whose on-resistance moves with the level."""

import numpy as np

from model.inputs import ModelError

DEGREE = 3
TIME_CONSTANTS = 30
STEPS = 600


def resistance_fit(levels, resistance, degree=DEGREE):
    """Smooth polynomial of the on-resistance in the level about the middle of the measured span,
    so that no kink between measured points fakes a harmonic."""
    levels, resistance = np.asarray(levels, float), np.asarray(resistance, float)
    degree = min(degree, len(levels) - 2)
    middle, half = (levels.max() + levels.min()) / 2, (levels.max() - levels.min()) / 2
    coefficients = np.polyfit((levels - middle) / half, resistance, degree)

    def on_resistance(level):
        return np.polyval(coefficients, (np.asarray(level) - middle) / half)

    fitted = on_resistance(levels)
    if np.any(fitted <= 0) or np.max(np.abs(fitted - resistance) / resistance) > 0.2:
        raise ModelError("the switch resistance does not follow a smooth curve in the level")
    return on_resistance


def sampled(source, on_resistance, series_resistance, capacitance, instants):
    """Voltage on Cs at each sampling instant: the RC equation integrated with RK4 from some tens of
    time constants before it, starting on the source. source(t) gives the absolute input level."""
    instants = np.asarray(instants, dtype=float)
    slowest = (series_resistance + np.max(on_resistance(source(instants)))) * capacitance
    if not slowest > 0:
        raise ModelError("the sampling network has no time constant")
    span = TIME_CONSTANTS * slowest
    step = span / STEPS
    time = instants - span
    voltage = source(time)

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
