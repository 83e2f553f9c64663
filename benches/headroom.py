"""Headroom bench: the DFC devices' and stage 3's Vds - Vdsat at the +-0.6 V held levels, at the
default code and at code 7. Run by signoff as a command bench."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import trim  # noqa: E402
from measure import amplifier, headroom  # noqa: E402
from measure.wave import MeasureError, figure, read, run_folder, supply_voltage  # noqa: E402
from sizing import spice  # noqa: E402

LEVEL = 0.6
CODES = (trim.DEFAULT_CODE, max(trim.CODES))
WARMUP = 190e-9


def deck(body):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return f"* headroom run\n{header}\n{cells}\n{body.replace('$ROOT', str(ROOT))}\n.end\n"


def body(code, vectors, table):
    # The OTA's devices are named as the simulated netlist names them (an extraction renumbers
    # them), so the saved vectors are listed here, found by their nets.
    saves = "\n".join(f"save {name}" for name in vectors)
    return f"""
.include $ROOT/circuits/fa.spice
.include $ROOT/circuits/sha.spice
.include $ROOT/benches/common/supply.spice
.include $ROOT/benches/common/sha_fixture.spice
xdut inp inn outp outn ph1 ph1a ph2 iref trim0 trim1 trim2 vdd 0 sha
.include $ROOT/benches/common/sha_state.spice
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
alterparam vstep = {LEVEL}
alterparam code = {code}
reset
save v(ph2) v(outp) v(outn)
{saves}
* four warm-up cycles, then the holds from 200 and 250 ns, of opposite levels
tran 10p 275n 0 100p
let vout = v(outp) - v(outn)
wrdata {table} v(ph2) vout {' '.join(vectors)}
.endc
"""


def devices():
    """The OTA's instance path in the deck and its groups of devices, from the simulated netlist."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    circuits = amplifier.subcircuits((ROOT / "circuits" / "sha.spice").read_text())
    prefix = f"xdut.{headroom.instance_of(circuits, 'sha', 'ota')}"
    return prefix, headroom.groups(amplifier.flatten(text, "ota").devices)


def run(folder, code, prefix, members):
    vectors = [headroom.vector(prefix, path, model, quantity)
               for group in members.values() for path, model in group for quantity in headroom.QUANTITIES]
    place = folder / f"code{code}"
    spice.run(deck(body(code, vectors, "headroom.txt")), place, name=f"code{code}", timeout=3600)
    return read(place / "headroom.txt", ["time", "v(ph2)", "vout"] + vectors)


def main():
    folder = run_folder()
    vdd = supply_voltage()
    prefix, members = devices()
    with ThreadPoolExecutor(len(CODES)) as pool:
        jobs = {code: pool.submit(run, folder, code, prefix, members) for code in CODES}
        tables = {code: job.result() for code, job in jobs.items()}

    rows = []
    worst = {(group, end): [] for group in members for end in ("", "_end")}
    for code, table in tables.items():
        holds = headroom.holds(table["time"], table["v(ph2)"], vdd / 2, WARMUP)
        for group, group_members in members.items():
            found = headroom.margins(table, group_members, prefix, holds, "vout", LEVEL)
            at_end = headroom.margins(table, group_members, prefix, holds, "vout", LEVEL, at_end=True)
            for end, margins in (("", found), ("_end", at_end)):
                margin, _ = headroom.least(margins)
                figure(f"{group}{end}_code{code}_mv", 1000 * margin)
                worst[group, end].append(margin)
            rows += [f"{code} {group} {'+' if sign > 0 else '-'} {path} {1000 * value:.1f} "
                     f"{1000 * at_end[path, sign]:.1f}" for (path, sign), value in sorted(found.items())]
    (folder / "headroom_devices.txt").write_text(
        "code group level device held_margin_mv end_margin_mv\n" + "\n".join(rows) + "\n")
    for (group, end), margins in worst.items():
        figure(f"{group}{end}_margin_mv", 1000 * min(margins))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RuntimeError, KeyError, OSError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        sys.exit(1)
