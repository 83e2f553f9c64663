import math

import numpy as np
import pytest

import model
from model import fit, ota, settling, switch
from model.ota import Loop

LOOP = Loop(feedback_factor=0.8, dc_gain=0.8 * 15000, unity_gain=8.7e8, zeta=0.9, natural=3.9e9,
            zero_ratio=0.18, doublet_pole=1.0e8, doublet_zero=0.95e8)
FREQUENCY = np.geomspace(1e4, 2e10, 128)
STATIC_OUTPUT = np.linspace(-0.65, 0.65, 27)


def mapping(**changes):
    vdd = 1.2
    levels = vdd / 2 + np.linspace(-0.3, 0.3, 7)
    values = dict(vdd=vdd, temperature=27.0, code=3, sampling_capacitance=1e-12, feedback_factor=0.8,
                  dc_gain=15000.0, slew_rate=125e6, ota_noise=250e-6, source_resistance=50.0,
                  reset_resistance=350.0, period=50e-9, hold_time=24e-9, hold_delay=0.5e-9,
                  switch_levels=levels,
                  switch_resistance=25 * (1 + 0.5 * (levels - vdd / 2) ** 2),
                  loop_frequency=FREQUENCY, loop_gain=LOOP.loop_gain(FREQUENCY),
                  static_output=STATIC_OUTPUT, static_input=STATIC_OUTPUT / 15000,
                  offset_time=np.array([0.0, 1e-6]), offset_output=np.zeros(2))
    values.update(changes)
    return values


# slew rate and eqs. 8 and 9

def test_slew_rate_is_per_side():
    assert ota.slew_rate(250e-6, 1e-12) == pytest.approx(125e6)


def test_damping_factor_eq8():
    assert ota.damping_factor(1e-3, 4e-3, 1e-3, 1e-12, 0.25e-12) == pytest.approx(0.5)
    assert ota.damping_factor(1e-3, 4e-3, 2e-3, 1e-12, 0.25e-12) == pytest.approx(1.0)
    assert ota.damping_factor(1e-3, 4e-3, 1e-3, 4e-12, 0.25e-12) == pytest.approx(1.0)


def test_natural_frequency_eq9():
    assert ota.natural_frequency(1e-3, 4e-3, 1e-12, 0.25e-12) == pytest.approx(4e9)
    assert ota.natural_frequency(1e-3, 4e-3, 4e-12, 0.25e-12) == pytest.approx(2e9)


def test_loop_zeros_follow_eq7():
    s = 2j * np.pi * 1e9
    pair = 1 + 2 * LOOP.zeta * s / LOOP.natural + (s / LOOP.natural) ** 2
    expected = (LOOP.dc_gain * (1 - LOOP.zero_ratio * (2 * LOOP.zeta * s / LOOP.natural + (s / LOOP.natural) ** 2))
                * (1 + s / LOOP.doublet_zero) / (1 + s / LOOP.doublet_pole)
                / ((1 + s / LOOP.dominant_pole) * pair))
    assert LOOP.loop_gain(1e9) == pytest.approx(expected)
    numerator, denominator = LOOP.polynomials(LOOP.unity_gain)
    x = s / LOOP.unity_gain
    assert np.polyval(numerator, x) / np.polyval(denominator, x) == pytest.approx(expected)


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
    inputs = model.inputs_from(mapping(slew_rate=ota.slew_rate(250e-6, 1e-12), hold_delay=0.0))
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
    expected = 1 / (1 + 0.8 * 15000)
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


def test_settling_takes_the_worse_sign():
    # one pole: the loop settles as exp(-t/tau); an offset of +0.3 mV leaves the falling level
    # 0.2 mV of the band and the rising one 0.8 mV
    pole, gain = 2 * np.pi * 1e4, 1e4
    loop = gain / (1 + 1j * FREQUENCY / 1e4)
    tau = 1 / (pole * (1 + gain))
    inputs = mapping(loop_gain=loop, slew_rate=1e15, hold_delay=0.0, dc_gain=gain / 0.8,
                     static_input=STATIC_OUTPUT / (gain / 0.8) * 1e-6,
                     offset_output=np.full(2, 0.3e-3))
    results = model.evaluate(model.inputs_from(inputs), record=False)
    assert results.settling_time == pytest.approx(tau * math.log(0.5 / 0.2e-3), rel=2e-3)


# measured loop

def test_measured_step_agrees_with_the_poles_and_residues():
    step = settling.MeasuredStep(FREQUENCY, LOOP.loop_gain(FREQUENCY), 24e-9)
    numerator, denominator = LOOP.held_gain(LOOP.unity_gain)
    exact = settling.LinearStep(numerator, denominator, LOOP.unity_gain)
    times = np.linspace(0.2e-9, 24e-9, 50)
    assert np.max(np.abs(step.value(times) - exact.value(times) / exact.final)) < 3e-5
    assert step.slope(times[:10]) == pytest.approx(exact.slope(times[:10]) / exact.final, rel=1e-3, abs=1e5)


def test_measured_step_keeps_the_doublet_tail():
    # A doublet at 20 MHz with its zero 2% above its pole leaves a tail of the order of
    # (wz - wp)/wu that decays with the zero. At twice the spread the tail doubles.
    tails = []
    for spread in (1.02, 1.04):
        zero = 2 * np.pi * 20e6 * spread
        loop = Loop(feedback_factor=0.8, dc_gain=0.8 * 15000, unity_gain=8.7e8, zeta=0.9, natural=3.9e9,
                    zero_ratio=0.18, doublet_pole=2 * np.pi * 20e6, doublet_zero=zero)
        step = settling.MeasuredStep(FREQUENCY, loop.loop_gain(FREQUENCY), 30e-9)
        tail = 1 - step.value(np.array([20e-9, 30e-9]))
        assert tail[0] / tail[1] == pytest.approx(math.exp(zero * 10e-9), rel=0.02)
        assert -tail[0] == pytest.approx((zero - 2 * np.pi * 20e6) / 8.7e8 * math.exp(-zero * 20e-9), rel=0.35)
        tails.append(tail[0])
    assert tails[1] / tails[0] == pytest.approx(2, rel=0.05)


def test_measured_step_refuses_garbled_tables():
    with pytest.raises(model.ModelError):
        settling.MeasuredStep(FREQUENCY[::-1], LOOP.loop_gain(FREQUENCY), 24e-9)
    with pytest.raises(model.ModelError):
        settling.MeasuredStep(FREQUENCY, np.zeros(FREQUENCY.size), 24e-9)
    step = settling.MeasuredStep(FREQUENCY, LOOP.loop_gain(FREQUENCY), 24e-9)
    with pytest.raises(model.ModelError):
        step.value(np.array([30e-9]))


# static level from the DC sweep

def test_static_level_falls_short_by_the_needed_input_over_beta():
    cubic = 2e-4
    inputs = model.inputs_from(mapping(static_input=1e-4 + STATIC_OUTPUT / 15000 + cubic * STATIC_OUTPUT ** 3))

    def needed(output):
        return output / 15000 + cubic * output ** 3

    for level in (0.5, -0.5, 0.2):
        held = model.static_level(inputs, level)
        assert held + needed(held) / 0.8 == pytest.approx(level, abs=1e-12)
        assert held == pytest.approx(level - needed(level) / 0.8, abs=1e-7)
    assert model.static_level(inputs, 0.0) == pytest.approx(0.0, abs=1e-12)
    figures = model.evaluate(inputs, record=False).figures()
    assert figures["full_scale_gain_error"] == pytest.approx(needed(0.5) / 0.8 / 0.5, rel=1e-3)


def test_sfdr_of_the_amplifier_alone():
    # the third harmonic of e = -k v^3 / beta for a sine of amplitude a is k a^3 / (4 beta)
    cubic = 4e-3
    amplitude = 2 * model.AMPLITUDE
    inputs = mapping(static_input=STATIC_OUTPUT / 15000 + cubic * STATIC_OUTPUT ** 3,
                     switch_resistance=np.full(7, 1e-3), source_resistance=0.0, reset_resistance=0.0)
    results = model.evaluate(model.inputs_from(inputs))
    expected = 20 * math.log10(amplitude / (cubic * amplitude ** 3 / (4 * 0.8)))
    assert results.sfdr_db == pytest.approx(expected, abs=0.3)


# loop fit

def test_fit_recovers_the_structure():
    found = fit.fit_loop(FREQUENCY, LOOP.loop_gain(FREQUENCY), 0.8, 15000).loop
    for name in ("unity_gain", "zeta", "natural", "zero_ratio"):
        assert getattr(found, name) == pytest.approx(getattr(LOOP, name), rel=1e-3), name
    assert found.doublet_pole == pytest.approx(LOOP.doublet_pole, rel=1e-2)
    assert found.doublet_zero == pytest.approx(LOOP.doublet_zero, rel=1e-2)


def test_fit_fails_loudly_on_a_foreign_structure():
    # a third pole near crossover that eq. 7 cannot follow
    extra = LOOP.loop_gain(FREQUENCY) / (1 + 1j * FREQUENCY / 1.5e8) ** 2
    with pytest.raises(model.ModelError):
        fit.fit_loop(FREQUENCY, extra, 0.8, 15000)


def test_a_loop_the_fit_cannot_follow_still_settles():
    extra = LOOP.loop_gain(FREQUENCY) / (1 + 1j * FREQUENCY / 6e8)
    results = model.evaluate(model.inputs_from(mapping(loop_gain=extra)), record=False)
    assert results.fit is None
    figures = results.figures()
    assert "zeta" not in figures and math.isfinite(figures["settling_time"])
    # the settling follows the loop as measured, extra pole included
    base = model.evaluate(model.inputs_from(mapping()), record=False)
    assert abs(results.settling_time - base.settling_time) > 0.1e-9


def test_fit_is_deterministic():
    first = fit.fit_loop(FREQUENCY, LOOP.loop_gain(FREQUENCY), 0.8, 15000)
    second = fit.fit_loop(FREQUENCY, LOOP.loop_gain(FREQUENCY), 0.8, 15000)
    assert first == second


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
    for name in ("settling_time", "sfdr_db", "zeta", "natural_frequency", "unity_gain_frequency",
                 "doublet_pole", "doublet_zero", "static_gain_error", "held_error", "slewing_time",
                 "sampled_noise", "total_noise", "fit_worst_db", "fit_worst_deg"):
        assert math.isfinite(figures[name]), name


# inputs that must fail

@pytest.mark.parametrize("changes", [
    {"dc_gain": "high"},
    {"slew_rate": float("nan")},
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
    {"loop_gain": np.where(FREQUENCY > 1e8, np.nan, LOOP.loop_gain(FREQUENCY))},
    {"switch_levels": "0.3 0.4 0.5"},
    {"ota_noise": True},
])
def test_garbled_inputs_fail(changes):
    with pytest.raises(model.ModelError):
        model.inputs_from(mapping(**changes))


def test_missing_and_unknown_inputs_fail():
    values = mapping()
    del values["slew_rate"]
    with pytest.raises(model.ModelError, match="slew_rate"):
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
