"""Cubic spline through measured points."""

import numpy as np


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


def spline(x, y):
    """The not-a-knot cubic through (x, y), x rising and four points at least, as a function that
    carries its end cubics on outside the points."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    curvature = _not_a_knot(x, y)

    def value(at):
        at = np.asarray(at, dtype=float)
        k = np.clip(np.searchsorted(x, at) - 1, 0, len(x) - 2)
        h = x[k + 1] - x[k]
        a, b = (x[k + 1] - at) / h, (at - x[k]) / h
        return a * y[k] + b * y[k + 1] + ((a ** 3 - a) * curvature[k] + (b ** 3 - b) * curvature[k + 1]) * h ** 2 / 6

    return value
