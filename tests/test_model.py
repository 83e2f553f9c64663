import math

import numpy as np
import pytest

import model
from model import ota, settling, switch

# one half of the OTA near its tt values, in SI units
AMPLIFIER = dict(gm_input=1.7e-3, gm_second=1.7e-3, gm_third=12e-3, gm_pullup=6.8e-3, gm_dfc=11.7e-3,
                 g_first=91e-6, g_second=43e-6, g_dfc=780e-6, g_output=810e-6, c_first=0.51e-12,
                 c_second=0.64e-12, c_dfc=0.21e-12, c_output=0.14e-12, miller_first=2.04e-12,
                 miller_second=0.77e-12, tail_current=375e-6, first_load=0.14e-12, output_load=2.52e-12)
BETA = 0.88
FREQUENCY = np.geomspace(1e4, 2e10, 128)
STATIC_OUTPUT = np.linspace(-0.65, 0.65, 27)


def amplifier(**changes):
    return ota.Amplifier(**dict(AMPLIFIER, **changes))


def mapping(**changes):
    vdd = 1.2
    levels = vdd / 2 + np.linspace(-0.3, 0.3, 7)
    values = dict(vdd=vdd, temperature=27.0, code=3, sampling_capacitance=1e-12, feedback_factor=BETA,
                  dc_gain=15000.0, ota_noise=250e-6, source_resistance=50.0,
                  reset_resistance=350.0, period=50e-9, hold_time=24e-9, hold_delay=0.5e-9,
                  switch_levels=levels,
                  switch_resistance=25 * (1 + 0.5 * (levels - vdd / 2) ** 2),
                  loop_frequency=FREQUENCY, loop_gain=BETA * ota.gain(amplifier(), FREQUENCY),
                  static_output=STATIC_OUTPUT, static_input=STATIC_OUTPUT / 15000,
                  offset_time=np.array([0.0, 1e-6]), offset_output=np.zeros(2), **AMPLIFIER)
    values.update(changes)
    return values


# slew rate and eqs. 7 to 9

def test_slew_rate_is_per_side():
    assert ota.slew_rate(250e-6, 1e-12) == pytest.approx(125e6)


def test_damping_factor_eq8():
    assert ota.damping_factor(1e-3, 4e-3, 1e-3, 1e-12, 0.25e-12) == pytest.approx(0.5)
    assert ota.damping_factor(1e-3, 4e-3, 2e-3, 1e-12, 0.25e-12) == pytest.approx(1.0)
    assert ota.damping_factor(1e-3, 4e-3, 1e-3, 4e-12, 0.25e-12) == pytest.approx(1.0)


def test_natural_frequency_eq9():
    assert ota.natural_frequency(1e-3, 4e-3, 1e-12, 0.25e-12) == pytest.approx(4e9)
    assert ota.natural_frequency(1e-3, 4e-3, 4e-12, 0.25e-12) == pytest.approx(2e9)


# the paper's amplifier: no pull-up feedforward, no stage-1 load, node 4 far smaller than Cm2 and
# every output conductance negligible
PAPER = dict(gmp=0.0, c1=0.0, c4=1e-18, g=1e-9)


def paper_amplifier():
    return amplifier(gm_pullup=PAPER["gmp"], c_first=PAPER["c1"], first_load=0.0, c_dfc=PAPER["c4"],
                     g_first=PAPER["g"], g_second=PAPER["g"], g_dfc=PAPER["g"], g_output=PAPER["g"])


def test_open_loop_is_eq7_for_the_papers_amplifier():
    a = paper_amplifier()
    gm2, gm3, gm4 = a.gm_second, a.gm_third, a.gm_dfc
    inner, load, cm1 = a.c_second + a.c_dfc, a.load, a.miller_first
    for frequency in (20e6, 200e6, 1e9):
        s = 2j * np.pi * frequency
        eq7 = (a.gm_input / (s * cm1) * (1 - cm1 * gm4 / (gm2 * gm3) * s - cm1 * inner / (gm2 * gm3) * s ** 2)
               / (1 + s * load * gm4 / (gm2 * gm3) + s ** 2 * inner * load / (gm2 * gm3)))
        assert ota.gain(a, frequency) == pytest.approx(eq7, rel=2e-3)


def test_pair_is_eqs8_and_9_for_the_papers_amplifier():
    a = paper_amplifier()
    zeta, natural = ota.pair(a)
    inner = a.c_second + a.c_dfc
    assert zeta == pytest.approx(ota.damping_factor(a.gm_second, a.gm_third, a.gm_dfc, a.load, inner), rel=1e-5)
    assert natural == pytest.approx(ota.natural_frequency(a.gm_second, a.gm_third, a.load, inner), rel=1e-5)


def test_pair_follows_the_fast_poles_with_the_pullup():
    # the two poles above crossover of the exact denominator against 2 zeta wn and wn^2, which
    # leave out the conductances and the DFC corner: within a fifth
    a = amplifier()
    zeta, natural = ota.pair(a)
    poles = sorted(np.roots(ota.open_loop(a)[1]), key=abs)[-2:]
    assert -sum(poles).real == pytest.approx(2 * zeta * natural, rel=0.2)
    assert (poles[0] * poles[1]).real == pytest.approx(natural ** 2, rel=0.2)
    # the pull-up raises the pair: without it wn falls by more than a factor of 1.5
    assert ota.pair(amplifier(gm_pullup=0.0))[1] < natural / 1.5


def test_doublet_of_the_pullup_and_the_output_pole():
    a = amplifier(gm_second=1e-3, gm_third=1e-2, gm_pullup=5e-3, miller_second=1e-12, gm_dfc=1e-2,
                  g_dfc=1e-3, g_output=1e-3, c_output=0.5e-12, output_load=2.5e-12, miller_first=2e-12)
    zero, pole = ota.doublet(a)
    assert zero == pytest.approx(1e-5 / (5e-3 * 1e-12 * 11))
    assert pole == pytest.approx(1e-3 / 5e-12)
    # the exact open loop has a real zero and a real pole near each
    numerator, denominator = ota.open_loop(a)
    zeros, poles = np.roots(numerator), np.roots(denominator)
    assert min(abs(abs(zeros) - zero)) < 0.3 * zero
    assert min(abs(abs(poles) - pole)) < 0.4 * pole


def test_dc_gain_of_the_nodal_equations():
    a = amplifier()
    expected = a.gm_input / a.g_first * (a.gm_pullup + a.gm_second * a.gm_third / a.g_second) / a.g_output
    assert ota.gain_at_dc(a) == pytest.approx(expected, rel=1e-9)
    assert ota.gain(a, 1e-3) == pytest.approx(expected, rel=1e-6)


def test_held_step_of_a_fast_amplifier_is_one_pole_at_beta_gm1_over_cm1():
    # inner stages a hundred times faster: T = beta gm1/(s Cm1), the step exp(-t/tau)
    a = amplifier(gm_second=0.17, gm_third=1.2, gm_pullup=0.68, gm_dfc=1.17, c_first=1e-16, first_load=0.0,
                  c_second=1e-16, c_dfc=1e-16, c_output=1e-16, output_load=1e-16)
    step = ota.held_step(a, BETA)
    tau = a.miller_first / (BETA * a.gm_input)
    times = np.array([0.5, 1.0, 3.0]) * tau
    assert step.value(times) == pytest.approx(1 - np.exp(-times / tau), abs=2e-3)
    assert step.value(np.array([50 * tau]))[0] == pytest.approx(1.0, abs=1e-9)


def test_loop_error_against_the_measured_loop():
    results = model.evaluate(model.inputs_from(mapping()), record=False).figures()
    assert results["loop_error_db"] == pytest.approx(0.0, abs=0.01)
    assert results["loop_error_deg"] == pytest.approx(0.0, abs=0.05)
    # a measured loop at half the gain and 10 degrees more lag: the equations read 6 dB high and 10 degrees ahead
    shifted = mapping(loop_gain=0.5 * np.exp(-1j * math.radians(10)) * BETA * ota.gain(amplifier(), FREQUENCY))
    figures = model.evaluate(model.inputs_from(shifted), record=False).figures()
    assert figures["loop_error_db"] == pytest.approx(20 * math.log10(2), abs=0.05)
    assert figures["loop_error_deg"] == pytest.approx(10.0, abs=0.5)


# linear settling with known answers

def band_time(step, level, tolerance=0.5e-3, end=50e-9, rate=1e15, delay=0.0):
    def response(times):
        return settling.held_output(step, level, rate, delay, times, end)[0]
    return settling.settling_time(response, level, tolerance, end)


def test_single_pole_settles_in_tau_ln_1000():
    tau = 1e-9
    step = settling.LinearStep(np.array([1.0]), np.array([1.0, 1.0]), 1 / tau)
    assert band_time(step, 0.5) == pytest.approx(tau * math.log(1000), rel=1e-7)


def test_critically_damped_pair():
    w = 1e9
    step = settling.LinearStep(np.array([1.0]), np.array([1.0, 2.0, 1.0]), w)
    low, high = 1.0, 20.0
    for _ in range(200):
        middle = (low + high) / 2
        if (1 + middle) * math.exp(-middle) > 1e-3:
            low = middle
        else:
            high = middle
    assert band_time(step, 0.5) == pytest.approx(low / w, rel=1e-7)


def test_pure_slew_takes_step_over_rate():
    step = settling.LinearStep(np.array([1.0]), np.array([1.0, 1.0]), 1e12)
    rate = 2 * ota.slew_rate(250e-6, 1e-12)
    # the band is entered 0.5 mV before the end of the ramp
    assert band_time(step, 0.5, rate=rate) == pytest.approx((0.5 - 0.5e-3) / rate, rel=1e-4)
    assert band_time(step, 0.5, rate=rate, delay=1e-9) == pytest.approx(1e-9 + (0.5 - 0.5e-3) / rate, rel=1e-4)


def test_slewing_runs_at_the_per_side_rate():
    inputs = model.inputs_from(mapping(tail_current=250e-6, miller_first=1e-12, hold_delay=0.0))
    results = model.evaluate(inputs, record=False)
    times = np.array([0.3e-9, 0.5e-9])
    output = model.step_response(results, times)
    per_side = (output[1] - output[0]) / (times[1] - times[0]) / 2
    assert per_side == pytest.approx(125e6, rel=1e-9)
    assert results.slewing_time > 0.5e-9


def test_settling_time_agrees_with_the_transient_measurement():
    from measure import held
    results = model.evaluate(model.inputs_from(mapping()), record=False)
    times = np.linspace(0, 24e-9, 240001)
    output = model.step_response(results, times)
    measured = held.settling_time(list(times), list(output), 0.0, 24e-9, 0.5, 0.5e-3)
    assert results.settling_time == pytest.approx(measured, abs=2e-13)


def test_static_gain_error():
    results = model.evaluate(model.inputs_from(mapping(hold_time=400e-9, period=800e-9)), record=False)
    expected = 1 / (1 + BETA * 15000)
    assert results.figures()["static_gain_error"] == pytest.approx(expected, rel=1e-9)
    assert results.held_error == pytest.approx(-0.5 * expected, rel=0.05)


def test_offset_response_adds_as_it_evolves():
    base = model.evaluate(model.inputs_from(mapping()), record=False)
    times = np.array([0.0, 10e-9, 24e-9])
    shifted = model.evaluate(model.inputs_from(mapping(offset_time=times,
                                                       offset_output=np.array([-2e-3, 0.0, 1e-3]))),
                             record=False)
    assert shifted.held_error - base.held_error == pytest.approx(1e-3, abs=1e-9)
    assert shifted.figures()["output_offset"] == pytest.approx(1e-3)
    middle = np.array([5e-9, 17e-9])
    difference = model.step_response(shifted, middle) - model.step_response(base, middle)
    assert difference == pytest.approx([-1e-3, 0.5e-3], abs=1e-9)


FAST = dict(gm_input=1e-3, miller_first=1e-12, tail_current=1.0, gm_second=0.17, gm_third=1.2, gm_pullup=0.68,
            gm_dfc=1.17, c_first=1e-16, first_load=0.0, c_second=1e-16, c_dfc=1e-16, c_output=1e-16,
            output_load=1e-16)


def test_settling_takes_the_worse_sign():
    # one pole, no slewing: the loop settles as exp(-t/tau); an offset of +0.3 mV leaves the
    # falling level 0.2 mV of the band and the rising one 0.8 mV
    tau = FAST["miller_first"] / (BETA * FAST["gm_input"])
    inputs = mapping(hold_delay=0.0, static_input=STATIC_OUTPUT / 15000 * 1e-6,
                     offset_output=np.full(2, 0.3e-3), **FAST)
    results = model.evaluate(model.inputs_from(inputs), record=False)
    assert results.settling_time == pytest.approx(tau * math.log(0.5 / 0.2e-3), rel=1e-2)


# static level from the DC sweep

def test_static_level_falls_short_by_the_needed_input_over_beta():
    cubic = 2e-4
    inputs = model.inputs_from(mapping(static_input=1e-4 + STATIC_OUTPUT / 15000 + cubic * STATIC_OUTPUT ** 3))

    def needed(output):
        return output / 15000 + cubic * output ** 3

    for level in (0.5, -0.5, 0.2):
        held = model.static_level(inputs, level)
        assert held + needed(held) / BETA == pytest.approx(level, abs=1e-12)
        assert held == pytest.approx(level - needed(level) / BETA, abs=1e-7)
    assert model.static_level(inputs, 0.0) == pytest.approx(0.0, abs=1e-12)
    figures = model.evaluate(inputs, record=False).figures()
    assert figures["full_scale_gain_error"] == pytest.approx(needed(0.5) / BETA / 0.5, rel=1e-3)


def test_sfdr_of_the_amplifier_alone():
    # the third harmonic of e = -k v^3 / beta for a sine of amplitude a is k a^3 / (4 beta)
    cubic = 4e-3
    amplitude = 2 * model.AMPLITUDE
    inputs = mapping(static_input=STATIC_OUTPUT / 15000 + cubic * STATIC_OUTPUT ** 3,
                     switch_resistance=np.full(7, 1e-3), source_resistance=0.0, reset_resistance=0.0)
    results = model.evaluate(model.inputs_from(inputs))
    expected = 20 * math.log10(amplitude / (cubic * amplitude ** 3 / (4 * BETA)))
    assert results.sfdr_db == pytest.approx(expected, abs=0.3)


# switch and distortion

def test_sfdr_of_a_memoryless_cubic():
    amplitude, cubic = 0.6, 2e-3
    phase = 2 * np.pi * 2047 * np.arange(4096) / 4096
    x = amplitude * np.sin(phase)
    expected = 20 * math.log10((amplitude + 0.75 * cubic * amplitude ** 3) / (0.25 * cubic * amplitude ** 3))
    assert model.sfdr_db(x + cubic * x ** 3) == pytest.approx(expected, abs=0.01)
    assert model.sfdr_db(x - cubic * x ** 3) == pytest.approx(expected - 20 * math.log10(
        (amplitude + 0.75 * cubic * amplitude ** 3) / (amplitude - 0.75 * cubic * amplitude ** 3)), abs=0.01)


def test_switch_with_a_quadratic_resistance_gives_its_third_harmonic():
    # Ron = R0 (1 + c v^2) on each side makes a sampled error cubic in the level. For a small
    # omega R C the differential third harmonic over the fundamental is R0 c C omega A^2 / 4.
    r0, c, capacitance, amplitude, middle = 100.0, 2.0, 1e-12, 0.3, 0.6
    rate = 20e6
    frequency = 2047 * rate / 4096
    levels = middle + np.linspace(-0.3, 0.3, 7)
    on_resistance = switch.resistance_fit(levels, r0 * (1 + c * (levels - middle) ** 2))
    instants = np.arange(4096) / rate
    sides = [switch.sampled(lambda t, sign=sign: middle + sign * amplitude * np.sin(2 * np.pi * frequency * t),
                            on_resistance, 0.0, capacitance, instants, 24e-9) for sign in (1, -1)]
    expected = -20 * math.log10(r0 * c * capacitance * 2 * math.pi * frequency * amplitude ** 2 / 4)
    assert model.sfdr_db(sides[0] - sides[1]) == pytest.approx(expected, abs=0.5)


def test_resistance_fit_is_exact_for_a_cubic_in_log():
    levels = np.linspace(0.3, 0.9, 7)
    exponent = lambda v: 0.5 * (v - 0.6) + 2 * (v - 0.6) ** 2 - 3 * (v - 0.6) ** 3
    on_resistance = switch.resistance_fit(levels, 20 * np.exp(exponent(levels)))
    for level in (0.31, 0.45, 0.75, 0.89):
        assert on_resistance(level) == pytest.approx(20 * math.exp(exponent(level)), rel=1e-9)


def test_resistance_fit_follows_a_switch_that_turns_off():
    levels = np.linspace(0.3, 0.9, 7)
    # a weak bootstrap at tt, and at ss_cold with the switch off above mid-scale
    for measured in (np.array([105, 315, 1.4e3, 8.3e3, 115e3, 2.1e6, 34e6]),
                     np.array([2.29e3, 4.52e4, 2.58e6, 1.11e8, 3.41e8, 3.23e8, 2.99e8])):
        on_resistance = switch.resistance_fit(levels, measured)
        assert on_resistance(levels) == pytest.approx(measured, rel=1e-9)
        between = on_resistance(np.linspace(0.3, 0.9, 61))
        assert np.all(between > 0.5 * measured.min()) and np.all(between < 3 * measured.max())


def test_resistance_fit_refuses_bad_points():
    levels = np.linspace(0.3, 0.9, 7)
    with pytest.raises(model.ModelError):
        switch.resistance_fit(levels, np.array([25, 25, 25, -1, 25, 25, 25.0]))
    with pytest.raises(model.ModelError):
        switch.resistance_fit(levels[::-1], np.full(7, 25.0))
    with pytest.raises(model.ModelError):
        switch.resistance_fit(levels[:3], np.full(3, 25.0))


def test_slow_switch_starts_from_the_previous_level():
    # tau far beyond the track: the plate barely leaves the previous sample's level
    levels = np.linspace(0.3, 0.9, 7)
    on_resistance = switch.resistance_fit(levels, np.full(7, 1e6))
    instants = np.arange(8) * 50e-9
    alternating = lambda t: 0.6 + 0.2 * np.where(np.round(t / 50e-9) % 2 == 0, 1.0, -1.0)
    voltage = switch.sampled(alternating, on_resistance, 0.0, 1e-12, instants, 26e-9)
    moved = 0.4 * (1 - math.exp(-26e-9 / 1e-6))
    assert voltage[1] == pytest.approx(0.8 - moved, rel=1e-3)
    assert voltage[2] == pytest.approx(0.4 + moved, rel=1e-3)


def test_sfdr_falls_with_a_weaker_switch():
    strong = model.evaluate(model.inputs_from(mapping()))
    levels = mapping()["switch_levels"]
    weak = model.evaluate(model.inputs_from(mapping(switch_resistance=250 * (1 + 2 * (levels - 0.6) ** 2))))
    assert weak.sfdr_db < strong.sfdr_db - 10
    frequency, power = model.spectrum(strong)
    assert frequency[2047] == pytest.approx(2047 * 20e6 / 4096)
    assert power[2047] == pytest.approx(0.0)


# noise

def test_sampled_noise_is_two_kt_over_c():
    results = model.evaluate(model.inputs_from(mapping(temperature=85.0)), record=False)
    expected = math.sqrt(2 * 1.380649e-23 * 358.15 / 1e-12)
    assert results.sampled_noise == pytest.approx(expected)
    assert results.total_noise == pytest.approx(math.sqrt(expected ** 2 + 250e-6 ** 2))


def test_figures_hold_the_contract_names():
    figures = model.evaluate(model.inputs_from(mapping())).figures()
    for name in ("settling_time", "sfdr_db", "zeta", "natural_frequency", "zeta_eq8", "natural_frequency_eq9",
                 "unity_gain_frequency", "doublet_pole", "doublet_zero", "static_gain_error", "held_error",
                 "slewing_time", "slew_rate", "sampled_noise", "total_noise", "loop_error_db", "loop_error_deg"):
        assert math.isfinite(figures[name]), name


# inputs that must fail

@pytest.mark.parametrize("changes", [
    {"dc_gain": "high"},
    {"tail_current": float("nan")},
    {"gm_dfc": -1e-3},
    {"miller_first": 0.0},
    {"output_load": "2p"},
    {"offset_output": np.array([0.0, float("inf")])},
    {"offset_time": np.array([0.0, 10e-9])},
    {"offset_time": np.array([1e-9, 1e-6])},
    {"static_output": np.linspace(-0.5, 0.5, 27)},
    {"static_input": STATIC_OUTPUT[::-1] / 15000},
    {"static_input": np.zeros(26)},
    {"sampling_capacitance": -1e-12},
    {"feedback_factor": 1.0},
    {"feedback_factor": 0.0},
    {"code": 2.5},
    {"code": 8},
    {"hold_delay": 30e-9},
    {"switch_resistance": np.full(6, 25.0)},
    {"switch_levels": np.linspace(0.5, 0.7, 7)},
    {"loop_gain": np.ones(10)},
    {"loop_frequency": np.geomspace(1e4, 2e10, 127)},
    {"loop_gain": np.where(FREQUENCY > 1e8, np.nan, BETA * ota.gain(amplifier(), FREQUENCY))},
    {"switch_levels": "0.3 0.4 0.5"},
    {"ota_noise": True},
])
def test_garbled_inputs_fail(changes):
    with pytest.raises(model.ModelError):
        model.inputs_from(mapping(**changes))


def test_missing_and_unknown_inputs_fail():
    values = mapping()
    del values["gm_pullup"]
    with pytest.raises(model.ModelError, match="gm_pullup"):
        model.inputs_from(values)
    with pytest.raises(model.ModelError, match="gain_margin"):
        model.inputs_from(mapping(gain_margin=1.0))


def test_model_error_is_a_measure_error():
    from measure.wave import MeasureError
    assert issubclass(model.ModelError, MeasureError)


def test_switch_off_above_mid_scale_fails_the_sfdr_row():
    # the input switch of a bootstrap with a tenth of its capacitor at ss_cold (model bench)
    off = np.array([2.29e3, 4.52e4, 2.58e6, 1.11e8, 3.41e8, 3.23e8, 2.99e8])
    assert model.evaluate(model.inputs_from(mapping(switch_resistance=off))).sfdr_db < 66
