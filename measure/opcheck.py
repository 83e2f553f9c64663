"""Operating point of a small-signal deck against the hold transient it stands for."""

import math

from measure.wave import MeasureError

LIMIT_MV = 10.0


def worst_difference_mv(operating_point, transient, nodes):
    """Largest |op - transient| over the nodes, in mV, with the node it occurs at."""
    if not nodes:
        raise MeasureError("no nodes to compare")
    worst = (-1.0, None)
    for node in nodes:
        for source, values in (("operating point", operating_point), ("transient", transient)):
            if node not in values:
                raise MeasureError(f"{node} is missing from the {source}")
            if not isinstance(values[node], (int, float)) or not math.isfinite(values[node]):
                raise MeasureError(f"{node} in the {source} is {values[node]!r}")
        difference = 1000.0 * abs(operating_point[node] - transient[node])
        if difference > worst[0]:
            worst = (difference, node)
    return worst


def hold_check(folder):
    """Worst difference between the deck's operating point (hold_op.txt) and the last point of
    its hold transient (hold_tran.txt), over every node the operating point lists."""
    from measure.wave import read, read_values

    operating_point = read_values(folder / "hold_op.txt")
    table = read(folder / "hold_tran.txt", list(operating_point))
    transient = {name: table[name][-1] for name in operating_point}
    return worst_difference_mv(operating_point, transient, sorted(operating_point))
