"""Figures of the hold bench, from the tables it writes in its run folder."""

import sys

from measure import edges, held
from measure.setup import read_setup
from measure.wave import MeasureError, figure, read, run_folder, supply_voltage

STEP = 0.5
COLUMNS = ["time", "vout", "vin", "v(ph1)", "v(ph2)", "o1"]


def sample_errors(table, vdd, warmup):
    time = table["time"]
    pairs = edges.samples(time, table["v(ph1)"], table["v(ph2)"], vdd / 2, after=warmup)
    return pairs, held.held_errors(time, table["vout"], table["vin"], pairs)


def held_levels(table, pairs):
    """The input at each sampling instant."""
    return [held.value_at(table["time"], table["vin"], taken) for taken, _ in pairs]


def track_excursions(table, pairs):
    """Largest |output| and |stage-1 output| differences at the end of each measured track phase."""
    time = table["time"]
    out = max(abs(held.value_at(time, table["vout"], taken)) for taken, _ in pairs)
    first = max(abs(held.value_at(time, table["o1"], taken)) for taken, _ in pairs)
    return out, first


def hold_timing(table, pairs, vdd, tolerance):
    """Worst slewing and settling times over the measured holds, from each hold's start."""
    time = table["time"]
    starts = edges.hold_starts(time, table["v(ph2)"], vdd / 2)
    slewing, settling = 0.0, 0.0
    for taken, end in pairs:
        start = max(t for t in starts if t < end)
        final = held.value_at(time, table["vin"], taken)
        slewing = max(slewing, held.slewing_time(time, table["vout"], start, end))
        settling = max(settling, held.settling_time(time, table["vout"], start, end, final, tolerance))
    return slewing, settling


def with_offset(folder):
    """The hold_offset bench: step error and stage excursions with +-15 mV at the amplifier input."""
    vdd = supply_voltage()
    setup = read_setup(folder / "hold.setup")
    worst, track = 0.0, 0.0
    for offset in ("15m", "-15m"):
        table = read(folder / f"offset{offset}.txt", COLUMNS + ["o2"])
        pairs, errors = sample_errors(table, vdd, setup["warmup"])
        worst = max(worst, held.step_error_pct(errors, STEP))
        for taken, _ in pairs:
            track = max(track, abs(held.value_at(table["time"], table["o2"], taken)))
    figure("step_error_pct", worst)
    figure("track_o2_mv", 1000 * track)


def main():
    folder = run_folder()
    if sys.argv[1:] == ["offset"]:
        with_offset(folder)
        return
    if sys.argv[1:]:
        raise MeasureError(f"unknown arguments {sys.argv[1:]}")
    vdd = supply_voltage()
    setup = read_setup(folder / "hold.setup")
    fast = read(folder / "hold20.txt", COLUMNS)
    finer = read(folder / "hold20_half.txt", COLUMNS)
    slow = read(folder / "hold5.txt", COLUMNS)

    pairs, errors = sample_errors(fast, vdd, setup["warmup"])
    finer_pairs, finer_errors = sample_errors(finer, vdd, setup["warmup"])
    if len(finer_errors) != len(errors):
        raise MeasureError("the half-step run holds a different number of samples")
    slow_pairs, slow_errors = sample_errors(slow, vdd, setup["warmup_slow"])
    offset, gain_error = held.offset_and_gain_error(held_levels(slow, slow_pairs), slow_errors)
    resolution = max(abs(a - b) for a, b in zip(errors, finer_errors))
    out, first = track_excursions(fast, pairs)
    slewing, settling = hold_timing(fast, pairs, vdd, 1e-3 * STEP)

    figure("error_pct", held.error_pct(errors, STEP))
    figure("settled_error_pct", held.error_pct(slow_errors, STEP))
    figure("resolution_mv", 1000 * resolution)
    # settled at 5 MS/s, so only the static error is left: its level-independent part and its slope
    figure("offset_uv", 1e6 * abs(offset))
    figure("offset_signed_uv", 1e6 * offset)
    figure("gain_error_pct", 100 * gain_error)
    figure("samples", len(errors))
    figure("slewing_ns", 1e9 * slewing)
    figure("track_out_mv", 1000 * out)
    figure("track_o1_mv", 1000 * first)
    # last, because a hold that never settles to 0.1% has no settling time and fails the run
    figure("settling_ns", 1e9 * settling)


if __name__ == "__main__":
    main()
