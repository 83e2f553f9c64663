"""Extracted wiring capacitance of the OTA's p and n halves, and the p/n difference of the couplings
that set its systematic offset.

    python3 layout/symmetry.py build/extracted/ota.spice
"""

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout.draw import mirror
from layout.merge_fingers import MergeError, number

# the substrate, which Magic names after the ground port
GROUND = "vss"

NODES = (("o1p", "o1n"), ("o2p", "o2n"), ("n4p", "n4n"), ("outp", "outn"))
VICTIMS = (("o1p", "o1n"), ("inp", "inn"))
AGGRESSORS = ("eq", "eqb", "outn", "outp", "cm1", "cm23", "itail1")


class ExtractionError(RuntimeError):
    """The extracted netlist could not be read."""


def farads(text):
    try:
        return number(text)
    except MergeError as error:
        raise ExtractionError(str(error)) from None


def couplings(text):
    """{frozenset({a, b}): farads} summed over the capacitors of the first subcircuit."""
    inside = False
    seen = False
    pairs = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            if seen:
                break
            inside = seen = True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(fields) < 4 or "=" in fields[3]:
                raise ExtractionError(f"line {number}: cannot read the capacitor {line.strip()!r}")
            first, second = fields[1], fields[2]
            value = farads(fields[3])
            if value < 0:
                raise ExtractionError(f"line {number}: a negative capacitance")
            if first != second:
                key = frozenset((first, second))
                pairs[key] = pairs.get(key, 0.0) + value
    if not seen:
        raise ExtractionError("no .subckt in the netlist")
    if not pairs:
        raise ExtractionError("no capacitors in the netlist")
    return pairs


def between(pairs, first, second):
    return pairs.get(frozenset((first, second)), 0.0)


def totals(pairs, net):
    """(total, to ground, to other nets) of one net, in farads."""
    total = sum(value for key, value in pairs.items() if net in key)
    ground = between(pairs, net, GROUND)
    return total, ground, total - ground


def side_table(pairs):
    """Rows of (p net, n net, [(p figure, n figure)] for total, ground and other)."""
    return [(p, n, list(zip(totals(pairs, p), totals(pairs, n)))) for p, n in NODES]


def coupling_table(pairs):
    """Rows of (aggressor into the p victim, the same into the n victim, p value, n value); an
    aggressor that has a mirror image meets the n victim through that image."""
    known = {net for key in pairs for net in key}
    rows = []
    for p, n in VICTIMS:
        for aggressor in AGGRESSORS:
            image = mirror(aggressor) if mirror(aggressor) in known else aggressor
            rows.append((f"{aggressor} > {p}", f"{image} > {n}", between(pairs, aggressor, p), between(pairs, image, n)))
    return rows


def report(pairs):
    known = {net for key in pairs for net in key}
    missing = [net for pair in NODES + VICTIMS for net in pair if net not in known]
    if missing:
        raise ExtractionError(f"no capacitor on {', '.join(missing)}: not an extraction of the OTA")
    lines = ["Wiring capacitance per side (fF; ground is the substrate, vss)", "",
             f"{'net':<11}{'total':>9}{'ground':>9}{'other':>9}"]
    for p, n, figures in side_table(pairs):
        lines.append(f"{p + '/' + n:<11}" + "".join(f"{a * 1e15:>9.2f}" for a, _ in figures))
        lines.append(f"{'':<11}" + "".join(f"{b * 1e15:>9.2f}" for _, b in figures))
        lines.append(f"{'  p - n':<11}" + "".join(f"{(a - b) * 1e15:>9.3f}" for a, b in figures))
    lines += ["", "Couplings into the p and n victims (fF)", "",
              f"{'p side':<16}{'n side':<16}{'p':>8}{'n':>8}{'p - n':>9}"]
    for left, right, a, b in coupling_table(pairs):
        lines.append(f"{left:<16}{right:<16}{a * 1e15:>8.3f}{b * 1e15:>8.3f}{(a - b) * 1e15:>9.3f}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        sys.exit(f"usage: {argv[0]} EXTRACTED")
    try:
        print(report(couplings(Path(argv[1]).read_text())))
    except (OSError, ExtractionError) as error:
        sys.exit(f"symmetry: {error}")


if __name__ == "__main__":
    main(sys.argv)
