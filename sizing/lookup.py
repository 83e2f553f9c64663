"""Look-ups in the gm/ID tables that sizing/gmid.py writes."""

import csv
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent.parent / "build" / "gmid"


@lru_cache(maxsize=None)
def table(device, temp=27, folder=str(TABLES)):
    path = Path(folder, f"{device}_{temp}.csv")
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run 'make gmid' first")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise RuntimeError(f"{path} is empty")
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


@dataclass
class Point:
    width_um: float
    vgs: float
    gm_id: float
    gm_gds: float
    ft_ghz: float
    cgg_ff: float
    vdsat: float


def curve(device, l_um, vds, temp=27):
    data = table(device, temp)
    pick = (np.isclose(data["l_um"], l_um)) & (np.isclose(data["vds"], vds))
    if not pick.any():
        raise ValueError(f"no {device} curve at L={l_um} um, Vds={vds} V, {temp} C")
    return {key: values[pick] for key, values in data.items()}


def size(device, l_um, gm_id, current, vds=0.3, temp=27):
    """Width and operating point of a device carrying `current` (A) at the given gm/ID.
    Only the strong-to-moderate inversion branch (Vgs above the gm/ID peak) is used."""
    data = curve(device, l_um, vds, temp)
    peak = int(np.argmax(data["gm_id"]))
    branch = {key: values[peak:] for key, values in data.items()}
    order = np.argsort(branch["gm_id"])
    gm_ids = branch["gm_id"][order]
    if not gm_ids[0] <= gm_id <= gm_ids[-1]:
        raise ValueError(f"gm/ID {gm_id} outside {gm_ids[0]:.1f}..{gm_ids[-1]:.1f} for {device} L={l_um}")

    def at(key):
        return float(np.interp(gm_id, gm_ids, branch[key][order]))

    width = current / at("id_per_um")
    return Point(width_um=width, vgs=at("vgs"), gm_id=gm_id, gm_gds=at("gm_gds"),
                 ft_ghz=at("ft_ghz"), cgg_ff=at("cgg_ff_per_um") * width, vdsat=at("vdsat"))


if __name__ == "__main__":
    import sys
    device, l_um, gm_id, current = sys.argv[1], float(sys.argv[2]), float(sys.argv[3]), float(sys.argv[4])
    vds = float(sys.argv[5]) if len(sys.argv) > 5 else 0.3
    temp = int(sys.argv[6]) if len(sys.argv) > 6 else 27
    print(size(device, l_um, gm_id, current, vds, temp))
