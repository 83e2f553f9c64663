"""The code pick of the trim search and its distance to the best code."""

import math

from measure.wave import MeasureError

DEFAULT_CODE = 3


def _check(errors):
    if not errors:
        raise MeasureError("no codes to pick from")
    for code, error in errors.items():
        if error is None or not error >= 0 or not math.isfinite(error):
            raise MeasureError(f"code {code} has error {error}")


def within(errors, bands):
    """Codes whose error lies within their own band of the least error."""
    _check(errors)
    if set(bands) != set(errors):
        raise MeasureError("the tie bands and the errors name different codes")
    for code, band in bands.items():
        if band is None or not band >= 0 or not math.isfinite(band):
            raise MeasureError(f"code {code} has tie band {band}")
    best = min(errors.values())
    return sorted(code for code, error in errors.items() if error <= best + bands[code])


def choose(errors, bands, default=DEFAULT_CODE):
    """The default code where it is tied for least error, else the tied code of least error."""
    candidates = within(errors, bands)
    if default in candidates:
        return default
    return min(candidates, key=lambda code: (errors[code], code))


def uniform(errors, resolution):
    """Tie bands of twice the numerical resolution for every code."""
    if resolution is None or not resolution >= 0 or not math.isfinite(resolution):
        raise MeasureError(f"resolution {resolution} is not a non-negative number")
    return {code: 2 * resolution for code in errors}


def tied(errors, resolution):
    """Codes within twice the numerical resolution of the least error."""
    return within(errors, uniform(errors, resolution))


def pick(errors, resolution, default=DEFAULT_CODE):
    """The default code where it is tied for least error, else the code of least error."""
    return choose(errors, uniform(errors, resolution), default)


def distance(code, errors, resolution):
    """Steps from code to the nearest code tied for least error."""
    return min(abs(code - other) for other in tied(errors, resolution))
