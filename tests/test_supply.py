import pytest

from measure.supply import average, supply_power
from measure.wave import MeasureError


def test_average_of_a_square_wave():
    time = [0, 1, 1, 2, 2, 3, 3, 4]
    current = [-1e-3, -1e-3, -3e-3, -3e-3, -1e-3, -1e-3, -3e-3, -3e-3]
    assert average(time, current, 0, 4) == pytest.approx(-2e-3)


def test_power_is_positive_for_a_delivering_source():
    time = [0, 1, 2]
    assert supply_power(time, [-2e-3, -2e-3, -2e-3], 1.2, 0, 2) == pytest.approx(2.4e-3)


def test_reversed_current_sign_fails():
    with pytest.raises(MeasureError):
        supply_power([0, 1, 2], [2e-3, 2e-3, 2e-3], 1.2, 0, 2)


def test_empty_window_fails():
    with pytest.raises(MeasureError):
        average([0, 1, 2], [1, 1, 1], 5, 6)


def test_average_interpolates_the_window_ends():
    # a ramp from 0 to 10 over 10 s: its mean from 2.5 to 7.5 s is 5, which points alone miss
    time = [0, 5, 10]
    assert average(time, [0, 5, 10], 2.5, 7.5) == pytest.approx(5.0)
    assert average(time, [0, 5, 10], 2.5, 5.0) == pytest.approx(3.75)


def test_window_beyond_the_record_fails():
    with pytest.raises(MeasureError):
        average([0, 1, 2], [1, 1, 1], 1, 3)
