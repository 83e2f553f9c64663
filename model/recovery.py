"""Slow recovery of the OTA after a large step.

After stage 1 has been fully steered, the DFC node and the stage-1 output come back with the slow
time constant of the DFC doublet, which the small-signal loop gain shows only as a nearly cancelled
pair. The output carries that recovery as an exponential tail, which we take from a large-step
transient of the OTA."""

import math

import numpy as np

from model.inputs import ModelError


def recovery_tail(times, level, amplitude, time_constant, start):
    """Tail of the held output from the end of slewing on; amplitude is relative to the level and
    taken at the hold edge."""
    times = np.asarray(times, dtype=float)
    tail = amplitude * level * np.exp(-times / time_constant)
    return np.where(times > start, tail, 0.0)


def _least_squares(times, values, time_constant):
    basis = np.column_stack([np.exp(-times / time_constant), np.ones_like(times)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    error = values - basis @ coefficients
    return coefficients, float(error @ error)


def fit_tail(times, output, level, start, end):
    """Amplitude (relative to level, at time zero) and time constant of a single exponential with
    a constant fitted to output between start and end, times from the hold edge."""
    times, output = np.asarray(times, dtype=float), np.asarray(output, dtype=float)
    inside = (times >= start) & (times <= end)
    if inside.sum() < 10:
        raise ModelError("too few points in the recovery window")
    span, values = times[inside], output[inside]
    candidates = np.geomspace((end - start) / 100, (end - start) * 3, 400)
    costs = [_least_squares(span, values, tau)[1] for tau in candidates]
    k = int(np.argmin(costs))
    if k in (0, len(candidates) - 1):
        raise ModelError("the recovery time constant lies at the edge of its search range")

    # golden section between the neighbours of the best candidate
    low, high = candidates[k - 1], candidates[k + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if _least_squares(span, values, first)[1] < _least_squares(span, values, second)[1]:
            high = second
        else:
            low = first
    time_constant = (low + high) / 2
    (amplitude, _), _ = _least_squares(span, values, time_constant)
    return amplitude / level, time_constant
