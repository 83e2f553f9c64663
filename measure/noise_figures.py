"""Figures of the noise bench: an estimate from .noise in hold plus the noise sampled in track.
Both are integrated over the band the deck states, above the bench's 1 Gohm DC-path poles."""

import math

from measure.noise import integrate_rms
from measure.opcheck import hold_check
from measure.setup import read_setup
from measure.wave import figure, read, run_folder


def band_rms(path, low, high):
    table = read(path, ["frequency", "onoise_spectrum"])
    return integrate_rms(table["frequency"], table["onoise_spectrum"], low, high)


def main():
    folder = run_folder()
    difference, _ = hold_check(folder)
    figure("op_error_mv", difference)
    band = read_setup(folder / "noise.setup")
    low, high = band["low_hz"], band["high_hz"]
    hold = band_rms(folder / "hold_noise.txt", low, high)
    sampled = band_rms(folder / "track_noise.txt", low, high)
    figure("hold_uvrms", 1e6 * hold)
    figure("sampled_uvrms", 1e6 * sampled)
    figure("out_uvrms", 1e6 * math.hypot(hold, sampled))
    figure("low_hz", low)
    figure("high_hz", high)


if __name__ == "__main__":
    main()
