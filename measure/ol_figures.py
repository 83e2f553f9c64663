"""Figures of the open-loop bench."""

import math

from measure import loopgain
from measure.opcheck import hold_check
from measure.wave import figure, read, run_folder


def main():
    folder = run_folder()
    difference, _ = hold_check(folder)
    figure("op_error_mv", difference)
    table = read(folder / "ol.txt", ["frequency", "gain", "gain.imag"])
    gain = [complex(re, im) for re, im in zip(table["gain"], table["gain.imag"])]
    margin, crossing = loopgain.phase_margin(table["frequency"], gain)
    figure("dc_gain_db", 20 * math.log10(abs(gain[0])))
    figure("gbw_mhz", crossing / 1e6)
    figure("pm_deg", margin)


if __name__ == "__main__":
    main()
