"""Tester trim of the gm4 damping code.

The tester drives alternate full-scale levels (+0.6 V and -0.6 V differential) and holds each once
at 5 MS/s, where the output has settled and the code does not matter because Cm2 blocks gm4 at DC.
Those held values are the reference of each level. It then holds both levels at 20, 26 and 32 MS/s
at every code from 0 to 7. The figure of a code is its worst absolute difference between a
fast-rate held value and the reference of the same level, over the three rates and both levels, and
the code of least worst difference is picked. Judging the magnitude at three rates keeps a ringing
residue that crosses zero at one rate from winning. Codes whose worst difference lies within the
tie band of the least count as tied, and a tie goes to the default code 3, else to the tied code of
least difference.

In simulation each level, rate and code is one noiseless held value, and the tie band is twice the
numerical resolution of the bench (the default code rerun at half the maximum step).

On a tester each level, rate and code, and each 5 MS/s reference, is the mean of at least 1000 held
samples. The standard error of a code's worst difference is sqrt(se_fast^2 + se_ref^2), from the
two means that set it (se = sample standard deviation / sqrt(n)). Code c is tied with the code of
least worst difference b when d_c - d_b <= 2 sqrt(se_c^2 + se_b^2), that is, when the two worst
differences lie less than two standard errors of their difference apart. Two codes of equal worst
difference then fall outside each other's band only about one time in twenty. The band treats the
two worst differences as independent, so it is a little wide where both share the same reference
mean, and a close code then goes to the default code rather than to noise.
"""

import math
import numbers

import numpy as np

from measure import pick
from measure.wave import MeasureError

CODES = tuple(range(8))
DEFAULT_CODE = pick.DEFAULT_CODE
RATES = (20, 26, 32)
REFERENCE_RATE = 5
LEVELS = (0.6, -0.6)
LEAST_SAMPLES = 1000


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{what} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{what} is {value}")
    return value


def _reference_values(reference):
    if set(reference) != set(LEVELS):
        raise MeasureError(f"the 5 MS/s reference holds levels {sorted(reference)}, not {sorted(LEVELS)}")
    return {level: _finite(reference[level], f"the 5 MS/s reference of {level:+} V") for level in LEVELS}


def _held_values(held):
    wanted = {(code, rate, level) for code in CODES for rate in RATES for level in LEVELS}
    missing = wanted - set(held)
    if missing:
        code, rate, level = min(missing)
        raise MeasureError(f"no held value at code {code}, {rate} MS/s, {level:+} V "
                           f"({len(missing)} missing)")
    extra = set(held) - wanted
    if extra:
        raise MeasureError(f"held values outside the procedure: {sorted(extra)[:3]}")
    return {key: _finite(value, f"the held value at {key}") for key, value in held.items()}


def worst_key(held, reference, code):
    """The rate and level of a code's worst difference from the reference, and that difference."""
    held = _held_values(held)
    reference = _reference_values(reference)
    worst = None
    for rate in RATES:
        for level in LEVELS:
            difference = abs(held[code, rate, level] - reference[level])
            if worst is None or difference > worst[2]:
                worst = (rate, level, difference)
    return worst


def worst_differences(held, reference):
    """Each code's worst |held value - reference of its level| over the fast rates and both levels.
    held is {(code, rate, level): value}, reference is {level: value}."""
    return {code: worst_key(held, reference, code)[2] for code in CODES}


def simulated_pick(held, reference, resolution):
    """The code the tester picks from single noiseless held values; ties within twice the resolution."""
    worst = worst_differences(held, reference)
    return pick.pick(worst, resolution), worst


def mean_and_error(samples):
    """Mean of one level's held samples and its standard error."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or len(values) < LEAST_SAMPLES:
        raise MeasureError(f"{values.size} held samples where the tester takes at least {LEAST_SAMPLES}")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a held sample is not a finite number")
    return float(values.mean()), float(values.std(ddof=1) / math.sqrt(len(values)))


def tie_bands(worst, spread):
    """Tie band of each code against the code of least worst difference:
    2 sqrt(se_c^2 + se_best^2), with se the standard error of each worst difference."""
    best = min(CODES, key=lambda code: (worst[code], code))
    return {code: 2 * math.hypot(spread[code], spread[best]) for code in CODES}


def tester_pick(samples, reference_samples):
    """The tester's pick from repeated held samples.
    samples is {(code, rate, level): held samples}, reference_samples is {level: held samples at 5 MS/s}.
    Returns the code, each code's worst difference and each code's tie band."""
    held = {key: mean_and_error(values) for key, values in samples.items()}
    reference = {level: mean_and_error(values) for level, values in reference_samples.items()}
    means = {key: mean for key, (mean, _) in held.items()}
    reference_means = {level: mean for level, (mean, _) in reference.items()}

    worst, spread = {}, {}
    for code in CODES:
        rate, level, difference = worst_key(means, reference_means, code)
        worst[code] = difference
        spread[code] = math.hypot(held[code, rate, level][1], reference[level][1])

    bands = tie_bands(worst, spread)
    return pick.choose(worst, bands, DEFAULT_CODE), worst, bands


def exhaustive_best(errors, resolution):
    """The code of least worst 20 MS/s held error (against the ideal input), ties to the default code."""
    _check_codes(errors)
    return pick.pick(errors, resolution)


def code_distance(code, errors, resolution):
    """Steps from the tester's pick to the nearest code tied for least 20 MS/s error."""
    _check_codes(errors)
    if code not in CODES:
        raise MeasureError(f"code {code} lies outside the trim range")
    return pick.distance(code, errors, resolution)


def edge_pick(code):
    """1 when the code lies at an end of the trim range."""
    if code not in CODES:
        raise MeasureError(f"code {code} lies outside the trim range")
    return 1 if code in (CODES[0], CODES[-1]) else 0


def _check_codes(errors):
    if set(errors) != set(CODES):
        raise MeasureError(f"20 MS/s errors for codes {sorted(errors)}, not {list(CODES)}")
