"""Settling, distortion and noise model of the sample-and-hold from block simulations."""

import math
from dataclasses import dataclass

import numpy as np

from model import noise, ota, settling, switch
from model.inputs import AMPLIFIER, Inputs, ModelError, inputs_from
from model.spline import spline

LEVEL = 0.5
TOLERANCE = 0.5e-3
AMPLITUDE = 0.3
RECORD = 4096
BIN = 2047

__all__ = ["Inputs", "ModelError", "Results", "evaluate", "inputs_from", "spectrum",
           "step_response"]


@dataclass(frozen=True)
class Results:
    inputs: Inputs
    step: settling.LinearStep
    settling_time: float
    slewing_time: float
    held_error: float
    sfdr_db: float
    sampled_noise: float
    total_noise: float
    record: np.ndarray

    def figures(self):
        inputs = self.inputs
        amplifier = amplifier_of(inputs)
        beta = inputs.feedback_factor
        zeta, natural = ota.pair(amplifier)
        zero, pole = ota.doublet(amplifier)
        inner = amplifier.c_second + amplifier.c_dfc
        error_db, error_deg = loop_error(inputs)
        return {
            "settling_time": self.settling_time,
            "sfdr_db": self.sfdr_db,
            "static_gain_error": ota.static_gain_error(beta, inputs.dc_gain),
            "full_scale_gain_error": 1 - static_level(inputs, LEVEL) / LEVEL,
            "held_error": self.held_error,
            "slewing_time": self.slewing_time,
            "sampled_noise": self.sampled_noise,
            "total_noise": self.total_noise,
            "output_offset": offset_at(inputs, inputs.hold_time),
            "slew_rate": ota.slew_rate(amplifier.tail_current, amplifier.miller_first),
            "unity_gain_frequency": ota.unity_gain(amplifier, beta) / (2 * math.pi),
            "zeta": zeta,
            "natural_frequency": natural / (2 * math.pi),
            "zeta_eq8": ota.damping_factor(amplifier.gm_second, amplifier.gm_third, amplifier.gm_dfc,
                                           amplifier.load, inner),
            "natural_frequency_eq9": ota.natural_frequency(amplifier.gm_second, amplifier.gm_third,
                                                           amplifier.load, inner) / (2 * math.pi),
            "doublet_zero": zero / (2 * math.pi),
            "doublet_pole": pole / (2 * math.pi),
            "equation_dc_gain": ota.gain_at_dc(amplifier),
            "loop_error_db": error_db,
            "loop_error_deg": error_deg,
        }


def amplifier_of(inputs):
    return ota.Amplifier(**{name: getattr(inputs, name) for name in AMPLIFIER})


def loop_error(inputs):
    """beta A of the equations over the loop bench's loop gain where the latter crosses 1: a check
    of the equations against the block run, in dB and degrees."""
    magnitude = np.abs(inputs.loop_gain)
    below = np.nonzero(magnitude < 1)[0]
    if not below.size or below[0] == 0:
        raise ModelError("the measured loop gain does not cross 1")
    k = below[0]
    share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossover = math.exp((1 - share) * math.log(inputs.loop_frequency[k - 1])
                         + share * math.log(inputs.loop_frequency[k]))
    phase = np.unwrap(np.angle(inputs.loop_gain))
    measured = math.exp((1 - share) * math.log(magnitude[k - 1]) + share * math.log(magnitude[k])) * np.exp(
        1j * ((1 - share) * phase[k - 1] + share * phase[k]))
    ratio = inputs.feedback_factor * ota.gain(amplifier_of(inputs), crossover) / measured
    return 20 * math.log10(abs(ratio)), math.degrees(np.angle(ratio))


def static_level(inputs, level):
    """Level the loop holds once settled, offset aside. The amplifier needs vid(vout) at its input
    to hold vout, from the DC sweep of the hold state, so the loop falls short of level by
    vid/beta. The sweep's own offset vid(0) is taken out, because the held offset carries it."""
    needed = spline(inputs.static_output, inputs.static_input)
    level = np.asarray(level, dtype=float)
    held = level
    for _ in range(3):
        held = level - (needed(held) - needed(0.0)) / inputs.feedback_factor
    return held


def offset_at(inputs, times):
    """Held output with no input, as the offset run gives it from the hold edge."""
    return np.interp(times, inputs.offset_time, inputs.offset_output)


def _held(inputs, step, level, times):
    """Differential output from the hold edge for a sampled level: slewing at Itail1/(2 Cm1) per
    side toward the static level, then the closed loop's step, on top of what the hold does with
    no input (clock feedthrough and charge injection, which settle on their own time)."""
    times = np.asarray(times, dtype=float)
    rate = 2 * ota.slew_rate(inputs.tail_current, inputs.miller_first)
    output, slewing = settling.held_output(step, static_level(inputs, level), rate, inputs.hold_delay, times,
                                           inputs.hold_time)
    return output + offset_at(inputs, times), slewing


def _settling_time(inputs, step, level):
    def response(times):
        return _held(inputs, step, level, times)[0]
    return settling.settling_time(response, level, TOLERANCE, inputs.hold_time)


def _record(inputs, step):
    """End-of-hold values of a coherent full-scale sine near Nyquist, each side sampled through
    the switch. The equaliser shorts the outputs in track, so every hold starts from zero."""
    rate = 1 / inputs.period
    frequency = BIN * rate / RECORD
    middle = inputs.vdd / 2
    on_resistance = switch.resistance_fit(inputs.switch_levels, inputs.switch_resistance)
    series = inputs.source_resistance + inputs.reset_resistance
    instants = np.arange(RECORD) * inputs.period
    sides = []
    for sign in (1, -1):
        def source(t, sign=sign):
            return middle + sign * AMPLITUDE * np.sin(2 * np.pi * frequency * t)
        sides.append(switch.sampled(source, on_resistance, series, inputs.sampling_capacitance, instants,
                                    inputs.period - inputs.hold_time))
    levels = sides[0] - sides[1]
    return np.array([_held(inputs, step, level, np.array([inputs.hold_time]))[0][0] for level in levels])


def sfdr_db(record):
    power = np.abs(np.fft.rfft(record)) ** 2
    fundamental = int(np.argmax(power[1:])) + 1
    others = np.delete(power[1:], fundamental - 1)
    return 10 * math.log10(power[fundamental] / np.max(others))


def evaluate(inputs, record=True):
    if not isinstance(inputs, Inputs):
        inputs = inputs_from(inputs)
    step = ota.held_step(amplifier_of(inputs), inputs.feedback_factor)

    # both signs, as the transistor step is measured, since the offset favours one
    settling_time = max(_settling_time(inputs, step, level) for level in (LEVEL, -LEVEL))
    slewing_time = _held(inputs, step, LEVEL, np.array([0.0]))[1]
    held_error = float(_held(inputs, step, LEVEL, np.array([inputs.hold_time]))[0][0] - LEVEL)
    record = _record(inputs, step) if record else np.zeros(RECORD)
    sampled = noise.sampled_noise(inputs.sampling_capacitance, inputs.temperature)
    return Results(inputs, step, settling_time, slewing_time, held_error,
                   sfdr_db(record) if record is not False and np.any(record) else math.nan,
                   sampled, noise.total_noise(sampled, inputs.ota_noise), record)


def step_response(subject, times):
    results = subject if isinstance(subject, Results) else evaluate(subject)
    return _held(results.inputs, results.step, LEVEL, np.asarray(times, dtype=float))[0]


def spectrum(subject):
    results = subject if isinstance(subject, Results) else evaluate(subject)
    power = np.abs(np.fft.rfft(results.record)) ** 2
    frequency = np.arange(power.size) / (RECORD * results.inputs.period)
    with np.errstate(divide="ignore"):
        relative = 10 * np.log10(power / power[BIN])
    return frequency, relative
