"""Figures of the common-mode loop bench."""

import math

from measure import loopgain
from measure.opcheck import hold_check
from measure.wave import figure, run_folder


def main():
    folder = run_folder()
    difference, _ = hold_check(folder)
    figure("op_error_mv", difference)
    for name, label in (("cm1", "1"), ("cm23", "23")):
        freq, loop = loopgain.injected(folder / f"{name}_v.txt", folder / f"{name}_i.txt")
        margin, crossing = loopgain.phase_margin(freq, loop)
        figure(f"pm{label}_deg", margin)
        figure(f"ugf{label}_mhz", crossing / 1e6)
        figure(f"low_gain{label}_db", 20 * math.log10(abs(loop[0])))


if __name__ == "__main__":
    main()
