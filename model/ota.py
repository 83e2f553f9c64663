"""The DFCFC OTA in the flip-around loop: slew rate, eqs. 7 to 9 and the DFC doublet, from
"High-Speed Three-Stage Operational Transconductance Amplifiers for Switched-Capacitor Circuits",
Sections III.A and III.B, with the feedforward of the push-pull stage's pull-ups added."""

import math
from dataclasses import dataclass

import numpy as np

from measure.amplifier import HalfCircuit
from model.settling import LinearStep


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
class Amplifier(HalfCircuit):
    """One half of the OTA in hold as four nodes: the stage-1 output (1), the stage-2 output (2),
    node 4 of the DFC (4) and the output (L), as the operating point gives them (HalfCircuit), with
    what the neighbours put on nodes 1 and L, the flip-around network's share of the output
    included. gm_pullup is the push-pull stage's pull-up, driven from the other stage-1 output, so
    it adds to the path through o2."""
    first_load: float
    output_load: float

    @property
    def c1(self):
        return self.c_first + self.first_load

    @property
    def load(self):
        return self.c_output + self.output_load


def open_loop(amplifier):
    """A(s) from the nodal equations of the half circuit, as numerator and denominator in s,
    highest power first:

        node 4: (G4 + s(C4 + Cm2)) v4 - s Cm2 v2 + gm4 v2 = 0
        node 2: (G2 + s(C2 + Cm2)) v2 - s Cm2 v4 + gm2 v1 = 0
        node L: (GL + s(CL + Cm1)) vo + s Cm1 v1 + gm3 v2 - gmp v1 = 0
        node 1: (G1 + s(C1 + Cm1)) v1 + s Cm1 vo = -gm1 vi

    With gmp, G1, G2, G4, C1 at zero and C4 small against Cm2 this is eq. 7 with its DFC
    doublet near 1/(ro4 (Cm2 + C4))."""
    a = amplifier
    node4 = np.array([a.c_dfc + a.miller_second, a.g_dfc])
    node2 = np.polyadd(np.polymul([a.c_second, a.g_second], node4),
                       np.polymul([a.miller_second, 0.0], [a.c_dfc, a.g_dfc + a.gm_dfc]))
    through = np.polyadd(np.polymul([-a.miller_first, a.gm_pullup], node2), a.gm_second * a.gm_third * node4)
    denominator = np.polyadd(np.polymul(np.polymul([a.c1 + a.miller_first, a.g_first], node2),
                                        [a.load + a.miller_first, a.g_output]),
                             np.polymul([a.miller_first, 0.0], through))
    return a.gm_input * through, denominator


def gain(amplifier, frequency):
    """A at frequencies in Hz."""
    numerator, denominator = open_loop(amplifier)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return np.polyval(numerator, s) / np.polyval(denominator, s)


def gain_at_dc(amplifier):
    numerator, denominator = open_loop(amplifier)
    return numerator[-1] / denominator[-1]


def unity_gain(amplifier, feedback_factor):
    """Loop unity-gain frequency beta gm1/Cm1 in rad/s."""
    return feedback_factor * amplifier.gm_input / amplifier.miller_first


def pair(amplifier):
    """Damping factor and natural frequency (rad/s) of the non-dominant pair above the DFC's
    corner, where node 4 passes gm4 Cm2/(Cm2 + C4) of damping to o2. The pull-up adds gmp times
    that damping to gm2 gm3, and C1 takes part through Ceq = C1 CL + C1 Cm1 + CL Cm1:

        wn^2 = Cm1 K / (C2' Ceq),  2 zeta/wn = (G2' Ceq + Cm1 gmp C2') / (Cm1 K)
        K = gm2 gm3 + gmp G2',  G2' = gm4 Cm2/(Cm2 + C4),  C2' = C2 + C4 Cm2/(C4 + Cm2)

    With gmp and C1 at zero and C4 small against Cm2 these are eqs. 8 and 9."""
    a = amplifier
    share = a.miller_second / (a.miller_second + a.c_dfc)
    damping = a.gm_dfc * share
    inner = a.c_second + a.c_dfc * share
    product = a.gm_second * a.gm_third + a.gm_pullup * damping
    equivalent = a.c1 * a.load + a.c1 * a.miller_first + a.load * a.miller_first
    natural = math.sqrt(a.miller_first * product / (inner * equivalent))
    zeta = natural * (damping * equivalent + a.miller_first * a.gm_pullup * inner) / (2 * a.miller_first * product)
    return zeta, natural


def doublet(amplifier):
    """Zero and pole (rad/s) of the doublet below crossover. Below the DFC's corner node 4
    makes Cm2 a Miller capacitance Cm2 (1 + gm4 ro4) at o2, so the path through o2 falls to the
    pull-up's at gm2 gm3/(gmp Cm2 (1 + gm4 ro4)); the output pole (gds3 + gdsp)/(CL + Cm1) lies
    beside it. The loop pairs the two, and how far apart they lie sets the slow tail."""
    a = amplifier
    zero = a.gm_second * a.gm_third / (a.gm_pullup * a.miller_second * (1 + a.gm_dfc / a.g_dfc))
    pole = a.g_output / (a.load + a.miller_first)
    return zero, pole


def held_step(amplifier, feedback_factor):
    """Unit step of the held gain T/(1 + T) with T = beta A, normalised to its final value, since
    the static level is set elsewhere."""
    numerator, denominator = open_loop(amplifier)
    scale = unity_gain(amplifier, feedback_factor)
    order = len(denominator) - 1
    powers = scale ** np.arange(order, -1, -1)
    loop = feedback_factor * np.concatenate([np.zeros(order + 1 - len(numerator)), numerator]) * powers
    closed = np.polyadd(denominator * powers, loop)
    return LinearStep(loop * closed[-1] / loop[-1], closed, scale)


def static_gain_error(feedback_factor, dc_gain):
    return 1 - 1 / (1 + 1 / (feedback_factor * dc_gain))
