"""Trim search: the 20 MS/s hold error of every code, the code picked from it, and the
40 MS/s error and loop phase margin at that code. Run by signoff as a command bench."""

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import held, pick  # noqa: E402
from measure.hold_figures import sample_errors  # noqa: E402
from measure.loop_figures import loop_gain_margin  # noqa: E402
from measure.wave import MeasureError, figure, read, run_folder, supply_voltage  # noqa: E402
from sizing import spice  # noqa: E402

CODES = range(8)
STEP = 0.5
WARMUP = 300e-9
MAX_STEP = 100e-12
COLUMNS = ["time", "vout", "vin", "v(ph1)", "v(ph2)"]


def deck(body, **params):
    """A run deck: signoff's models and cells, then the body with its includes resolved."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    overrides = "".join(f".param {key}={value}\n" for key, value in params.items())
    return f"* trim run\n{header}\n{cells}\n{body.replace('$ROOT', str(ROOT))}\n{overrides}.end\n"


def settle_body(period, samples, max_step, table, top="sha"):
    stop = WARMUP + (samples + 0.5) * period
    return f"""
.include $ROOT/circuits/fa.spice
.include $ROOT/circuits/sha.spice
.include $ROOT/benches/common/sha_probed.spice
.include $ROOT/benches/common/supply.spice
.include $ROOT/benches/common/sha_fixture.spice
xdut inp inn outp outn ph1 ph1a ph2 iref trim0 trim1 trim2 vdd 0 {top}
.include $ROOT/benches/common/sha_state.spice
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 10p {stop:.4g} 0 {max_step:.4g}
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata {table} vout vin v(ph1) v(ph2)
.endc
"""


def held_errors(folder, table, vdd):
    return sample_errors(read(folder / table, COLUMNS), vdd, WARMUP)[1]


def settle(folder, name, code, period, max_step, vdd, samples=4, offset=None):
    """Held errors of one run; with an offset, the amplifier input carries it through sha_probed."""
    table = f"{name}.txt"
    params = {"code": code, "period": period}
    top = "sha"
    if offset is not None:
        params["vos"] = offset
        top = "sha_probed"
    spice.run(deck(settle_body(period, samples, max_step, table, top), **params), folder, name=name, timeout=3600)
    return held_errors(folder, table, vdd)


def main():
    folder = run_folder()
    vdd = supply_voltage()
    started = time.monotonic()

    runs = {code: settle(folder, f"code{code}", code, 50e-9, MAX_STEP, vdd) for code in CODES}
    errors = {code: 1000 * max(abs(error) for error in samples) for code, samples in runs.items()}

    # numerical resolution: the default code again at half the maximum step
    default = pick.DEFAULT_CODE
    finer = settle(folder, f"code{default}_half", default, 50e-9, MAX_STEP / 2, vdd)
    if len(finer) != len(runs[default]):
        raise MeasureError("the half-step run holds a different number of samples")
    resolution = 1000 * max(abs(a - b) for a, b in zip(runs[default], finer))
    code = pick.pick(errors, resolution)

    fast = settle(folder, "rate40", code, 25e-9, MAX_STEP, vdd)
    shifted = [settle(folder, f"offset{index}", code, 50e-9, MAX_STEP, vdd, offset=offset)
               for index, offset in enumerate((15e-3, -15e-3))]
    margin = loop_gain_margin(folder, deck, code)

    for each in CODES:
        figure(f"error_code{each}_mv", errors[each])
    figure("resolution_mv", resolution)
    figure("code", code)
    figure("tied_codes", len(pick.tied(errors, resolution)))
    figure("error_pct", 100 * errors[code] / 1000 / STEP)
    figure("error_40_pct", held.error_pct(fast, STEP))
    figure("pm_deg", margin)
    figure("offset_step_error_pct", max(held.step_error_pct(samples, STEP) for samples in shifted))
    figure("seconds", time.monotonic() - started)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RuntimeError, KeyError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
