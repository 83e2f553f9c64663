"""The code pick of the trim search and its distance to the best code."""

from measure.wave import MeasureError

DEFAULT_CODE = 3


def _check(errors, resolution):
    if not errors:
        raise MeasureError("no codes to pick from")
    if resolution is None or not resolution >= 0:
        raise MeasureError(f"resolution {resolution} is not a non-negative number")
    for code, error in errors.items():
        if not error >= 0:
            raise MeasureError(f"code {code} has error {error}")


def tied(errors, resolution):
    """Codes within twice the numerical resolution of the least error."""
    _check(errors, resolution)
    best = min(errors.values())
    return sorted(code for code, error in errors.items() if error <= best + 2 * resolution)


def pick(errors, resolution, default=DEFAULT_CODE):
    """The default code where it is tied for least error, else the code of least error."""
    candidates = tied(errors, resolution)
    if default in candidates:
        return default
    return min(candidates, key=lambda code: (errors[code], code))


def distance(code, errors, resolution):
    """Steps from code to the nearest code tied for least error."""
    return min(abs(code - other) for other in tied(errors, resolution))
