"""Hold noise density at tt and 85 C, at the noisiest trim code, with its five largest device groups."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from plots import common  # noqa: E402
from measure import noise_figures  # noqa: E402
from measure.noise import device_totals, read_ascii_raw  # noqa: E402
from measure.setup import read_setup  # noqa: E402
from measure.wave import MeasureError, read  # noqa: E402

FOLDER = "tt_temp_85"
COUNT = 5


def group_of(device, patterns):
    """A device's group as measure.noise.group_powers assigns it, first pattern first."""
    path = device.split(".", 1)[1] if "." in device else device[len("onoise_"):]
    return next((group for group, pattern in patterns if re.search(pattern, path)), "other")


def group_densities(folder):
    """Band edges, frequency, the hold total density and the density of each of the largest groups
    (V/sqrt(Hz)), ranked by noise_figures as the noise bench ranks them."""
    band = read_setup(folder / "noise.setup")
    low, high = band["low_hz"], band["high_hz"]
    code = noise_figures.worst_code(noise_figures.code_noise(folder, low, high))
    spectrum, devices = folder / f"hold_noise_{code}.txt", folder / f"hold_devices_{code}.raw"
    total = read(spectrum, ["frequency", "onoise_spectrum"])
    try:
        cells = (folder / "cells.spice").read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the run's cells: {error}") from None
    by_nets = noise_figures.ota_groups(cells)
    hold = noise_figures.band_rms(spectrum, low, high)
    powers, _ = noise_figures.breakdown(devices, hold, low, high, by_nets)
    ranked = noise_figures.largest(powers, COUNT)

    names, columns = read_ascii_raw(devices)
    patterns = [(group, "^" + re.escape(prefix)) for prefix, group in by_nets.items()] + noise_figures.GROUPS
    frequency = columns["frequency"]
    densities = {group: [0.0] * len(frequency) for group, _ in ranked}
    for device in device_totals(names):
        group = group_of(device, patterns)
        if group in densities:
            densities[group] = [sum_ + value * value for sum_, value in zip(densities[group], columns[device])]
    groups = [(group, [math.sqrt(value) for value in densities[group]], math.sqrt(power)) for group, power in ranked]
    return code, (low, high), frequency, (total["frequency"], total["onoise_spectrum"], hold), groups


def draw(args):
    folder = args.run / "sha" / "spec" / "noise" / FOLDER
    code, (low, high), frequency, (total_frequency, total, hold), groups = group_densities(folder)
    figure, axes = common.new_figure()
    axes.loglog(total_frequency, [1e9 * value for value in total], color="black", lw=1.6,
                label=f"hold total, {1e6 * hold:.0f} uVrms")
    for group, density, rms in groups:
        axes.loglog(frequency, [1e9 * value for value in density], lw=1, label=f"{group}, {1e6 * rms:.0f} uVrms")
    axes.set_xlim(max(low, 1e5), high)
    axes.set_ylim(1e-1, 1e2)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise density (nV/sqrt(Hz))")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, loc="upper right")
    files = (f"sha/spec/noise/{FOLDER}/hold_noise_{code}.txt and hold_devices_{code}.raw, .noise in hold, "
             f"code {code}, the noisiest of 1 to 6, "
             f"rms from {low / 1e3:g} kHz to {high / 1e9:g} GHz; an estimate")
    common.save(figure, args.out, "Differential output noise density in hold, tt at 85 C, five largest groups",
                common.footnote(args, files, common.sha_source(args.clone, "noise")))


def main(argv=None):
    return common.run_main("noise_density", draw, argv)


if __name__ == "__main__":
    sys.exit(main())
