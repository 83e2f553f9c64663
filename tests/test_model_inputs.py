"""Block parameters of the model bench on signals with known answers."""

import math

import pytest

from measure import model_inputs
from measure.wave import MeasureError

VDD = 1.2


def grid(stop, step=10e-12):
    return [k * step for k in range(int(round(stop / step)) + 1)]


# switch on-resistance

def test_on_resistance_from_the_current_difference():
    time = grid(100e-9)
    forward = [0.4e-3 + 30e-9 if 80e-9 <= t else 30e-9 for t in time]
    reverse = [-0.4e-3 + 30e-9 if 80e-9 <= t else 30e-9 for t in time]
    assert model_inputs.on_resistance(time, forward, reverse, 0.01, 88e-9, 97e-9) == pytest.approx(25.0)


def test_on_resistance_of_a_switch_below_its_leakage():
    time = grid(100e-9)
    forward = [-30e-9 + 1e-9] * len(time)
    reverse = [-30e-9 - 1e-9] * len(time)
    assert model_inputs.on_resistance(time, forward, reverse, 0.01, 88e-9, 97e-9) == pytest.approx(1e7)


def test_on_resistance_refuses_swapped_probes():
    time = grid(100e-9)
    with pytest.raises(MeasureError):
        model_inputs.on_resistance(time, [-0.4e-3] * len(time), [0.4e-3] * len(time), 0.01, 88e-9, 97e-9)


def test_on_resistance_refuses_a_window_outside_the_run():
    time = grid(50e-9)
    with pytest.raises(MeasureError):
        model_inputs.on_resistance(time, [1e-3] * len(time), [-1e-3] * len(time), 0.01, 88e-9, 97e-9)


# sampling capacitor

def test_ramp_capacitance():
    time = grid(100e-9)
    voltage = [0.3 + 0.6 * min(max(t - 10e-9, 0), 80e-9) / 80e-9 for t in time]
    current = [1e-12 * 0.6 / 80e-9 if 10e-9 < t < 90e-9 else 0.0 for t in time]
    assert model_inputs.ramp_capacitance(time, voltage, current, 20e-9, 80e-9) == pytest.approx(1e-12, rel=1e-6)


def test_ramp_capacitance_refuses_a_reversed_current_and_a_flat_ramp():
    time = grid(100e-9)
    voltage = [0.3 + 0.6 * t / 100e-9 for t in time]
    with pytest.raises(MeasureError):
        model_inputs.ramp_capacitance(time, voltage, [-6e-6] * len(time), 20e-9, 80e-9)
    with pytest.raises(MeasureError):
        model_inputs.ramp_capacitance(time, [0.6] * len(time), [6e-6] * len(time), 20e-9, 80e-9)


# slew rate

def slewing(time, start, rate, low=-1.0, high=1.0):
    """Differential output that slews from low toward high at `rate` V/s from start."""
    direction = 1 if high > low else -1
    return [low if t < start else low + direction * min(rate * (t - start), abs(high - low)) for t in time]


def test_slew_rate_is_half_the_differential_rate():
    time = grid(50e-9)
    output = slewing(time, 10e-9, 250e6)
    assert model_inputs.slew_rate(time, output, 5e-9, 50e-9, 0.25, rising=True) == pytest.approx(125e6, rel=1e-6)


def test_slew_rate_falling():
    time = grid(50e-9)
    output = slewing(time, 10e-9, 300e6, low=1.0, high=-1.0)
    assert model_inputs.slew_rate(time, output, 5e-9, 50e-9, 0.25, rising=False) == pytest.approx(150e6, rel=1e-6)


def test_slew_rate_refuses_the_swapped_edge():
    time = grid(50e-9)
    output = slewing(time, 10e-9, 250e6)
    with pytest.raises(MeasureError):
        model_inputs.slew_rate(time, output, 5e-9, 50e-9, 0.25, rising=False)


def test_slew_rate_refuses_an_output_that_stops_short():
    time = grid(50e-9)
    output = slewing(time, 10e-9, 250e6, high=0.1)
    with pytest.raises(MeasureError):
        model_inputs.slew_rate(time, output, 5e-9, 50e-9, 0.25, rising=True)


# hold delay

def test_turn_on_delay_from_the_clock_edge_to_half_current():
    time = grid(80e-9)
    clock = [VDD if t >= 50e-9 else 0.0 for t in time]
    current = [1e-3 * min(max(t - 50.2e-9, 0) / 0.2e-9, 1) for t in time]
    delay = model_inputs.turn_on_delay(time, clock, VDD / 2, current, 1e-3, after=40e-9)
    assert delay == pytest.approx(0.3e-9, abs=0.02e-9)


def test_turn_on_delay_refuses_a_falling_clock():
    time = grid(80e-9)
    clock = [0.0 if t >= 50e-9 else VDD for t in time]
    current = [1e-3 if t >= 51e-9 else 0.0 for t in time]
    with pytest.raises(MeasureError):
        model_inputs.turn_on_delay(time, clock, VDD / 2, current, 1e-3, after=40e-9)


def test_turn_on_delay_refuses_a_switch_that_never_turns_on():
    time = grid(80e-9)
    clock = [VDD if t >= 50e-9 else 0.0 for t in time]
    with pytest.raises(MeasureError):
        model_inputs.turn_on_delay(time, clock, VDD / 2, [1e-6] * len(time), 1e-3, after=40e-9)


# feedback factor

def test_feedback_factor_is_loop_gain_over_open_loop_gain():
    open_frequency = [10 ** (2 + k / 20) for k in range(161)]
    open_gain = [1e4 / complex(1, f / 2e4) for f in open_frequency]
    loop_frequency = [10 ** (4 + k / 20) for k in range(121)]
    loop_gain = [0.85 * 1e4 / complex(1, f / 2e4) for f in loop_frequency]
    beta, spread = model_inputs.feedback_factor(loop_frequency, loop_gain, open_frequency, open_gain, 3e6, 30e6)
    assert beta == pytest.approx(0.85, rel=1e-3)
    assert spread < 1e-3


def test_feedback_factor_refuses_swapped_tables_and_an_empty_band():
    open_frequency = [10 ** (2 + k / 20) for k in range(161)]
    open_gain = [1e4 / complex(1, f / 2e4) for f in open_frequency]
    loop_gain = [0.85 * g for g in open_gain]
    with pytest.raises(MeasureError):
        model_inputs.feedback_factor(open_frequency, open_gain, open_frequency, loop_gain, 3e6, 30e6)
    with pytest.raises(MeasureError):
        model_inputs.feedback_factor(open_frequency, loop_gain, open_frequency, open_gain, 1e12, 2e12)
    with pytest.raises(MeasureError):
        model_inputs.feedback_factor(open_frequency, loop_gain[:-1], open_frequency, open_gain, 3e6, 30e6)


# held offset and hold windows

def sample_and_hold(offset, period=50e-9, stop=380e-9, step=0.1e-9, level=0.0, late=0.0):
    """Hold first, 1 ns gaps. The input alternates between -level and +level, moving at each hold
    edge. The output is zero in track and, from `late` after the hold edge, the level sampled in
    the track before plus offset."""
    high = period / 2 - 1e-9
    table = {"time": [], "vout": [], "vin": [], "v(ph1)": [], "v(ph2)": []}
    for k in range(int(round(stop / step)) + 1):
        t = k * step
        phase = t % period
        hold = VDD if phase < high else 0.0
        track = VDD if period / 2 <= phase < period / 2 + high else 0.0
        source = level if int(t // period) % 2 else -level
        held = -source
        # the held value stays until the equaliser acts, after the end of hold
        vout = held + offset if late <= phase < high + 0.5e-9 else 0.0
        for name, value in (("time", t), ("vout", vout), ("vin", source), ("v(ph1)", track), ("v(ph2)", hold)):
            table[name].append(value)
    return table


def test_held_offset_is_the_mean_held_error():
    table = sample_and_hold(0.2e-3)
    assert model_inputs.held_offset(table, VDD, 250e-9) == pytest.approx(0.2e-3, rel=1e-6)
    assert model_inputs.held_offset(sample_and_hold(-0.2e-3), VDD, 250e-9) == pytest.approx(-0.2e-3, rel=1e-6)


def test_held_offset_refuses_a_run_without_holds_after_the_warmup():
    with pytest.raises(MeasureError):
        model_inputs.held_offset(sample_and_hold(0.0, stop=200e-9), VDD, 250e-9)


def test_hold_windows_and_held_phase():
    from measure.hold_figures import sample_errors

    table = sample_and_hold(0.0, stop=580e-9, level=0.5, late=2e-9)
    pairs, _ = sample_errors(table, VDD, 300e-9)
    windows = model_inputs.hold_windows(table, pairs, VDD)
    assert len(windows) == len(pairs)
    for start, end, level in windows:
        assert end - start == pytest.approx(24e-9, abs=0.2e-9)
        assert abs(level) == pytest.approx(0.5)
    positive = next(window for window in windows if window[2] > 0)
    times, output = model_inputs.held_phase(table, positive)
    assert times[0] == pytest.approx(0.0, abs=0.1e-9)
    assert output[0] == 0.0 and output[-1] == pytest.approx(0.5)
    assert math.isclose(times[next(k for k, v in enumerate(output) if v > 0)], 2e-9, abs_tol=0.15e-9)


def test_offset_response_from_the_hold_edge():
    table = sample_and_hold(0.3e-3, late=2e-9)
    times, output = model_inputs.offset_response(table, VDD, 250e-9, 0.1e-9)
    assert times[0] == 0.0 and times[-1] == pytest.approx(24e-9, abs=0.2e-9)
    assert output[0] == 0.0 and output[-1] == pytest.approx(0.3e-3)
    first = next(k for k, value in enumerate(output) if value > 0)
    assert times[first] == pytest.approx(2e-9, abs=0.15e-9)
    negative = model_inputs.offset_response(sample_and_hold(-0.3e-3, late=2e-9), VDD, 250e-9, 0.1e-9)[1]
    assert negative[-1] == pytest.approx(-0.3e-3)


def test_offset_response_refuses_a_run_without_holds_after_the_warmup():
    with pytest.raises(MeasureError):
        model_inputs.offset_response(sample_and_hold(0.0, stop=200e-9), VDD, 250e-9, 0.1e-9)


# DC sweep of the hold state

def test_static_curve_keeps_the_held_points():
    levels = [-0.6, -0.3, 0.0, 0.3, 0.6]
    output = [level - 1e-4 * level for level in levels]
    needed = [1e-4 * level + 2e-5 * level ** 3 for level in levels]
    assert model_inputs.static_curve(levels, output, needed, 5e-3) == (output, needed)


@pytest.mark.parametrize("output", [
    [-0.6, -0.3, 0.0, 0.3, 1.1],
    [0.6, 0.3, 0.0, -0.3, -0.6],
    [-0.6, -0.3, 0.0, 0.3],
])
def test_static_curve_refuses_a_lost_loop_or_garbled_columns(output):
    levels = [-0.6, -0.3, 0.0, 0.3, 0.6]
    with pytest.raises(MeasureError):
        model_inputs.static_curve(levels, output, [0.0] * len(output), 5e-3)


def test_static_curve_refuses_an_output_that_falls():
    levels = [-0.6, -0.3, 0.0, 0.001, 0.6]
    with pytest.raises(MeasureError):
        model_inputs.static_curve(levels, [-0.6, -0.3, 0.003, 0.001, 0.6], [0.0] * 5, 5e-3)
