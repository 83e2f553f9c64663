import pytest

from measure.pick import distance, pick, tied
from measure.wave import MeasureError

RESOLUTION = 0.01


def test_best_code_wins_when_clear():
    errors = {0: 0.9, 1: 0.8, 2: 0.75, 3: 0.7, 4: 0.5, 5: 0.3, 6: 0.15, 7: 0.2}
    assert pick(errors, RESOLUTION) == 6
    assert distance(6, errors, RESOLUTION) == 0
    assert distance(3, errors, RESOLUTION) == 3


@pytest.mark.parametrize("noise", [+0.004, -0.004])
def test_equal_errors_with_small_noise_tie_to_default(noise):
    errors = {code: 0.5 for code in range(8)}
    errors[3] = 0.05 + noise
    errors[6] = 0.05 - noise
    assert tied(errors, RESOLUTION) == [3, 6]
    assert pick(errors, RESOLUTION) == 3
    assert distance(pick(errors, RESOLUTION), errors, RESOLUTION) == 0


def test_tie_band_is_twice_the_resolution():
    errors = {2: 0.10, 3: 0.125, 4: 0.2}
    assert pick(errors, 0.0125) == 3
    assert pick(errors, 0.012) == 2


def test_distance_to_nearest_tied_code():
    errors = {0: 0.1, 1: 0.5, 5: 0.1, 7: 0.1}
    assert distance(3, errors, 0.0) == 2


@pytest.mark.parametrize("errors,resolution", [({}, 0.01), ({3: float("nan")}, 0.01), ({3: 0.1}, None),
                                               ({3: 0.1}, -1.0), ({3: -0.1}, 0.01)])
def test_garbled_input_fails(errors, resolution):
    with pytest.raises(MeasureError):
        pick(errors, resolution)
