"""Reading the tables that the decks write with wrdata (wr_singlescale, wr_vecnames)."""

import math
import os
import re
from pathlib import Path


class MeasureError(RuntimeError):
    """A measurement could not be made from what the simulation wrote."""


def read(path, columns=None, rows=2):
    """Return {name: list of floats}. A complex vector takes two columns, named NAME and NAME.imag.
    Any missing file, missing column, short row or non-number raises MeasureError."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < rows + 1:
        raise MeasureError(f"{path}: fewer than {rows} data rows")
    header = []
    for name in lines[0]:
        header.append(f"{name}.imag" if name in header else name)
    table = {name: [] for name in header}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} values under {len(header)} names")
        for name, text in zip(header, row):
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {text!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {text}")
            table[name].append(value)
    for name in columns or []:
        if name not in table:
            raise MeasureError(f"{path}: no column {name!r} (has {', '.join(header)})")
    return table


def read_values(path, names=None):
    """Return {name: float} from 'name = value' lines, as ngspice's print writes them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, sign, text = line.partition(" = ")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read {line!r}") from None
        if not sign or not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: cannot read {line!r}")
        values[name.strip()] = value
    for name in names or []:
        if name not in values:
            raise MeasureError(f"{path}: no value for {name}")
    return values


def supply_voltage():
    """The corner's vdd, which signoff gives every post script and command bench."""
    try:
        value = float(os.environ.get("SIGNOFF_VDD", "nan"))
    except ValueError:
        value = math.nan
    if not value > 0:
        raise MeasureError("SIGNOFF_VDD is not set")
    return value


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def figure(name, value, digits=6):
    """Print one figure the way signoff reads it; a non-finite value is an error, never a figure."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} has no finite value ({value})")
    print(f"{name} = {value:.{digits}g}")


def replace_once(text, pattern, new, where):
    """A deck edit that must find exactly one line to change, so a changed bench fails."""
    found = re.findall(pattern, text, flags=re.M)
    if len(found) != 1:
        raise MeasureError(f"{where}: {len(found)} lines match {pattern!r}")
    return re.sub(pattern, new, text, flags=re.M)
