"""Error of one held level against time from the hold edge, at tt and ss_hot."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from plots import common  # noqa: E402
from measure import edges, held  # noqa: E402
from measure.setup import read_setup  # noqa: E402
from measure.wave import MeasureError, read  # noqa: E402

CORNERS = ("tt", "ss_hot")
STEP = 0.5
TOLERANCE = 1e-3 * STEP
COLUMNS = ["time", "vout", "vin", "v(ph1)", "v(ph2)"]


def held_level(folder, vdd):
    """Time from the hold edge (ph2 rising through vdd/2) and output error against the sampled input,
    over the last hold of the +0.5 V level, with its 0.1% settling time."""
    table = read(folder / "hold20.txt", COLUMNS)
    setup = read_setup(folder / "hold.setup")
    time = table["time"]
    pairs = edges.samples(time, table["v(ph1)"], table["v(ph2)"], vdd / 2, after=setup["warmup"])
    positive = [(taken, end) for taken, end in pairs if held.value_at(time, table["vin"], taken) > 0]
    if not positive:
        raise MeasureError(f"{folder / 'hold20.txt'}: no held sample of the positive level")
    taken, end = positive[-1]
    starts = [start for start in edges.hold_starts(time, table["v(ph2)"], vdd / 2) if taken < start < end]
    if not starts:
        raise MeasureError(f"{folder / 'hold20.txt'}: no hold edge between sampling and the end of hold")
    start = starts[-1]
    final = held.value_at(time, table["vin"], taken)
    since, error = [], []
    for t, value in zip(time, table["vout"]):
        if start <= t <= end:
            since.append(t - start)
            error.append(value - final)
    settling = held.settling_time(time, table["vout"], start, end, final, TOLERANCE)
    return since, error, settling


def draw(args):
    figure, axes = common.new_figure()
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:red")):
        since, error, settling = held_level(args.run / "sha" / "spec" / "hold" / corner,
                                            common.corner_vdd(args.clone, corner))
        label = f"{corner}: 0.1% reached {1e9 * settling:.1f} ns after the edge, {1e3 * error[-1]:+.3f} mV at the end"
        axes.plot([1e9 * t for t in since], [1e3 * e for e in error], color=colour, lw=1.2, label=label)
    axes.axhspan(-1e3 * TOLERANCE, 1e3 * TOLERANCE, color="0.85", label="0.1% of the 0.5 V level")
    axes.set_ylim(-2, 2)
    axes.set_xlim(0, None)
    axes.set_xlabel("time from the hold edge (ns)")
    axes.set_ylabel("output less sampled input (mV)")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, loc="lower right")
    files = "sha/spec/hold/{" + ",".join(CORNERS) + "}/hold20.txt, last +0.5 V level, default code"
    common.save(figure, args.out, "Held step at 20 MS/s, +0.5 V level",
                common.footnote(args, files, common.sha_source(args.clone, "hold")))


def main(argv=None):
    return common.run_main("held_step", draw, argv)


if __name__ == "__main__":
    sys.exit(main())
