"""Running ngspice on the kit outside signoff (gm/ID sweeps, model parameters)."""

import os
import subprocess
from pathlib import Path

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"

CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ"),
    "ss": ("mos_ss", "res_wcs", "cap_wcs"),
    "ff": ("mos_ff", "res_bcs", "cap_bcs"),
}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, MODELS).is_dir():
        raise RuntimeError(f"no IHP SG13G2 models under PDK_ROOT={root!r}")
    return Path(root)


def header(process="tt", temp=27.0):
    """Model and temperature lines of a deck at one process corner."""
    if process not in CORNERS:
        raise ValueError(f"unknown process corner {process!r}")
    mos, res, cap = CORNERS[process]
    models = pdk_root() / MODELS
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
        f".temp {temp}",
    ]) + "\n"


def write_spiceinit(folder):
    """ngspice reads .spiceinit from its working folder; the PSP models are OSDI."""
    osdi = pdk_root() / OSDI
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc")]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, name="run", timeout=600):
    """Run one batch deck in its own folder and return its log; any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck} (exit {result.returncode}): {bad[:3]}")
    return log
