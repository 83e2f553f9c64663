import math

import numpy as np
import pytest

import trim
from measure.wave import MeasureError

REFERENCE = {0.6: 0.59994, -0.6: -0.59993}
RESOLUTION = 1e-6


def held_from(differences, reference=REFERENCE):
    """Held values from {code: {(rate, level): difference from the reference}}; 20 uV elsewhere."""
    held = {}
    for code in trim.CODES:
        for rate in trim.RATES:
            for level in trim.LEVELS:
                held[code, rate, level] = reference[level] + differences.get(code, {}).get((rate, level), 20e-6)
    return held


def smooth():
    """Worst differences fall from code 0 to code 5 and rise again; the worst sits at another
    rate and level for every code."""
    worst = {0: 300e-6, 1: 240e-6, 2: 180e-6, 3: 120e-6, 4: 80e-6, 5: 50e-6, 6: 90e-6, 7: 150e-6}
    places = [(rate, level) for rate in trim.RATES for level in trim.LEVELS]
    return {code: {places[code % len(places)]: (-1) ** code * value} for code, value in worst.items()}


def test_worst_difference_per_code():
    found = trim.worst_differences(held_from(smooth()), REFERENCE)
    assert found[0] == pytest.approx(300e-6, abs=1e-9)
    assert found[5] == pytest.approx(50e-6, abs=1e-9)
    assert found[7] == pytest.approx(150e-6, abs=1e-9)


@pytest.mark.parametrize("order", [list(trim.CODES), list(reversed(trim.CODES))])
def test_known_pick_in_both_orders(order):
    held = held_from(smooth())
    reordered = {key: held[key] for code in order for key in held if key[0] == code}
    code, worst = trim.simulated_pick(reordered, REFERENCE, RESOLUTION)
    assert code == 5
    assert list(worst) == list(trim.CODES)


def test_mirrored_codes_give_mirrored_pick():
    differences = smooth()
    mirrored = {7 - code: value for code, value in differences.items()}
    code, _ = trim.simulated_pick(held_from(mirrored), REFERENCE, RESOLUTION)
    assert code == 2


def test_ringing_code_that_crosses_zero_at_20_loses():
    differences = {code: {(rate, 0.6): 150e-6 for rate in trim.RATES} for code in trim.CODES}
    differences[2] = {(20, 0.6): 60e-6, (26, 0.6): 70e-6, (32, -0.6): -80e-6}
    differences[6] = {(20, 0.6): 1e-6, (20, -0.6): -1e-6, (26, -0.6): 120e-6, (32, 0.6): -110e-6}
    code, worst = trim.simulated_pick(held_from(differences), REFERENCE, RESOLUTION)
    assert worst[6] == pytest.approx(120e-6, abs=1e-9)
    assert code == 2


def test_tie_goes_to_the_default_code():
    differences = {code: {(32, 0.6): 200e-6} for code in trim.CODES}
    differences[3] = {(32, 0.6): 101.5e-6}
    differences[6] = {(32, 0.6): -100e-6}
    code, _ = trim.simulated_pick(held_from(differences), REFERENCE, RESOLUTION)
    assert code == 3
    code, _ = trim.simulated_pick(held_from(differences), REFERENCE, RESOLUTION / 2)
    assert code == 6


def test_exhaustive_best_and_distance():
    errors = {0: 0.3e-3, 1: 0.2e-3, 2: 0.1e-3, 3: 0.15e-3, 4: 0.2e-3, 5: 0.25e-3, 6: 0.3e-3, 7: 0.35e-3}
    assert trim.exhaustive_best(errors, RESOLUTION) == 2
    assert trim.code_distance(5, errors, RESOLUTION) == 3
    assert trim.code_distance(5, errors, 0.05e-3 / 2) == 2
    assert trim.edge_pick(0) == 1 and trim.edge_pick(7) == 1 and trim.edge_pick(3) == 0


@pytest.mark.parametrize("missing", [(4, 26, 0.6), (0, 20, -0.6), (7, 32, 0.6)])
def test_missing_rate_level_or_code_fails(missing):
    held = held_from(smooth())
    del held[missing]
    with pytest.raises(MeasureError):
        trim.simulated_pick(held, REFERENCE, RESOLUTION)


def test_missing_rate_everywhere_fails():
    held = {key: value for key, value in held_from(smooth()).items() if key[1] != 26}
    with pytest.raises(MeasureError):
        trim.simulated_pick(held, REFERENCE, RESOLUTION)


def test_missing_reference_level_fails():
    with pytest.raises(MeasureError):
        trim.simulated_pick(held_from(smooth()), {0.6: 0.59994}, RESOLUTION)


@pytest.mark.parametrize("garbled", [float("nan"), float("inf"), None, "0.6"])
def test_garbled_value_fails(garbled):
    held = held_from(smooth())
    held[3, 32, -0.6] = garbled
    with pytest.raises(MeasureError):
        trim.simulated_pick(held, REFERENCE, RESOLUTION)


def test_garbled_resolution_fails():
    with pytest.raises(MeasureError):
        trim.simulated_pick(held_from(smooth()), REFERENCE, float("nan"))


def test_extra_code_fails():
    held = held_from(smooth())
    held[8, 20, 0.6] = 0.6
    with pytest.raises(MeasureError):
        trim.simulated_pick(held, REFERENCE, RESOLUTION)


# tester runs: 1000 held samples per level, rate and code
SIGMA = 0.3e-3
COUNT = 1000
SE = SIGMA / math.sqrt(COUNT)
BAND = 2 * math.sqrt(2 * SE**2 + 2 * SE**2)


def noisy_run(differences, seed=7, count=COUNT, exact=False):
    """Held samples with SIGMA of noise. With exact, each draw is standardised, so every mean equals
    its set value and every standard error is SE."""
    rng = np.random.default_rng(seed)

    def draw(value):
        noise = rng.standard_normal(count)
        if exact:
            noise = (noise - noise.mean()) / noise.std(ddof=1)
        return value + SIGMA * noise

    held = held_from(differences)
    return ({key: draw(value) for key, value in held.items()},
            {level: draw(value) for level, value in REFERENCE.items()})


def test_tester_picks_the_right_code():
    samples, references = noisy_run(smooth())
    code, worst, bands = trim.tester_pick(samples, references)
    assert code == 5
    assert worst[5] == pytest.approx(50e-6, abs=4 * SE)
    assert worst[0] == pytest.approx(300e-6, abs=4 * SE)
    for band in bands.values():
        assert band == pytest.approx(BAND, rel=0.1)


def test_tester_band_is_twice_the_standard_error_of_the_gap():
    samples, references = noisy_run(smooth(), exact=True)
    _, worst, bands = trim.tester_pick(samples, references)
    assert BAND == pytest.approx(4 * SE)
    for band in bands.values():
        assert band == pytest.approx(BAND, rel=1e-6)
    assert worst[5] == pytest.approx(50e-6, abs=1e-9)


def test_tester_sign_of_the_difference():
    # the held values lie near the reference: a sum in place of the difference gives 1.2 V for
    # every code, and a swapped level gives 1.2 V too, so both would tie to code 3
    samples, references = noisy_run(smooth(), exact=True)
    code, worst, _ = trim.tester_pick(samples, references)
    assert max(worst.values()) < 1e-3
    assert code == 5


def clear_case(gap):
    """Code 6 best at 100 uV, code 3 `gap` above it, the others far off."""
    differences = {code: {(26, -0.6): 600e-6} for code in trim.CODES}
    differences[6] = {(32, 0.6): 100e-6}
    differences[3] = {(32, 0.6): 100e-6 + gap}
    return differences


def test_tester_tie_inside_the_band_goes_to_default():
    # three quarters of a band apart: tied, but apart with half the band
    samples, references = noisy_run(clear_case(0.75 * BAND), exact=True)
    code, worst, bands = trim.tester_pick(samples, references)
    assert bands[3] / 2 < worst[3] - worst[6] < bands[3]
    assert code == 3


def test_tester_code_outside_the_band_wins():
    # one and a half bands apart: apart, but tied with twice the band
    samples, references = noisy_run(clear_case(1.5 * BAND), exact=True)
    code, worst, bands = trim.tester_pick(samples, references)
    assert bands[3] < worst[3] - worst[6] < 2 * bands[3]
    assert code == 6


def test_tester_band_follows_the_noisier_mean():
    samples, references = noisy_run(clear_case(1.5 * BAND), exact=True)
    samples[3, 32, 0.6] = 100e-6 + 1.5 * BAND + REFERENCE[0.6] + 3 * (samples[3, 32, 0.6] - samples[3, 32, 0.6].mean())
    code, _, bands = trim.tester_pick(samples, references)
    assert bands[3] == pytest.approx(2 * math.sqrt(10 * SE**2 + 2 * SE**2), rel=1e-6)
    assert code == 3


def test_tester_needs_a_thousand_samples():
    samples, references = noisy_run(smooth(), count=999)
    with pytest.raises(MeasureError):
        trim.tester_pick(samples, references)


def test_tester_garbled_sample_fails():
    samples, references = noisy_run(smooth())
    samples[2, 20, 0.6][17] = float("nan")
    with pytest.raises(MeasureError):
        trim.tester_pick(samples, references)


def test_tester_missing_code_fails():
    samples, references = noisy_run(smooth())
    for key in [key for key in samples if key[0] == 7]:
        del samples[key]
    with pytest.raises(MeasureError):
        trim.tester_pick(samples, references)


def test_tester_missing_reference_fails():
    samples, references = noisy_run(smooth())
    del references[-0.6]
    with pytest.raises(MeasureError):
        trim.tester_pick(samples, references)
