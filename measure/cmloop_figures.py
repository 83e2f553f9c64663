"""Figures of the common-mode loop bench: both loops at every trim code, judged on the worst."""

import math

from measure import loopgain
from measure.opcheck import worst_difference_mv
from measure.wave import MeasureError, figure, read, read_values, run_folder

CODES = range(8)
LOOPS = (("cm1", "1"), ("cm23", "23"))


def hold_state_error(folder):
    """Worst difference in mV between an operating point (the default code's before the transient,
    then each code's) and the last point of the hold transient, with the file and node it occurs at."""
    names = ["hold_op.txt"] + [f"hold_op{code}.txt" for code in CODES]
    points = {name: read_values(folder / name) for name in names}
    nodes = sorted(points["hold_op.txt"])
    table = read(folder / "hold_tran.txt", nodes)
    transient = {node: table[node][-1] for node in nodes}
    worst = (-1.0, None, None)
    for name, point in points.items():
        difference, node = worst_difference_mv(point, transient, nodes)
        if difference > worst[0]:
            worst = (difference, name, node)
    return worst


def loop_gains(folder, name):
    """{code: (freq, loop gain)} of one loop, from its injection tables at every code."""
    return {code: loopgain.injected(folder / f"{name}_v{code}.txt", folder / f"{name}_i{code}.txt")
            for code in CODES}


def worst(found):
    """The code with the least phase margin, and its (margin, crossing, low-frequency gain)."""
    if not found:
        raise MeasureError("no code to judge")
    code = min(found, key=lambda code: found[code][0])
    return code, found[code]


def main():
    folder = run_folder()
    difference, _, _ = hold_state_error(folder)
    figure("op_error_mv", difference)
    for name, label in LOOPS:
        found = {}
        for code, (freq, loop) in loop_gains(folder, name).items():
            margin, crossing = loopgain.phase_margin(freq, loop)
            found[code] = (margin, crossing, 20 * math.log10(abs(loop[0])))
            figure(f"pm{label}_code{code}_deg", margin)
        code, (margin, crossing, _) = worst(found)
        figure(f"pm{label}_deg", margin)
        figure(f"pm{label}_code", code)
        figure(f"ugf{label}_mhz", crossing / 1e6)
        figure(f"low_gain{label}_db", min(value[2] for value in found.values()))


if __name__ == "__main__":
    main()
