"""Figures of the fa_caps bench: each summing node's capacitance to the reset clock and to its plate."""

import math

from measure.wave import MeasureError, figure, read, run_folder

# A coupling is read from the current that a 1 V drive pushes into a node held at AC ground. It
# counts only where that current is a capacitor's: in quadrature with the drive and the same
# capacitance at every frequency of the run.
LOSS = 0.05
SPREAD = 0.01


def capacitance(table, column):
    """Capacitance in F behind one current column of an AC table."""
    values = []
    for frequency, real, imag in zip(table["frequency"], table[column], table[column + ".imag"]):
        if not frequency > 0:
            raise MeasureError(f"{column}: frequency {frequency}")
        if abs(real) > LOSS * abs(imag):
            raise MeasureError(f"{column} at {frequency:g} Hz is not a capacitor's current ({real:g} + j{imag:g} A)")
        values.append(imag / (2 * math.pi * frequency))
    if not values:
        raise MeasureError(f"{column}: no points")
    low, high = min(values), max(values)
    if low <= 0:
        raise MeasureError(f"{column}: {low:g} F, not a positive capacitance")
    if high - low > SPREAD * high:
        raise MeasureError(f"{column}: {low:g} to {high:g} F over the run, not one capacitance")
    return sum(values) / len(values)


def coupling(path, *nodes):
    """Capacitance into each named summing node (sump, sumn) from one drive's table."""
    columns = [f"{node}_current" for node in nodes]
    table = read(path, ["frequency"] + columns + [f"{column}.imag" for column in columns])
    return [capacitance(table, column) for column in columns]


def main():
    folder = run_folder()
    clock_p, clock_n = coupling(folder / "clock.txt", "sump", "sumn")
    figure("clock_p_ff", 1e15 * clock_p)
    figure("clock_n_ff", 1e15 * clock_n)
    figure("clock_worst_ff", 1e15 * max(clock_p, clock_n))
    figure("clock_diff_ff", 1e15 * (clock_p - clock_n))

    [sampling_p] = coupling(folder / "platep.txt", "sump")
    [sampling_n] = coupling(folder / "platen.txt", "sumn")
    figure("sampling_p_pf", 1e12 * sampling_p)
    figure("sampling_n_pf", 1e12 * sampling_n)
    figure("sampling_diff_ff", 1e15 * (sampling_p - sampling_n))


if __name__ == "__main__":
    main()
