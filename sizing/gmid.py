"""gm/ID tables of sg13_lv nmos and pmos, swept in ngspice.

Writes build/gmid/{nmos,pmos}_{temp}.csv with one row per (L, Vds, Vgs) of a 5 um wide,
single-finger device at tt. Currents and capacitances are per um of width.
"""

import argparse
import csv
from pathlib import Path

import numpy as np

from sizing import spice

LENGTHS_UM = [0.13, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 1.0]
VDS = [0.15, 0.3, 0.6]
TEMPS = [27, -40, 85]
WIDTH_UM = 5.0
VGS_STEP = 0.01
VGS_MAX = 1.2

QUANTITIES = ["ids", "gm", "gds", "cgg", "cgd", "cdd", "cjd", "vth", "vdss", "sid"]
COLUMNS = ["l_um", "vds", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_ghz", "cgg_ff_per_um",
           "cgd_ff_per_um", "cdd_ff_per_um", "vth", "vdsat", "sid_per_um"]


def deck(device, temp):
    """One device on a dc sweep of Vgs, looped over L and Vds in the control section.
    A pmos is swept with its terminals mirrored (gate and drain below the source)."""
    sign = -1 if device == "pmos" else 1
    inst = "n.xm1.nsg13_lv_" + device
    lines = [
        f"gm/ID sweep {device} {temp} C",
        spice.header("tt", temp),
        f".param lx={LENGTHS_UM[0]}u",
        "vd d 0 0",
        "vg g 0 0",
        f"xm1 d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={{lx}} ng=1",
        ".control",
    ]
    # op at each point: the PSP (OSDI) operating-point values are not updated along a dc sweep
    values = " ".join(f"$&@{inst}[{q}]" for q in QUANTITIES)
    for length in LENGTHS_UM:
        lines += [f"alterparam lx = {length}u", "reset"]
        for vds in VDS:
            lines += [
                f"alter vd dc = {sign * vds}",
                "let vgs = 0",
                f"while abs(vgs) < {VGS_MAX + VGS_STEP / 2}",
                "  alter vg dc = $&vgs",
                "  op",
                f"  echo $&vgs {values} >> sweep_{length}_{vds}.txt",
                "  destroy all",
                f"  let vgs = vgs + {sign * VGS_STEP}",
                "end",
            ]
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def vgs_points():
    return int(round(VGS_MAX / VGS_STEP)) + 1


def read_sweep(path, points=None):
    """One line per point: Vgs, then the quantities in order."""
    points = vgs_points() if points is None else points
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (points, 1 + len(QUANTITIES)):
        raise RuntimeError(f"{path}: expected {points} points of {1 + len(QUANTITIES)} columns, got {data.shape}")
    vgs = np.abs(data[:, 0])
    return vgs, {q: data[:, i + 1] for i, q in enumerate(QUANTITIES)}


def sweep_rows(path, length, vds, points=None):
    """Table rows of one sweep. Every grid point is kept, however small its current: a cold
    PMOS carries under 1 pA at |Vgs| below 0.07 V and is still a valid point. A point that is
    not finite or carries no current is a failed operating point and stops the build."""
    vgs, q = read_sweep(path, points)
    ids = np.abs(q["ids"])
    gm = np.abs(q["gm"])
    gds = np.abs(q["gds"])
    cgg = np.abs(q["cgg"])
    values = np.column_stack([q[name] for name in QUANTITIES])
    failed = ~np.all(np.isfinite(values), axis=1) | (ids <= 0) | (gm <= 0) | (gds <= 0) | (cgg <= 0)
    if failed.any():
        raise RuntimeError(f"{path}: failed points at Vgs {vgs[failed].tolist()}")
    rows = []
    for k in range(len(vgs)):
        rows.append([
            length, vds, round(vgs[k], 4),
            ids[k] / WIDTH_UM,
            gm[k] / ids[k],
            gm[k] / gds[k],
            gm[k] / (2 * np.pi * cgg[k]) / 1e9,
            cgg[k] / WIDTH_UM * 1e15,
            abs(q["cgd"][k]) / WIDTH_UM * 1e15,
            (abs(q["cdd"][k]) + abs(q["cjd"][k])) / WIDTH_UM * 1e15,
            abs(q["vth"][k]),
            abs(q["vdss"][k]),
            abs(q["sid"][k]) / WIDTH_UM,
        ])
    return rows


def table_rows(folder):
    rows = []
    for length in LENGTHS_UM:
        for vds in VDS:
            rows += sweep_rows(Path(folder, f"sweep_{length}_{vds}.txt"), length, vds)
    if not rows:
        raise RuntimeError(f"{folder}: no rows")
    return rows


def build(out):
    out = Path(out)
    for device in ("nmos", "pmos"):
        for temp in TEMPS:
            folder = out / "runs" / f"{device}_{temp}"
            # the deck appends to its sweep files, so a rerun starts from none
            for stale in folder.glob("sweep_*.txt"):
                stale.unlink()
            spice.run(deck(device, temp), folder)
            rows = table_rows(folder)
            with open(out / f"{device}_{temp}.csv", "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(COLUMNS)
                writer.writerows(rows)
            print(f"{device} {temp} C: {len(rows)} rows")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    build(parser.parse_args().out)
