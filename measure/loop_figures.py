"""Figures of the loop bench: phase margin at every code and the DFC stage's operating point."""

from pathlib import Path

from measure import loopgain
from measure.opcheck import hold_check
from measure.wave import MeasureError, figure, read, replace_once, run_folder

ROOT = Path(__file__).resolve().parent.parent
CODES = range(8)


def loop_gain(folder, code):
    return loopgain.injected(folder / f"loop{code}_v.txt", folder / f"loop{code}_i.txt")


def margins(folder):
    return {code: loopgain.phase_margin(*loop_gain(folder, code)) for code in CODES}


def dfc_points(folder):
    table = read(folder / "dfc.txt", ["code", "supply", "n4p", "n4n", "outp", "outn"], rows=len(CODES))
    if [int(code) for code in table["code"]] != list(CODES):
        raise MeasureError(f"dfc.txt lists codes {table['code']}")
    return table


HOLD_CHECK = (r"^op\nprint [^\n]*> hold_op\.txt\ntran [^\n]*\nwrdata hold_tran\.txt [^\n]*\n"
              r"destroy all\n")


def single_code_body(code):
    """The loop bench at one code alone. Its check of the hold state against a transient is left
    out, because the loop bench's own row makes it and it took a third of a model bench run."""
    body = (ROOT / "benches" / "loop.spice").read_text().partition("\n")[2]
    body = replace_once(body, r"^(\s*)foreach code [0-9 ]+$", rf"\g<1>foreach code {code}", "benches/loop.spice")
    return replace_once(body, HOLD_CHECK, "", "benches/loop.spice")


def loop_gain_margin(folder, deck, code):
    """Phase margin at one code, from a run of the loop deck in its own folder (used by trim)."""
    from sizing import spice

    run = Path(folder) / "loop"
    spice.run(deck(single_code_body(code)), run, name="loop", timeout=3600)
    return loopgain.phase_margin(*loop_gain(run, code))[0]


def main():
    folder = run_folder()
    difference, node = hold_check(folder)
    figure("op_error_mv", difference)

    found = margins(folder)
    for code, (margin, crossing) in found.items():
        figure(f"pm_code{code}_deg", margin)
        figure(f"ugf_code{code}_mhz", crossing / 1e6)
    figure("pm_min_deg", min(margin for margin, _ in found.values()))

    table = dfc_points(folder)
    for code in CODES:
        figure(f"n4_code{code}_mv", 1000 * max(abs(table["n4p"][code] - table["outp"][code]),
                                               abs(table["n4n"][code] - table["outn"][code])))
    figure("n4_max_mv", 1000 * max(max(abs(table["n4p"][code] - table["outp"][code]),
                                       abs(table["n4n"][code] - table["outn"][code])) for code in CODES))
    for code in CODES[1:]:
        figure(f"dfc_step_code{code}_ua", 1e6 * (table["supply"][code] - table["supply"][code - 1]))
    figure("gm4_monotonic", 1 if loopgain.monotonic(table["supply"]) else 0)


if __name__ == "__main__":
    main()
