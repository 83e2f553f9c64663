"""Key = value settings that a deck writes beside its tables."""

from measure.wave import MeasureError


def read_setup(path):
    settings = {}
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        key, sign, value = line.partition("=")
        try:
            settings[key.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read {line!r}") from None
        if not sign or not key.strip():
            raise MeasureError(f"{path}:{number}: cannot read {line!r}")
    return settings
