"""Drain-source margin (Vds - Vdsat) of the DFC devices and of stage 3's drivers at the held levels."""

from measure.edges import crossings
from measure.held import settling_time, value_at
from measure.wave import MeasureError

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
QUANTITIES = ("vds", "vdss", "ids")
GROUPS = {"dfc": ("n4p", "n4n"), "stage3": ("outp", "outn")}

# A switched-off DFC unit carries leakage alone (nA against tens of uA), and its Vds means nothing.
CONDUCTING = 0.01

# The margin counts from where the output stands within 1% of its level: node 4's common mode
# still drifts there while the loop's linear settling, which the DFC damps, runs.
SETTLED = 0.01


def instance_of(circuits, parent, child):
    """Name of the one instance of subcircuit child inside parent, from measure.amplifier's
    subcircuits()."""
    if parent not in circuits:
        raise MeasureError(f"no subcircuit {parent}")
    names = [words[0] for words in circuits[parent][1]
             if words[0].startswith("x") and [word for word in words[1:] if "=" not in word][-1:] == [child]]
    if len(names) != 1:
        raise MeasureError(f"{parent} holds {len(names)} instances of {child}")
    return names[0]


def groups(devices):
    """{group: [(path, model)]} of measure.amplifier Devices: the DFC devices have a channel
    terminal on node 4, stage 3's drivers one on an output. Each group must hold both polarities
    on both sides."""
    found = {group: [] for group in GROUPS}
    for device in devices:
        for group, nets in GROUPS.items():
            if device.drain in nets or device.source in nets:
                found[group].append((device.path, device.model))
    for group, members in found.items():
        models = {model for _, model in members}
        if models != set(MOS) or len(members) < 4:
            raise MeasureError(f"{group}: {len(members)} devices of {sorted(models)}, not both kinds on both sides")
    return found


def vector(prefix, path, model, quantity):
    """The operating-point vector of a kit MOS: its PSP instance is n<model> inside the kit's
    subcircuit."""
    return f"@n.{prefix}.{path}.n{model}[{quantity}]"


def holds(time, hold, level, after):
    """(start, end) of each hold that ends later than `after`."""
    rises = crossings(time, hold, level, falling=False)
    found = []
    for end in crossings(time, hold, level, falling=True):
        starts = [rise for rise in rises if rise < end]
        if end > after and starts:
            found.append((starts[-1], end))
    if not found:
        raise MeasureError("no whole hold after the warm-up")
    return found


def least_over(time, values, opens, closes):
    """Smallest value from opens to closes, with both ends interpolated."""
    inside = [value_at(time, values, opens), value_at(time, values, closes)]
    inside += [value for t, value in zip(time, values) if opens < t < closes]
    return min(inside)


def held_window(time, output, start, end, level):
    """(from, to): the part of a hold where the output stands within SETTLED of its level, up to
    the end of the hold, and the sign of that level. A level more than 10% off +-level fails, and
    so does an output that stands at its level for less than a quarter of the hold."""
    held = value_at(time, output, end)
    if abs(abs(held) - level) > 0.1 * level:
        raise MeasureError(f"held level {held:.4g} V at {end:.4g} s, not +-{level:g} V")
    settling = settling_time(time, output, start, end, held, SETTLED * level)
    if not settling < 0.75 * (end - start):
        raise MeasureError(f"the hold ending at {end:.4g} s does not settle to its level")
    return (start + settling, end), (1 if held > 0 else -1)


def margins(table, members, prefix, holds, output, level, at_end=False):
    """{(path, sign): least Vds - Vdsat in V} while the output stands at its level (or at the end
    of the hold alone), in the last hold of each sign, for each member that conducts at the end of
    that hold."""
    time = table["time"]
    chosen = {}
    for start, end in holds:
        window, sign = held_window(time, table[output], start, end, level)
        chosen[sign] = (end, end) if at_end else window
    if set(chosen) != {1, -1}:
        raise MeasureError("the record does not hold both levels")
    found = {}
    for sign, (opens, closes) in chosen.items():
        currents = {}
        for path, model in members:
            for quantity in QUANTITIES:
                if vector(prefix, path, model, quantity) not in table:
                    raise MeasureError(f"no vector {vector(prefix, path, model, quantity)}")
            currents[path] = abs(value_at(time, table[vector(prefix, path, model, "ids")], closes))
        largest = max(currents.values())
        if not largest > 0:
            raise MeasureError("no device of the group conducts")
        for path, model in members:
            if currents[path] < CONDUCTING * largest:
                continue
            vds = table[vector(prefix, path, model, "vds")]
            vdss = table[vector(prefix, path, model, "vdss")]
            margin = [drain - saturation for drain, saturation in zip(vds, vdss)]
            found[(path, sign)] = least_over(time, margin, opens, closes)
    return found


def least(found):
    """The smallest margin and its (path, sign)."""
    if not found:
        raise MeasureError("no margins to judge")
    key = min(found, key=found.get)
    return found[key], key
