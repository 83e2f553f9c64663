import pytest

from measure.edges import crossings, samples
from measure.wave import MeasureError


def clocks(period=50.0, gap=1.0, points_per_unit=10, cycles=4):
    """Track high from 0 to period/2 - gap, hold high from period/2 to period - gap, in ns."""
    time, track, hold = [], [], []
    for k in range(int(cycles * period * points_per_unit) + 1):
        t = k / points_per_unit
        phase = t % period
        time.append(t)
        track.append(1.2 if phase < period / 2 - gap else 0.0)
        hold.append(1.2 if period / 2 <= phase < period - gap else 0.0)
    return time, track, hold


def test_falling_and_rising_edges_differ():
    time, track, _ = clocks()
    falls = crossings(time, track, 0.6, falling=True)
    rises = crossings(time, track, 0.6, falling=False)
    assert falls[0] == pytest.approx(23.95, abs=0.06)
    assert rises[0] == pytest.approx(49.95, abs=0.06)


def test_sample_pairs_track_fall_with_next_hold_fall():
    time, track, hold = clocks()
    pairs = samples(time, track, hold, 0.6, after=60.0)
    assert [round(taken) for taken, _ in pairs] == [74, 124, 174]
    assert all(end - taken == pytest.approx(25.0, abs=0.1) for taken, end in pairs)


def test_swapped_phases_give_other_pairs():
    time, track, hold = clocks()
    pairs = samples(time, hold, track, 0.6)
    assert all(end - taken == pytest.approx(25.0, abs=0.1) for taken, end in pairs)
    assert round(pairs[0][0]) == 49


def test_no_cycle_fails():
    time, track, hold = clocks(cycles=1)
    with pytest.raises(MeasureError):
        samples(time, track, hold, 0.6, after=40.0)
