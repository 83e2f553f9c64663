"""Integrated noise from a .noise density."""

import math
from pathlib import Path

from measure.wave import MeasureError


def integrate_rms(freq, density, low, high):
    """RMS value of a noise density (V/sqrt(Hz)) between low and high, by the trapezoid rule on
    the simulated points with the band edges interpolated on log frequency."""
    if len(freq) != len(density) or len(freq) < 2:
        raise MeasureError("frequency and density differ in length or are too short")
    # a raw file's sweep ends can differ from the stated band in the last digit
    if freq[0] * (1 - 1e-9) <= low < freq[0]:
        low = freq[0]
    if freq[-1] < high <= freq[-1] * (1 + 1e-9):
        high = freq[-1]
    if not freq[0] <= low < high <= freq[-1]:
        raise MeasureError(f"band {low:g} to {high:g} Hz is not inside the simulated {freq[0]:g} to {freq[-1]:g} Hz")
    power = [value * value for value in density]

    def at(f):
        for k in range(1, len(freq)):
            if freq[k] >= f:
                share = (math.log(f) - math.log(freq[k - 1])) / (math.log(freq[k]) - math.log(freq[k - 1]))
                return power[k - 1] + share * (power[k] - power[k - 1])
        return power[-1]

    points = [(low, at(low))] + [(f, p) for f, p in zip(freq, power) if low < f < high] + [(high, at(high))]
    total = sum((f1 - f0) * (p0 + p1) / 2 for (f0, p0), (f1, p1) in zip(points, points[1:]))
    return math.sqrt(total)


def read_ascii_raw(path):
    """Return (names, columns) of an ngspice raw file written with filetype=ascii. A real plot only:
    a missing file, a short Values section or a non-number raises MeasureError."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ascii raw file") from None
    names = []
    for line in lines[start + 1:start + 1 + count]:
        fields = line.split("\t")
        if len(fields) < 4:
            raise MeasureError(f"{path}: cannot read variable line {line!r}")
        names.append(fields[2])
    numbers = []
    for line in lines[values_at + 1:]:
        if not line.strip():
            continue
        try:
            numbers.append(float(line.split("\t")[-1]))
        except ValueError:
            raise MeasureError(f"{path}: {line!r} is not a number") from None
    if len(names) != count or len(numbers) != count * points or points < 2:
        raise MeasureError(f"{path}: {len(numbers)} values for {count} variables and {points} points")
    columns = {name: numbers[k::count] for k, name in reversed(list(enumerate(names)))}
    return names, columns


def device_totals(names):
    """The per-device output spectra among a noise1 plot's vectors. ngspice writes each device's
    total (onoise_n.x1.m1.model) and then its parts under the same name plus '_' or ' ' and a label."""
    devices = [name for name in names if name.startswith(("onoise_n.", "onoise_r.", "onoise_"))
               and name != "onoise_spectrum" and " " not in name]
    known = set(devices)
    return [name for name in devices
            if not any(name[:k] in known for k, letter in enumerate(name) if letter == "_" and k > 8)]


def group_powers(freq, columns, devices, groups, low, high):
    """Noise power of each device group in the band. groups is a list of (group, regex) tried in
    order on the device's instance path; a device that no pattern takes lands in 'other'."""
    import re

    powers = {}
    for device in devices:
        path = device.split(".", 1)[1] if "." in device else device[len("onoise_"):]
        name = next((group for group, pattern in groups if re.search(pattern, path)), "other")
        powers[name] = powers.get(name, 0.0) + integrate_rms(freq, columns[device], low, high) ** 2
    return powers
