"""Sampled and hold-phase noise."""

import math

BOLTZMANN = 1.380649e-23


def sampled_noise(capacitance, temperature):
    """kT/C of both sides, differential: 2 kT/Cs."""
    return math.sqrt(2 * BOLTZMANN * (temperature + 273.15) / capacitance)


def total_noise(sampled, hold):
    return math.sqrt(sampled ** 2 + hold ** 2)
