"""Block parameters of the settling model, read from the model bench's own runs."""

import bisect
import math

from measure import edges, held
from measure.supply import average
from measure.wave import MeasureError


def on_resistance(time, forward, reverse, across, start, end):
    """Switch resistance from two copies, one held `across` above its input and one `across`
    below, from the difference of their mean currents between start and end. Each current flows
    from the held side into the switch, so a leakage common to both cancels and the difference
    must come out positive."""
    if not across > 0:
        raise MeasureError(f"{across} V across the switch is no positive voltage")
    difference = average(time, forward, start, end) - average(time, reverse, start, end)
    if not difference > 0:
        raise MeasureError(f"the switch carries {difference:.3g} A more forward than back at "
                           f"+-{across:.3g} V: no conduction, or the probes are swapped")
    return 2 * across / difference


def ramp_capacitance(time, voltage, current, start, end):
    """Capacitance from a voltage ramp across it: mean current over the mean slope between start
    and end. current flows into the terminal whose voltage rises."""
    rise = held.value_at(time, voltage, end) - held.value_at(time, voltage, start)
    slope = rise / (end - start)
    if abs(slope) < 1e3:
        raise MeasureError(f"the ramp moves {rise:.3g} V, too little to measure a capacitance")
    capacitance = average(time, current, start, end) / slope
    if not capacitance > 0:
        raise MeasureError(f"capacitance of {capacitance:.3g} F: the current's sign is wrong")
    return capacitance


def slew_rate(time, output, start, end, band, rising):
    """Per-side slew rate of a differential output: its swing through -band..+band (rising) or
    +band..-band (falling), inside start..end, over the time it takes, halved for one side."""
    inside = [(t, v) for t, v in zip(time, output) if start <= t <= end]
    if len(inside) < 3:
        raise MeasureError("no waveform points inside the slewing window")
    times, values = [t for t, _ in inside], [v for _, v in inside]
    first, last = (-band, band) if rising else (band, -band)
    leaving = edges.crossings(times, values, first, falling=not rising)
    if not leaving:
        raise MeasureError(f"the output never passes {first:+.3g} V {'up' if rising else 'down'}")
    reaching = [t for t in edges.crossings(times, values, last, falling=not rising) if t > leaving[0]]
    if not reaching:
        raise MeasureError(f"the output never reaches {last:+.3g} V after leaving {first:+.3g} V")
    return band / (reaching[0] - leaving[0])


def turn_on_delay(time, clock, level, current, final, share=0.5, after=0.0):
    """Time from the clock's first rise through level after `after` to the first moment the
    switch current reaches share of its on-state value final."""
    if not final > 0:
        raise MeasureError(f"on-state current {final:.3g} A is not positive")
    rises = [t for t in edges.crossings(time, clock, level, falling=False) if t > after]
    if not rises:
        raise MeasureError(f"the clock does not rise through {level:.3g} V after {after:.3g} s")
    reached = [t for t in edges.crossings(time, current, share * final, falling=False) if t > rises[0]]
    if not reached:
        raise MeasureError("the switch current never reaches its share of the on-state value")
    return reached[0] - rises[0]


def feedback_factor(loop_frequency, loop_gain, open_frequency, open_gain, low, high):
    """beta as |T|/|A| at each loop-gain point between low and high, with A interpolated on log
    frequency. Returns the median and the spread (largest over smallest, less one)."""
    if len(open_frequency) != len(open_gain) or len(open_frequency) < 2:
        raise MeasureError("open-loop frequency and gain differ in length or are too short")
    if len(loop_frequency) != len(loop_gain):
        raise MeasureError("loop frequency and gain differ in length")
    logs = [math.log(f) for f in open_frequency]
    ratios = []
    for frequency, value in zip(loop_frequency, loop_gain):
        if not low <= frequency <= high:
            continue
        if not open_frequency[0] <= frequency <= open_frequency[-1]:
            raise MeasureError(f"{frequency:.3g} Hz lies outside the open-loop sweep")
        k = min(max(bisect.bisect_left(open_frequency, frequency), 1), len(logs) - 1)
        share = (math.log(frequency) - logs[k - 1]) / (logs[k] - logs[k - 1])
        magnitude = math.exp((1 - share) * math.log(abs(open_gain[k - 1])) + share * math.log(abs(open_gain[k])))
        ratios.append(abs(value) / magnitude)
    if len(ratios) < 3:
        raise MeasureError(f"fewer than three loop-gain points between {low:.3g} and {high:.3g} Hz")
    ratios.sort()
    middle = len(ratios) // 2
    median = ratios[middle] if len(ratios) % 2 else (ratios[middle - 1] + ratios[middle]) / 2
    if not 0 < median < 1:
        raise MeasureError(f"feedback factor {median:.4g} lies outside (0, 1)")
    return median, ratios[-1] / ratios[0] - 1


def held_offset(table, vdd, after):
    """Mean held error with the input at its common mode, over the holds sampled after `after`."""
    pairs = edges.samples(table["time"], table["v(ph1)"], table["v(ph2)"], vdd / 2, after=after)
    errors = held.held_errors(table["time"], table["vout"], table["vin"], pairs)
    return sum(errors) / len(errors)


def hold_windows(table, pairs, vdd):
    """(hold edge, end of hold, sampled level) of each measured hold; the hold edge is the last
    rise of ph2 through vdd/2 before the hold ends."""
    starts = edges.hold_starts(table["time"], table["v(ph2)"], vdd / 2)
    windows = []
    for taken, end in pairs:
        before = [t for t in starts if taken < t < end]
        if not before:
            raise MeasureError(f"no hold edge between {taken:.4g} s and {end:.4g} s")
        windows.append((before[-1], end, held.value_at(table["time"], table["vin"], taken)))
    return windows


def held_phase(table, window):
    """Time from the hold edge and output over one hold window."""
    start, end, _ = window
    points = [(t - start, v) for t, v in zip(table["time"], table["vout"]) if start <= t <= end]
    if len(points) < 2:
        raise MeasureError("no waveform points inside the hold")
    return [t for t, _ in points], [v for _, v in points]


def static_curve(level, output, needed, miss):
    """Output and amplifier input of each point of a DC sweep in which a loop of the bench holds the
    output at level. A point off its level by more than miss means the loop lost it (a rail, a
    latched state), which fails the sweep."""
    if not len(level) == len(output) == len(needed) or len(level) < 2:
        raise MeasureError("the DC sweep's columns differ in length or are too short")
    for target, value in zip(level, output):
        if not abs(value - target) <= miss:
            raise MeasureError(f"the DC sweep holds {value:.4g} V for a level of {target:.4g} V")
    if any(later <= earlier for earlier, later in zip(output, output[1:])):
        raise MeasureError("the DC sweep's output does not rise with its level")
    return list(output), list(needed)


def offset_response(table, vdd, after, step):
    """Held output with the input at its common mode against time from the hold edge, on a grid of
    `step` up to the shortest hold, averaged over the holds sampled after `after`."""
    pairs = edges.samples(table["time"], table["v(ph1)"], table["v(ph2)"], vdd / 2, after=after)
    windows = hold_windows(table, pairs, vdd)
    length = min(end - start for start, end, _ in windows)
    grid = [k * step for k in range(int(length / step) + 1)]
    if grid[-1] < length:
        grid.append(length)
    total = [0.0] * len(grid)
    for start, end, _ in windows:
        for k, t in enumerate(grid):
            total[k] += held.value_at(table["time"], table["vout"], start + t)
    return grid, [value / len(windows) for value in total]
