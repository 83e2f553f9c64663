import numpy as np
import pytest

from measure import edges
from measure.wave import MeasureError
from trim import stimulus

VDD = 1.2
STEPS = [(20e6, 2, 0.6), (26e6, 2, 0.6), (32e6, 2, 0.6)]


def waves(sequence, spacing=10e-12):
    """The PWL sources sampled on a uniform grid, as a transient would write them."""
    time = np.arange(0.0, sequence.stop, spacing)

    def sampled(points):
        times, values = zip(*points)
        return np.interp(time, times, values)

    return (list(time), list(sampled(stimulus.clock_points(sequence, "track", VDD))),
            list(sampled(stimulus.clock_points(sequence, "hold", VDD))),
            list(sampled(stimulus.clock_points(sequence, "track", VDD, stimulus.ADVANCE))),
            list(sampled(stimulus.input_points(sequence, VDD / 2, +1))))


def test_tester_sequence_rates_and_levels():
    sequence = stimulus.sequence(STEPS)
    assert [sample.rate for sample in sequence.samples] == [20e6, 20e6, 26e6, 26e6, 32e6, 32e6]
    assert [sample.level for sample in sequence.samples] == [0.6, -0.6] * 3
    assert sequence.samples[0].end == pytest.approx(324e-9)
    for sample in sequence.samples:
        hold = 0.5 / sample.rate - stimulus.GAP
        assert sample.end - sample.taken == pytest.approx(hold + stimulus.GAP)
    # the first measured hold starts at the end of the 300 ns warm-up
    assert sequence.samples[0].taken == pytest.approx(299e-9)


def test_levels_alternate_and_follow_each_step():
    sequence = stimulus.sequence([(20e6, 2, 0.6), (5e6, 2, 0.5)], warmup=100e-9)
    assert [level for _, level in sequence.levels] == [-0.6, 0.6, -0.6, 0.5, -0.5, 0.5]
    assert [sample.level for sample in sequence.samples] == [0.6, -0.6, 0.5, -0.5]
    assert sequence.stop == pytest.approx(75e-9 + 2 * 50e-9 + 2 * 200e-9)


def test_clocks_keep_gaps_advance_and_edges_at_every_rate():
    sequence = stimulus.sequence(STEPS)
    track = stimulus.clock_points(sequence, "track", VDD)
    hold = stimulus.clock_points(sequence, "hold", VDD)
    early = stimulus.clock_points(sequence, "track", VDD, stimulus.ADVANCE)
    rises = lambda points: [t for (t, v), (_, w) in zip(points, points[1:]) if v == 0 and w == VDD]
    falls = lambda points: [t for (t, v), (_, w) in zip(points, points[1:]) if v == VDD and w == 0]
    for points in (track, hold, early):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            assert t1 > t0
            if v0 != v1:
                assert t1 - t0 == pytest.approx(stimulus.EDGE)
    # every track ends GAP before the next hold starts, and every hold GAP before the next track
    for fall, rise in zip(falls(track), rises(hold)):
        assert rise - fall == pytest.approx(stimulus.GAP)
    for fall, rise in zip(falls(hold), rises(track)):
        assert rise - fall == pytest.approx(stimulus.GAP)
    for late, soon in zip(falls(track), falls(early)):
        assert late - soon == pytest.approx(stimulus.ADVANCE)
    assert rises(track) == rises(early)


def test_input_moves_at_each_hold_start():
    sequence = stimulus.sequence(STEPS)
    points = stimulus.input_points(sequence, VDD / 2, +1)
    moves = [t for (t, v), (_, w) in zip(points, points[1:]) if v != w]
    assert moves == pytest.approx([start for name, start, _ in sequence.phases if name == "hold" and start > 0])
    assert points[0][1] == pytest.approx(VDD / 2 - 0.3)


def test_edges_find_every_sample_of_a_varying_period():
    sequence = stimulus.sequence(STEPS)
    time, track, hold, _, _ = waves(sequence)
    pairs = edges.samples(time, track, hold, VDD / 2, after=sequence.samples[0].taken - stimulus.MATCH)
    assert len(pairs) == 6
    found = stimulus.match(sequence, pairs)
    for sample, (taken, end) in zip(sequence.samples, found):
        assert taken == pytest.approx(sample.taken + stimulus.EDGE / 2, abs=20e-12)
        assert end == pytest.approx(sample.end + stimulus.EDGE / 2, abs=20e-12)


def test_swapped_phases_do_not_match():
    sequence = stimulus.sequence(STEPS)
    time, track, hold, _, _ = waves(sequence)
    pairs = edges.samples(time, hold, track, VDD / 2)
    with pytest.raises(MeasureError):
        stimulus.match(sequence, pairs)


def test_a_lost_hold_fails():
    sequence = stimulus.sequence(STEPS)
    time, track, hold, _, _ = waves(sequence)
    pairs = edges.samples(time, track, hold, VDD / 2)
    with pytest.raises(MeasureError):
        stimulus.match(sequence, pairs[:-1])


@pytest.mark.parametrize("steps", [[], [(0, 2, 0.6)], [(20e6, 0, 0.6)], [(20e6, 2, -0.6)]])
def test_garbled_steps_fail(steps):
    with pytest.raises(MeasureError):
        stimulus.sequence(steps)


def test_fixture_names_code_and_sources():
    text = stimulus.fixture(stimulus.sequence(STEPS), VDD, 5)
    assert "vtrim0 trim0 0 1.2\n" in text and "vtrim1 trim1 0 0\n" in text and "vtrim2 trim2 0 1.2\n" in text
    for name in ("ph1", "ph1a", "ph2", "inp", "inn"):
        assert f"r{name} {name}src {name} 50\n" in text
    with pytest.raises(MeasureError):
        stimulus.fixture(stimulus.sequence(STEPS), VDD, 8)
