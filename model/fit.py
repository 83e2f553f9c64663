"""Fit of the loop structure of eq. 7 with the DFC doublet to a simulated loop gain."""

from dataclasses import dataclass

import numpy as np

from model.inputs import ModelError
from model.ota import Loop

LOWEST = 3e6
HIGHEST_GAIN = 0.1
ITERATIONS = 200
WORST_DB = 1.0
WORST_DEG = 5.0
DOUBLET_SPREAD = 2.0
NAMES = ("unity_gain", "zeta", "natural", "zero_ratio", "doublet_pole", "doublet_zero")


@dataclass(frozen=True)
class Fit:
    loop: Loop
    band: tuple
    worst_db: float
    worst_deg: float
    iterations: int


def fitted_band(frequency, loop_gain, lowest=LOWEST):
    """From lowest up to the last frequency where |T| is still above HIGHEST_GAIN, beyond which
    the injection's own parasitics and numerical noise dominate the data."""
    magnitude = np.abs(loop_gain)
    above = np.nonzero(magnitude >= HIGHEST_GAIN)[0]
    if not above.size:
        raise ModelError("the loop gain is nowhere above the fitted floor")
    highest = frequency[above[-1]]
    band = (frequency >= lowest) & (frequency <= highest)
    return band


def _bounded(value, low, high):
    return low * (high / low) ** ((1 + np.tanh(value)) / 2)


def _unbounded(value, low, high):
    return np.arctanh(2 * np.log(value / low) / np.log(high / low) - 1)


def _loop(parameters, feedback_factor, dc_gain, doublet_range):
    """The doublet pole is held between the bottom of the band and crossover, and the zero within
    DOUBLET_SPREAD of it: outside, the two trade places with the non-dominant pair."""
    unity, zeta, natural, ratio = np.exp(parameters[:4])
    pole = _bounded(parameters[4], *doublet_range)
    zero = pole * _bounded(parameters[5], 1 / DOUBLET_SPREAD, DOUBLET_SPREAD)
    return Loop(feedback_factor=feedback_factor, dc_gain=feedback_factor * dc_gain, unity_gain=unity,
                zeta=zeta, natural=natural, zero_ratio=ratio, doublet_pole=pole, doublet_zero=zero)


def _residual(parameters, frequency, data, weight, feedback_factor, dc_gain, doublet_range):
    ratio = _loop(parameters, feedback_factor, dc_gain, doublet_range).loop_gain(frequency) / data
    logarithm = np.log(ratio)
    phase = (logarithm.imag + np.pi) % (2 * np.pi) - np.pi
    return np.concatenate([weight * logarithm.real, weight * phase])


def _levenberg_marquardt(start, arguments):
    parameters = np.array(start, dtype=float)
    residual = _residual(parameters, *arguments)
    cost = residual @ residual
    damping = 1e-3
    for iteration in range(1, ITERATIONS + 1):
        jacobian = np.empty((residual.size, parameters.size))
        for k in range(parameters.size):
            nudged = parameters.copy()
            nudged[k] += 1e-6
            jacobian[:, k] = (_residual(nudged, *arguments) - residual) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        improved = False
        while damping < 1e12:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = parameters + step
            trial_residual = _residual(trial, *arguments)
            trial_cost = trial_residual @ trial_residual
            if np.isfinite(trial_cost) and trial_cost < cost:
                parameters, residual = trial, trial_residual
                converged = cost - trial_cost < 1e-12 * cost and np.max(np.abs(step)) < 1e-8
                cost = trial_cost
                damping = max(damping / 3, 1e-12)
                improved = True
                break
            damping *= 4
        if not improved or converged:
            return parameters, cost, iteration
    raise ModelError(f"the loop fit did not converge in {ITERATIONS} iterations")


def fit_loop(frequency, loop_gain, feedback_factor, dc_gain, lowest=LOWEST):
    """Deterministic fit from a few fixed starting points; raises ModelError when it does not
    converge or misses the data in the band by more than WORST_DB or WORST_DEG."""
    frequency, loop_gain = np.asarray(frequency, float), np.asarray(loop_gain, complex)
    band = fitted_band(frequency, loop_gain, lowest)
    if band.sum() < len(NAMES) * 2:
        raise ModelError(f"only {band.sum()} loop-gain points lie in the fitted band")
    frequency_band, data = frequency[band], loop_gain[band]

    # crossover, where the settling is decided, weighs most
    magnitude = np.abs(data)
    if magnitude[0] <= 1 or magnitude[-1] >= 1:
        raise ModelError("the loop gain does not cross 1 inside the fitted band")
    crossing = frequency_band[np.nonzero(magnitude < 1)[0][0]]
    weight = 1 / np.sqrt(1 + np.log(frequency_band / crossing) ** 2)
    unity = 2 * np.pi * crossing
    doublet_range = (2 * np.pi * frequency_band[0], unity)
    arguments = (frequency_band, data, weight, feedback_factor, dc_gain, doublet_range)

    best = None
    for natural in (2.0, 3.0, 5.0):
        for zeta in (0.5, 1.0):
            for doublet in (0.1, 0.3):
                start = np.concatenate([np.log([unity, zeta, natural * unity, 0.2]),
                                        [_unbounded(doublet * unity, *doublet_range), 0.1]])
                try:
                    parameters, cost, iterations = _levenberg_marquardt(start, arguments)
                except (ModelError, np.linalg.LinAlgError, FloatingPointError):
                    continue
                if best is None or cost < best[1]:
                    best = (parameters, cost, iterations)
    if best is None:
        raise ModelError("the loop fit did not converge from any starting point")

    loop = _loop(best[0], feedback_factor, dc_gain, doublet_range)
    ratio = loop.loop_gain(frequency_band) / data
    worst_db = float(np.max(np.abs(20 * np.log10(np.abs(ratio)))))
    worst_deg = float(np.max(np.abs(np.degrees(np.angle(ratio)))))
    if worst_db > WORST_DB or worst_deg > WORST_DEG:
        raise ModelError(f"the loop fit misses the data by {worst_db:.2f} dB and {worst_deg:.1f} degrees")
    return Fit(loop, (float(frequency_band[0]), float(frequency_band[-1])), worst_db, worst_deg, best[2])
