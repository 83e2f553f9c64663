"""The DFCFC OTA in the flip-around loop: slew rate, eqs. 7 to 9 and the DFC doublet, from
"High-Speed Three-Stage Operational Transconductance Amplifiers for Switched-Capacitor Circuits",
Sections III.A and III.B."""

import math
from dataclasses import dataclass

import numpy as np


def slew_rate(tail_current, miller_capacitance):
    """Per side: with stage 1 fully steered each Cm1 carries half of Itail1."""
    return tail_current / (2 * miller_capacitance)


def damping_factor(gm2, gm3, gm4, load_capacitance, inner_capacitance):
    """Eq. 8, with inner_capacitance = C2 + C4."""
    return 0.5 * math.sqrt(gm4 ** 2 / (gm2 * gm3)) * math.sqrt(load_capacitance / inner_capacitance)


def natural_frequency(gm2, gm3, load_capacitance, inner_capacitance):
    """Eq. 9 in rad/s, with inner_capacitance = C2 + C4."""
    return math.sqrt(gm3 / load_capacitance * gm2 / inner_capacitance)


@dataclass(frozen=True)
class Loop:
    """Loop gain T = beta A(s) of the flip-around circuit in hold. Angular frequencies in rad/s.

    dc_gain is beta A0 and unity_gain the product of beta A0 with the dominant pole. zero_ratio is
    Cm1/CL, which places the zeros of eq. 7 at 1 - (Cm1/CL)(2 zeta s/wn + s^2/wn^2)."""
    feedback_factor: float
    dc_gain: float
    unity_gain: float
    zeta: float
    natural: float
    zero_ratio: float
    doublet_pole: float
    doublet_zero: float

    @property
    def dominant_pole(self):
        return self.unity_gain / self.dc_gain

    def polynomials(self, scale):
        """Numerator and denominator of T in x = s/scale, highest power first."""
        wn = self.natural / scale
        pair = np.array([1 / wn ** 2, 2 * self.zeta / wn, 1.0])
        zeros = np.array([-self.zero_ratio / wn ** 2, -self.zero_ratio * 2 * self.zeta / wn, 1.0])
        numerator = self.dc_gain * np.polymul(zeros, [scale / self.doublet_zero, 1.0])
        denominator = np.polymul(np.polymul([scale / self.dominant_pole, 1.0], pair),
                                 [scale / self.doublet_pole, 1.0])
        return numerator, denominator

    def loop_gain(self, frequency):
        """T at frequencies in Hz."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        pair = 1 + 2 * self.zeta * s / self.natural + (s / self.natural) ** 2
        zeros = 1 - self.zero_ratio * (pair - 1)
        doublet = (1 + s / self.doublet_zero) / (1 + s / self.doublet_pole)
        return self.dc_gain * zeros * doublet / ((1 + s / self.dominant_pole) * pair)

    def closed_loop(self, scale):
        """H = (1/beta) T/(1 + T) as numerator and denominator in x = s/scale."""
        numerator, denominator = self.polynomials(scale)
        return numerator / self.feedback_factor, np.polyadd(denominator, numerator)

    def held_gain(self, scale):
        """From the sampled input to the output. The sampled charge reaches the summing node
        divided by Cs + Cp, so the input enters H scaled by beta and the ideal gain is one."""
        numerator, denominator = self.closed_loop(scale)
        return numerator * self.feedback_factor, denominator


def static_gain_error(feedback_factor, dc_gain):
    return 1 - 1 / (1 + 1 / (feedback_factor * dc_gain))
