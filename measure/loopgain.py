"""Loop gain from Middlebrook's double injection, and its phase margin."""

import cmath
import math

from measure.wave import MeasureError, read


def middlebrook(voltage_ratio, current_ratio):
    """T from Tv = -v(return side)/v(driven side) with series voltage injection and
    Ti = i(into the return side)/i(into the driven side) with shunt current injection."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def unwrapped_phase_deg(values):
    phases, previous, offset = [], None, 0.0
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if previous is not None:
            while phase + offset - previous > 180:
                offset -= 360
            while phase + offset - previous < -180:
                offset += 360
        previous = phase + offset
        phases.append(previous)
    return phases


def crossover(freq, loop):
    """First frequency where |T| falls through 1, interpolated on log scales, and its index."""
    if len(freq) != len(loop) or len(freq) < 2:
        raise MeasureError("frequency and loop gain differ in length or are too short")
    magnitude = [abs(value) for value in loop]
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at the lowest frequency is not above 1")
    for k in range(1, len(freq)):
        if magnitude[k] <= 1 < magnitude[k - 1]:
            share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
            return math.exp(math.log(freq[k - 1]) + share * (math.log(freq[k]) - math.log(freq[k - 1]))), k
    raise MeasureError("the loop gain never falls to 1 in the swept band")


def phase_margin(freq, loop):
    """180 degrees plus the phase of T at crossover, taken in (-360, 0]. The low-frequency end is not
    used: in hold, below a few MHz the loops run through the benches' DC-state paths, not the circuit."""
    frequency, k = crossover(freq, loop)
    share = (math.log(frequency) - math.log(freq[k - 1])) / (math.log(freq[k]) - math.log(freq[k - 1]))
    before, after = unwrapped_phase_deg([loop[k - 1], loop[k]])
    phase = before + share * (after - before)
    while phase > 0:
        phase -= 360
    while phase <= -360:
        phase += 360
    return 180.0 + phase, frequency


def monotonic(values):
    """True when each value is larger than the one before."""
    return all(later > earlier for earlier, later in zip(values, values[1:]))


def injected(voltage_table, current_table):
    """T(f) from the tables of a voltage injection (column tv) and a current injection (column ti)."""
    voltage = read(voltage_table, ["frequency", "tv", "tv.imag"])
    current = read(current_table, ["frequency", "ti", "ti.imag"])
    if voltage["frequency"] != current["frequency"]:
        raise MeasureError(f"{voltage_table} and {current_table} were swept over different frequencies")
    loop = [middlebrook(complex(vr, vi), complex(ir, ii)) for vr, vi, ir, ii in
            zip(voltage["tv"], voltage["tv.imag"], current["ti"], current["ti.imag"])]
    return voltage["frequency"], loop
