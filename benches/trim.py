"""Trim bench: the tester procedure on the transistors, the exhaustive 20 MS/s sweep it is judged
against, and the settling figures at the picked code. Run by signoff as a command bench."""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import trim  # noqa: E402
from measure import held, pick  # noqa: E402
from measure.hold_figures import sample_errors  # noqa: E402
from measure.loop_figures import loop_gain_margin  # noqa: E402
from measure.wave import MeasureError, figure, read, run_folder, supply_voltage  # noqa: E402
from sizing import spice  # noqa: E402
from trim import stimulus  # noqa: E402

STEP = 0.5
FULL_SCALE = 0.6
MAX_STEP = 100e-12
SAMPLES = 4
WARMUP = 200e-9
COLUMNS = ["time", "vout", "vin", "v(ph1)", "v(ph2)"]

TESTER = [(rate * 1e6, 2, FULL_SCALE) for rate in trim.RATES]
REFERENCE = [(trim.REFERENCE_RATE * 1e6, 2, FULL_SCALE)]
SETTLING = [(20e6, SAMPLES, STEP), (40e6, SAMPLES, STEP)]
OFFSET = [(20e6, 2, STEP)]

# ngspice runs at once, one thread each, every run in a folder of its own
WORKERS = min(4, len(os.sched_getaffinity(0)))


def deck(body, **params):
    """A run deck: signoff's models and cells, then the body with its includes resolved."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    overrides = "".join(f".param {key}={value}\n" for key, value in params.items())
    return f"* trim run\n{header}\n{cells}\n{body.replace('$ROOT', str(ROOT))}\n{overrides}.end\n"


def settle_body(sequence, code, vdd, max_step, table, top):
    return f"""
.include $ROOT/circuits/fa.spice
.include $ROOT/circuits/sha.spice
.include $ROOT/benches/common/sha_probed.spice
.include $ROOT/benches/common/supply.spice
.param track=0
{stimulus.fixture(sequence, vdd, code)}
xdut inp inn outp outn ph1 ph1a ph2 iref trim0 trim1 trim2 vdd 0 {top}
.include $ROOT/benches/common/sha_state.spice
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 10p {sequence.stop:.10g} 0 {max_step:.4g}
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata {table} vout vin v(ph1) v(ph2)
.endc
"""


def run(folder, name, steps, code, vdd, max_step=MAX_STEP, offset=None):
    """One transient of a clock sequence; returns each sample with its held value and held error.
    With an offset the amplifier input carries it through sha_probed."""
    sequence = stimulus.sequence(steps, warmup=WARMUP)
    table_name = f"{name}.txt"
    params = {}
    top = "sha"
    if offset is not None:
        params["vos"] = offset
        top = "sha_probed"
    body = settle_body(sequence, code, vdd, max_step, table_name, top)
    place = folder / name
    spice.run(deck(body, **params), place, name=name, timeout=3600)

    table = read(place / table_name, COLUMNS)
    first = sequence.samples[0].taken - stimulus.MATCH
    pairs, errors = sample_errors(table, vdd, first)
    found = stimulus.match(sequence, pairs)
    error_of = dict(zip(pairs, errors))
    return [(sample, held.value_at(table["time"], table["vout"], pair[1]), error_of[pair])
            for sample, pair in zip(sequence.samples, found)]


def at_rate(measured, rate):
    chosen = [entry for entry in measured if entry[0].rate == rate]
    if not chosen:
        raise MeasureError(f"no samples at {rate / 1e6:g} MS/s")
    return chosen


def tester_values(measured, code):
    """{(code, rate, level): held value} of one tester run."""
    values = {}
    for sample, value, _ in measured:
        key = (code, round(sample.rate / 1e6), sample.level)
        if key in values:
            raise MeasureError(f"two samples at {key}")
        values[key] = value
    return values


def main():
    folder = run_folder()
    vdd = supply_voltage()
    started = time.monotonic()
    default = trim.DEFAULT_CODE

    with ThreadPoolExecutor(WORKERS) as pool:
        # tester: 5 MS/s reference at the default code, then every code at 20, 26 and 32 MS/s, and
        # the default code again at half the maximum step for the numerical resolution; the
        # longest run goes first
        finer_job = pool.submit(run, folder, f"code{default}_half", TESTER, default, vdd, MAX_STEP / 2)
        reference_job = pool.submit(run, folder, "reference", REFERENCE, default, vdd)
        code_jobs = {code: pool.submit(run, folder, f"code{code}", TESTER, code, vdd) for code in trim.CODES}
        reference = {sample.level: value for sample, value, _ in reference_job.result()}
        static = {sample.level: error for sample, _, error in reference_job.result()}
        runs = {code: job.result() for code, job in code_jobs.items()}
        finer = finer_job.result()

        tester = {}
        for code, measured in runs.items():
            tester.update(tester_values(measured, code))
        resolution = max(max(abs(a[1] - b[1]), abs(a[2] - b[2])) for a, b in zip(runs[default], finer))
        code, differences = trim.simulated_pick(tester, reference, resolution)

        # settling figures at the picked code
        settling_job = pool.submit(run, folder, "settling", SETTLING, code, vdd)
        shifted_jobs = [pool.submit(run, folder, f"offset{index}", OFFSET, code, vdd, offset=offset)
                        for index, offset in enumerate((15e-3, -15e-3))]
        margin_job = pool.submit(loop_gain_margin, folder, deck, code)
        settling = settling_job.result()
        shifted = [job.result() for job in shifted_jobs]
        margin = margin_job.result()

    # exhaustive sweep: the same 20 MS/s samples against the ideal input
    errors = {each: max(abs(error) for _, _, error in at_rate(measured, 20e6)) for each, measured in runs.items()}
    best = trim.exhaustive_best(errors, resolution)

    for each in trim.CODES:
        figure(f"diff_code{each}_mv", 1000 * differences[each])
    for each in trim.CODES:
        figure(f"error_code{each}_mv", 1000 * errors[each])
    # the parts of those: each rate's residue of the + level, and the static error of each level
    for each in trim.CODES:
        for rate in trim.RATES:
            level = max(trim.LEVELS)
            figure(f"residue{rate}_code{each}_uv", 1e6 * (tester[each, rate, level] - reference[level]))
    for level in trim.LEVELS:
        figure(f"static_{'plus' if level > 0 else 'minus'}_uv", 1e6 * static[level])
    figure("resolution_mv", 1000 * resolution)
    figure("code", code)
    figure("best_code", best)
    figure("code_distance", trim.code_distance(code, errors, resolution))
    figure("edge_pick", trim.edge_pick(code))
    figure("tied_codes", len(pick.tied(differences, resolution)))
    figure("error_pct", held.error_pct([error for _, _, error in at_rate(settling, 20e6)], STEP))
    figure("error_40_pct", held.error_pct([error for _, _, error in at_rate(settling, 40e6)], STEP))
    figure("pm_deg", margin)
    figure("offset_step_error_pct",
           max(held.step_error_pct([error for _, _, error in measured], STEP) for measured in shifted))
    figure("seconds", time.monotonic() - started)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RuntimeError, KeyError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
