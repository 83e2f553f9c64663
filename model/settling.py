"""Held-phase output: delay, slewing at the OTA's rate, then the linear closed-loop response."""

import math

import numpy as np

from model.inputs import ModelError

CLUSTER = 1e-6


def _taylor(polynomial, point, order):
    """Coefficients of the polynomial about point, lowest power first, up to order."""
    coefficients = []
    current = np.asarray(polynomial, dtype=complex)
    factorial = 1.0
    for k in range(order + 1):
        coefficients.append(np.polyval(current, point) / factorial if current.size else 0)
        current = np.polyder(current) if current.size > 1 else np.array([0j])
        factorial *= k + 1
    return np.array(coefficients)


def _series_divide(numerator, denominator, order):
    quotient = np.zeros(order + 1, dtype=complex)
    for k in range(order + 1):
        quotient[k] = (numerator[k] - np.dot(quotient[:k], denominator[k:0:-1])) / denominator[0]
    return quotient


def partial_fractions(numerator, denominator):
    """Poles of numerator/denominator (strictly proper) with their coefficients: a list of
    (pole, [c1, c2, ...]) meaning sum of c_k / (x - pole)^k. Repeated poles are grouped."""
    numerator = np.trim_zeros(np.asarray(numerator, dtype=complex), "f")
    denominator = np.trim_zeros(np.asarray(denominator, dtype=complex), "f")
    if len(numerator) >= len(denominator):
        raise ModelError("the response is not strictly proper")
    roots = np.roots(denominator)

    # group repeated poles
    groups = []
    for root in sorted(roots, key=lambda r: (r.real, r.imag)):
        for group in groups:
            if abs(root - group[0]) <= CLUSTER * max(abs(group[0]), 1e-30):
                group.append(root)
                break
        else:
            groups.append([root])

    terms = []
    for group in groups:
        pole, multiplicity = np.mean(group), len(group)
        others = np.array([1.0 + 0j])
        for other in groups:
            if other is not group:
                for _ in other:
                    others = np.polymul(others, [1.0, -np.mean(other)])
        others = others * denominator[0]
        order = multiplicity - 1
        ratio = _series_divide(_taylor(numerator, pole, order), _taylor(others, pole, order), order)
        # ratio[j] multiplies (x - pole)^(j - multiplicity)
        terms.append((pole, [ratio[multiplicity - k] for k in range(1, multiplicity + 1)]))
    return terms


def time_response(terms, times):
    """Inverse Laplace transform of the partial fractions at times (in units of 1/scale)."""
    times = np.asarray(times, dtype=float)
    total = np.zeros(times.shape, dtype=complex)
    for pole, coefficients in terms:
        for k, coefficient in enumerate(coefficients, start=1):
            total += coefficient * times ** (k - 1) / math.factorial(k - 1) * np.exp(pole * times)
    return total.real


class LinearStep:
    """Unit step response of a rational H(s) = numerator/denominator in x = s/scale, from its
    poles and residues, with its slope."""

    def __init__(self, numerator, denominator, scale):
        self.scale = scale
        self.final = np.polyval(numerator, 0) / np.polyval(denominator, 0)
        step_denominator = np.polymul(denominator, [1.0, 0.0])
        self.step_terms = partial_fractions(numerator, step_denominator)
        self.slope_terms = partial_fractions(numerator, denominator)
        if any(pole.real >= 0 for pole, _ in self.slope_terms):
            raise ModelError("the closed loop is unstable")
        self.slowest = min(-pole.real for pole, _ in self.slope_terms) * scale

    def value(self, times):
        return time_response(self.step_terms, np.asarray(times) * self.scale)

    def slope(self, times):
        return self.scale * time_response(self.slope_terms, np.asarray(times) * self.scale)

    def slope_grid(self, horizon, points=20001):
        """Slope on a fixed grid, kept for the many levels of a record."""
        if getattr(self, "_grid", (None,))[0] != horizon:
            grid = np.linspace(0, horizon, points)
            self._grid = (horizon, grid, np.abs(self.slope(grid)))
        return self._grid[1], self._grid[2]


def slew_start(step, level, differential_rate, horizon):
    """Time in the linear response after which its slope stays below the slew rate, for a step of
    level; zero when the linear response never slews."""
    grid, slope = step.slope_grid(horizon)
    slope = abs(level) * slope
    above = np.nonzero(slope > differential_rate)[0]
    if not above.size:
        return 0.0
    k = above[-1]
    if k == len(grid) - 1:
        raise ModelError("the linear response still slews at the end of the window")
    low, high = grid[k], grid[k + 1]
    for _ in range(60):
        middle = (low + high) / 2
        if abs(level * step.slope(middle)) > differential_rate:
            low = middle
        else:
            high = middle
    return high


def held_output(step, level, differential_rate, delay, times, horizon):
    """Output against time from the hold edge: nothing until delay, slewing, then the rest of the
    linear response from the point where its slope falls below the slew rate. level is the
    differential step that the loop drives, offset included."""
    times = np.asarray(times, dtype=float)
    joint = slew_start(step, level, differential_rate, horizon)
    reached = level * step.value(joint) if joint > 0 else 0.0
    slewing = abs(reached) / differential_rate
    moving = times - delay
    output = np.where(moving <= 0, 0.0, np.sign(level) * differential_rate * np.clip(moving, 0, None))
    linear = moving > slewing
    output[linear] = level * step.value(moving[linear] - slewing + joint)
    output = np.where(moving <= 0, 0.0, output)
    return output, slewing


def settling_time(response, target, tolerance, end, points=20001):
    """Time of the last exit from target +- tolerance before end, as measure/held.py takes it on
    a transient; infinity when the response is outside the band at end."""
    grid = np.linspace(0, end, points)
    outside = np.abs(response(grid) - target) > tolerance
    if outside[-1]:
        return math.inf
    exits = np.nonzero(outside[:-1] & ~outside[1:])[0]
    if not exits.size:
        return 0.0
    low, high = grid[exits[-1]], grid[exits[-1] + 1]
    for _ in range(60):
        middle = (low + high) / 2
        if abs(response(np.array([middle]))[0] - target) > tolerance:
            low = middle
        else:
            high = middle
    return (low + high) / 2
