"""Figures of the startup, power and offset benches."""

import sys

from measure import edges, held, supply
from measure.wave import MeasureError, figure, read, run_folder, supply_voltage

STEP = 0.5
# four cycles at 20 MS/s: the trim bench's held values moved by under 1 uV from six to four
WARMUP = 200e-9
# The offset bench averages the holds that end at 124 and 174 ns. Over the 30 mismatch samples of
# the CI run of 2934511 (OTA extracted), their mean lay within 5.9 uV of the mean of the holds
# that end at 174 to 274 ns, and the spread of the offset moved from 2.5445 to 2.5444 mV.
OFFSET_AFTER = 75e-9


def startup(folder):
    table = read(folder / "startup.txt", ["time", "vout", "vin", "v(ph1)", "v(ph2)", "outcm"])
    pairs = edges.samples(table["time"], table["v(ph1)"], table["v(ph2)"], supply_voltage() / 2)
    if len(pairs) < 6:
        raise MeasureError(f"only {len(pairs)} held samples after power-up")

    # common mode first, so that a latched loop still leaves its figure
    figure("out_cm_mv", 1000 * held.worst_at_ends(table["time"], table["outcm"], pairs[5:]))
    error = held.held_errors(table["time"], table["vout"], table["vin"], pairs[5:6])
    figure("error_pct", held.error_pct(error, STEP))


def step(folder):
    table = read(folder / "step.txt", ["time", "vout", "vin", "v(ph1)", "v(ph2)"])
    pairs = edges.samples(table["time"], table["v(ph1)"], table["v(ph2)"], supply_voltage() / 2, after=WARMUP)
    if len(pairs) < 3:
        raise MeasureError(f"only {len(pairs)} held samples after the warm-up")
    errors = held.held_errors(table["time"], table["vout"], table["vin"], pairs)
    figure("step_error_pct", held.step_error_pct(errors, STEP))
    figure("error_pct", held.error_pct(errors, STEP))
    figure("samples", len(errors))


def power(folder):
    table = read(folder / "power.txt", ["time", "i(vdd)", "v(ph1)", "v(ph2)"])
    starts = edges.crossings(table["time"], table["v(ph1)"], supply_voltage() / 2, falling=False)
    if len(starts) < 3:
        raise MeasureError("fewer than two whole clock periods")
    watts = supply.supply_power(table["time"], table["i(vdd)"], supply_voltage(), starts[-3], starts[-1])
    figure("supply_mw", 1000 * watts)


def offset(folder):
    table = read(folder / "offset.txt", ["time", "vout", "vin", "v(ph1)", "v(ph2)"])
    pairs = edges.samples(table["time"], table["v(ph1)"], table["v(ph2)"], supply_voltage() / 2, after=OFFSET_AFTER)
    errors = held.held_errors(table["time"], table["vout"], table["vin"], pairs)
    figure("offset_mv", 1000 * sum(errors) / len(errors))
    figure("samples", len(errors))


if __name__ == "__main__":
    benches = {"startup": startup, "power": power, "offset": offset, "step": step}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: python3 -m measure.short_figures {'|'.join(benches)}")
    benches[sys.argv[1]](run_folder())
