"""Merge the fingers that Magic extracts one by one back into multi-finger MOS instances.

Magic writes every finger of a drawn device as its own instance. In parallel they are the same
device, and the kit's model takes them as one instance with ng fingers and the summed junction
areas and perimeters, which simulates about as fast as the schematic. Mismatch is drawn on the
summed area, as it is for the schematic's multi-finger devices. Capacitors, resistors and
every other line pass through unchanged.

    python3 layout/merge_fingers.py build/extracted/ota.spice build/extracted/ota_merged.spice
"""

import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(RuntimeError):
    """The netlist could not be read as an extracted subcircuit."""


def number(text):
    """A SPICE value with an optional scale letter, as the extraction writes it."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)", text.lower())
    if not match:
        raise MergeError(f"cannot read the value {text!r}")
    try:
        return float(match.group(1)) * UNITS[match.group(2)]
    except ValueError:
        raise MergeError(f"cannot read the value {text!r}") from None


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, {parameter: text}) of one MOS line, else None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS:
        return None
    parameters = {}
    for field in fields[6:]:
        key, sign, value = field.partition("=")
        if not sign:
            raise MergeError(f"cannot read {field!r} in {line!r}")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"no {key} in {line!r}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], parameters


def key_of(device):
    """Fingers merge when they share the model, the gate and bulk nets, the drain and source
    nets in either order, the length and the finger width."""
    _, drain, gate, source, bulk, model, parameters = device
    fingers = int(number(parameters.get("ng", "1")))
    return (model, gate, bulk, tuple(sorted((drain, source))), number(parameters["l"]),
            round(number(parameters["w"]) / fingers, 12), parameters.get("pre_layout", "0"))


def merged_line(group):
    name, drain, gate, source, bulk, model, parameters = group[0]
    fingers = sum(int(number(device[6].get("ng", "1"))) for device in group)
    totals = {key: sum(number(device[6].get(key, "0")) for device in group) for key in SUMMED}

    # Magic may extract a finger with drain and source swapped, so its junctions go to the
    # merged device's terminal on the same net, not to the one of the same name.
    for key, other in (("ad", "as"), ("pd", "ps")):
        totals[key] = sum(number(device[6].get(key if device[1] == drain else other, "0")) for device in group)
        totals[other] = sum(number(device[6].get(other if device[1] == drain else key, "0")) for device in group)
    fields = [name, drain, gate, source, bulk, model]
    fields += [f"{key}={totals[key]:.6g}" for key in ("ad", "pd", "as", "ps")]
    fields += [f"w={totals['w']:.6g}", f"l={parameters['l']}", f"ng={fingers}"]
    fields += [f"{key}={value}" for key, value in parameters.items() if key not in SUMMED + ("l", "ng")]
    return " ".join(fields)


def merge(text):
    """The netlist text with each set of parallel fingers written as one instance."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the netlist")
    groups, order, kept = {}, [], []
    for line in lines:
        device = parse_mos(line)
        if device is None:
            kept.append(line)
            continue
        key = key_of(device)
        if key not in groups:
            groups[key] = []
            order.append(key)
            kept.append(key)
        groups[key].append(device)
    if not groups:
        raise MergeError("no MOS devices in the netlist")
    out = [merged_line(groups[item]) if isinstance(item, tuple) else item for item in kept]
    return "* fingers merged by layout/merge_fingers.py\n" + "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit(f"usage: {argv[0]} EXTRACTED MERGED")
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text = merge(source.read_text())
    except (OSError, MergeError) as error:
        sys.exit(f"merge_fingers: {error}")
    target.write_text(text)
    print(f"merge_fingers: {sum(1 for line in text.splitlines() if parse_mos(line))} MOS instances in {target}")


if __name__ == "__main__":
    main(sys.argv)
