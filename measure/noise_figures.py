"""Figures of the noise bench: an estimate from .noise in hold plus the noise sampled in track, at
the trim code that gives the most. Both are integrated over the band the deck states; the bench's
DC-state paths make no noise."""

import math
import re

from measure.noise import device_totals, group_powers, integrate_rms, read_ascii_raw
from measure.opcheck import hold_check
from measure.setup import read_setup
from measure.wave import MeasureError, figure, read, run_folder

# the codes the tester may pick
CODES = range(1, 7)

# device groups of the hold noise, first match wins
GROUPS = [
    ("stage1_pair", r"^xdut\.xota\.xm[12]\."),
    ("stage1_loads", r"^xdut\.xota\.xm[34]\."),
    ("stage1_tail", r"^xdut\.xota\.xm(t1|t1d|r1p|r1n)\."),
    ("stage2_pair", r"^xdut\.xota\.xm[67]\."),
    ("stage2_loads", r"^xdut\.xota\.xm[89]s?\."),
    ("stage2_tail", r"^xdut\.xota\.xmt2d?\."),
    ("stage3", r"^xdut\.xota\.xm1[0-3]\."),
    ("dfc", r"^xdut\.xota\.xu[pn]\d+\."),
    ("ota_other", r"^xdut\.xota\."),
    ("switches", r"^xdut\.xfa\."),
    ("cmfb", r"^xdut\.xcmfb(1|23)\."),
    ("bias_clocks", r"^xdut\.x(bias|clock|wires)\."),
    ("bench", r"^(?!xdut\.)"),
]


def net_group(drain, gate, source):
    """The group of one OTA transistor from the nets on its terminals, so that an extracted OTA,
    whose devices are renamed, is split like the schematic."""
    ends = {drain, source}
    if gate in ("inp", "inn"):
        return "stage1_pair" if ends & {"o1p", "o1n"} else "stage1_tail"
    if gate == "cm1":
        return "stage1_loads"
    if gate == "itail1":
        return "stage1_tail"
    if gate == "itail2":
        return "stage2_tail"
    if gate == "cm23":
        return "stage2_loads"
    if ends & {"n4p", "n4n"} or gate.startswith("en") or gate in ("vdd", "vss"):
        return "dfc"
    if gate in ("o1p", "o1n", "o2p", "o2n"):
        if ends & {"outp", "outn"}:
            return "stage3"
        if ends & {"o2p", "o2n"}:
            return "stage2_pair"
    return "ota_other"


def ota_groups(cells):
    """{device path: group} for the transistors of the ota subcircuit in a run's cells.spice."""
    groups, inside = {}, False
    for line in cells.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == "ota"
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            groups[f"xdut.xota.{fields[0].lower()}."] = net_group(fields[1], fields[2], fields[3])
    if not groups:
        raise MeasureError("no ota transistors in the run's cells")
    return groups


def band_rms(path, low, high):
    table = read(path, ["frequency", "onoise_spectrum"])
    return integrate_rms(table["frequency"], table["onoise_spectrum"], low, high)


def breakdown(path, total, low, high, by_nets=None):
    """Group powers of the per-device spectra, and how far their sum lies from the total, in %.
    by_nets ({device path prefix: group}) takes precedence over the name patterns."""
    names, columns = read_ascii_raw(path)
    if "frequency" not in columns:
        raise MeasureError(f"{path}: no frequency vector")
    devices = device_totals(names)
    if not devices:
        raise MeasureError(f"{path}: no per-device spectra")
    patterns = [(group, "^" + re.escape(prefix)) for prefix, group in (by_nets or {}).items()]
    powers = group_powers(columns["frequency"], columns, devices, patterns + GROUPS, low, high)
    return powers, 100.0 * abs(math.sqrt(sum(powers.values())) - total) / total


def largest(powers, count=5):
    """The count largest groups, largest first."""
    return sorted(powers.items(), key=lambda item: (-item[1], item[0]))[:count]


def code_noise(folder, low, high):
    """{code: hold noise in Vrms} over every code; a code the deck did not write fails."""
    return {code: band_rms(folder / f"hold_noise_{code}.txt", low, high) for code in CODES}


def worst_code(totals):
    """The code of the most noise, the lowest such code on a tie."""
    return max(sorted(totals), key=lambda code: totals[code])


def main():
    folder = run_folder()
    difference, _ = hold_check(folder)
    figure("op_error_mv", difference)
    band = read_setup(folder / "noise.setup")
    low, high = band["low_hz"], band["high_hz"]
    sampled = band_rms(folder / "track_noise.txt", low, high)
    holds = code_noise(folder, low, high)
    totals = {code: math.hypot(hold, sampled) for code, hold in holds.items()}
    code = worst_code(totals)
    try:
        cells = (folder / "cells.spice").read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the run's cells: {error}") from None
    powers, mismatch = breakdown(folder / f"hold_devices_{code}.raw", holds[code], low, high, ota_groups(cells))

    for each in CODES:
        print(f"code {each}: {1e6 * totals[each]:.1f} uVrms")
    print(f"worst at code {code}")
    figure("code", code)
    figure("hold_uvrms", 1e6 * holds[code])
    figure("sampled_uvrms", 1e6 * sampled)
    figure("out_uvrms", 1e6 * totals[code])
    figure("low_hz", low)
    figure("high_hz", high)

    # largest contributors of the hold part first, at the worst code
    for rank, (group, power) in enumerate(largest(powers), start=1):
        print(f"contributor {rank}: {group}")
        figure(f"hold_{group}_uvrms", 1e6 * math.sqrt(power))
    figure("breakdown_error_pct", mismatch)


if __name__ == "__main__":
    main()
