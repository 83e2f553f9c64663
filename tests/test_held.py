import math

import pytest

from measure.held import error_pct, held_errors, settling_time, slewing_time, value_at
from measure.wave import MeasureError


def ramp_then_settle(slew=0.2e9, final=0.5, tau=1e-9, start=10e-9, step=5e-12, span=40e-9):
    """A step that slews at `slew` V/s, then settles exponentially with a continuous slope."""
    handover = final - slew * tau
    t_slew = handover / slew
    time, value = [], []
    t = 0.0
    while t <= span:
        if t < start:
            v = 0.0
        elif t < start + t_slew:
            v = slew * (t - start)
        else:
            v = final - (final - handover) * math.exp(-(t - start - t_slew) / tau)
        time.append(t)
        value.append(v)
        t += step
    return time, value, t_slew


def test_value_at_interpolates_and_refuses_outside():
    assert value_at([0, 1, 2], [0, 10, 30], 1.5) == pytest.approx(20)
    with pytest.raises(MeasureError):
        value_at([0, 1, 2], [0, 10, 30], 3)


def test_held_error_is_output_at_end_less_input_at_sampling():
    time = [0, 1, 2, 3, 4]
    source = [0.5, 0.5, -0.5, -0.5, -0.5]
    output = [0.0, 0.0, 0.0, 0.4995, 0.4995]
    errors = held_errors(time, output, source, [(1, 3)])
    assert errors == [pytest.approx(-0.0005)]
    assert error_pct(errors) == pytest.approx(0.1)


def test_error_pct_takes_the_worst_in_either_order():
    assert error_pct([0.0001, -0.0004]) == pytest.approx(0.08)
    assert error_pct([-0.0004, 0.0001]) == pytest.approx(0.08)


def test_settling_time_of_a_known_exponential():
    tau = 1e-9
    time = [k * 1e-12 for k in range(20001)]
    output = [0.5 * (1 - math.exp(-t / tau)) for t in time]
    expected = tau * math.log(1000)
    assert settling_time(time, output, 0, 20e-9, 0.5, 0.5e-3) == pytest.approx(expected, rel=1e-3)


def test_settling_time_is_infinite_when_not_settled():
    time = [k * 1e-10 for k in range(101)]
    output = [0.5 * (1 - math.exp(-t / 5e-9)) for t in time]
    assert settling_time(time, output, 0, 10e-9, 0.5, 0.5e-3) == math.inf


@pytest.mark.parametrize("slew", [0.1e9, 0.2e9, 0.4e9])
def test_slewing_time_of_a_ramp_then_exponential(slew):
    time, value, t_slew = ramp_then_settle(slew=slew)
    measured = slewing_time(time, value, 10e-9, 40e-9)
    assert t_slew < measured < t_slew + 0.15e-9


def test_missing_samples_fail():
    with pytest.raises(MeasureError):
        held_errors([0, 1], [0, 0], [0, 0], [])
    with pytest.raises(MeasureError):
        error_pct([])


def test_step_error_cancels_a_common_offset():
    from measure.held import step_error_pct

    offset = 0.017
    assert step_error_pct([offset - 0.0005, offset + 0.0005, offset - 0.0005]) == pytest.approx(0.1)
    assert step_error_pct([offset, offset, offset]) == pytest.approx(0.0)


def test_step_error_takes_the_worst_pair_in_either_order():
    from measure.held import step_error_pct

    assert step_error_pct([0.0, 0.0002, 0.0012]) == pytest.approx(0.1)
    assert step_error_pct([0.0012, 0.0002, 0.0]) == pytest.approx(0.1)
    with pytest.raises(MeasureError):
        step_error_pct([0.001])


def test_offset_and_gain_error_of_known_levels():
    from measure.held import offset_and_gain_error
    # 30 uV offset and a gain 0.02% low on +-0.5 V
    levels = [-0.5, 0.5, -0.5]
    errors = [30e-6 + 0.5 * 2e-4, 30e-6 - 0.5 * 2e-4, 30e-6 + 0.5 * 2e-4]
    offset, gain = offset_and_gain_error(levels, errors)
    assert offset == pytest.approx(30e-6, abs=1e-9)
    assert gain == pytest.approx(-2e-4, rel=1e-6)


def test_offset_and_gain_error_keep_their_signs_in_either_order():
    from measure.held import offset_and_gain_error
    offset, gain = offset_and_gain_error([0.5, -0.5], [-10e-6 + 1e-4, -10e-6 - 1e-4])
    assert offset == pytest.approx(-10e-6, abs=1e-9)
    assert gain == pytest.approx(2e-4, rel=1e-6)
    swapped, gain_swapped = offset_and_gain_error([-0.5, 0.5], [-10e-6 - 1e-4, -10e-6 + 1e-4])
    assert (swapped, gain_swapped) == (pytest.approx(offset), pytest.approx(gain))


def test_offset_needs_both_signs_and_matching_lengths():
    from measure.held import offset_and_gain_error
    with pytest.raises(MeasureError):
        offset_and_gain_error([0.5, 0.5], [1e-5, 2e-5])
    with pytest.raises(MeasureError):
        offset_and_gain_error([0.5, -0.5], [1e-5])
    with pytest.raises(MeasureError):
        offset_and_gain_error([], [])
