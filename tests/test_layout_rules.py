import pytest

from layout import rules

TIE = (-1.0, 0.0, 0.0, 1.0)


# LU.b

def test_strip_within_reach_passes():
    uncovered, farthest = rules.tie_distance([(0, 0, 19.5, 1)], [TIE])
    assert uncovered == 0
    assert farthest == pytest.approx(19.5, abs=0.01)


def test_far_end_of_a_touching_strip_fails():
    # the strip starts beside the tie, so a test by touch passes it; its last 10 um are too far
    uncovered, farthest = rules.tie_distance([(0, 0, 30, 1)], [TIE])
    assert uncovered == pytest.approx(10.0, abs=0.01)
    assert farthest == pytest.approx(30.0, abs=0.01)


def test_second_tie_covers_the_far_end():
    for ties in ([TIE, (30, 0, 31, 1)], [(30, 0, 31, 1), TIE]):
        uncovered, _ = rules.tie_distance([(0, 0, 30, 1)], ties)
        assert uncovered == 0


def test_part_in_the_well_is_not_measured():
    uncovered, _ = rules.tie_distance([(0, 0, 30, 1)], [TIE], well=[(19, -1, 31, 2)])
    assert uncovered == 0


def test_tie_inside_the_well_does_not_count():
    uncovered, _ = rules.tie_distance([(0, 0, 5, 1)], [TIE], well=[(-2, -1, -0.5, 2), (-0.6, -1, 0, 2)])
    assert uncovered == pytest.approx(5.0, abs=0.01)


def test_no_tie_fails():
    uncovered, _ = rules.tie_distance([(0, 0, 5, 1)], [])
    assert uncovered == pytest.approx(5.0)


@pytest.mark.parametrize("nplus, ties", [([], [TIE]), ([(5, 0, 0, 1)], [TIE]), ([(0, 0, "x", 1)], [TIE]),
                                         ([(0, 0, 1)], [TIE]), ([(0, 0, 5, 1)], [(0, 0, float("nan"), 1)]),
                                         ("garbage", [TIE])])
def test_empty_or_garbled_shapes_are_refused(nplus, ties):
    with pytest.raises(rules.RuleError):
        rules.tie_distance(nplus, ties)


# wide-metal spacing

def test_metal2_beside_a_wide_line():
    wide = (0, 0, 10, 0.5)
    assert rules.wide_spacing("Metal2", [wide, (0, 0.75, 10, 0.95)]) == []
    for shapes in ([wide, (0, 0.7, 10, 0.9)], [(0, 0.7, 10, 0.9), wide]):
        (found,) = rules.wide_spacing("Metal2", shapes)
        assert found[:4] == (0.2, 0.24, 10.0, 0.5)


def test_narrow_lines_and_short_runs_are_not_wide_spacing():
    assert rules.wide_spacing("Metal3", [(0, 0, 10, 0.3), (0, 0.52, 10, 0.82)]) == []
    assert rules.wide_spacing("Metal3", [(0, 0, 0.9, 0.5), (0, 0.7, 0.9, 0.9)]) == []


def test_metal1_threshold():
    (found,) = rules.wide_spacing("Metal1", [(0, 0, 5, 0.35), (0, 0.55, 5, 0.75)])
    assert found[:2] == (0.2, 0.22)
    assert rules.wide_spacing("Metal1", [(0, 0, 5, 0.35), (0, 0.57, 5, 0.77)]) == []


def test_very_wide_line_needs_0_6():
    plate = (0, 0, 20, 12)
    (found,) = rules.wide_spacing("Metal5", [plate, (0, 12.5, 20, 12.8)])
    assert found[:2] == (0.5, 0.6)
    assert rules.wide_spacing("Metal5", [plate, (0, 12.6, 20, 12.9)]) == []
    # a run of 8 um keeps the 0.24 um rule
    assert rules.wide_spacing("Metal5", [plate, (0, 12.5, 8, 12.8)]) == []


def test_topmetal2():
    (found,) = rules.wide_spacing("TopMetal2", [(0, 0, 100, 6), (0, 10, 100, 12)])
    assert found[:2] == (4.0, 5.0)
    assert rules.wide_spacing("TopMetal2", [(0, 0, 100, 6), (60, 10, 100, 12)]) == []
    assert rules.wide_spacing("TopMetal2", [(0, 0, 100, 6), (0, 11, 100, 13)]) == []


def test_gap_filled_with_metal_is_no_space():
    shapes = [(0, 0, 10, 0.5), (0, 0.7, 10, 0.9), (4, 0, 6, 0.9), (0, 0.4, 10, 0.8)]
    assert rules.wide_spacing("Metal2", shapes) == []


@pytest.mark.parametrize("layer, shapes", [("Metal2", []), ("Metal9", [(0, 0, 1, 1)]),
                                           ("Metal2", [(0, 0, 1)]), ("Metal2", [(1, 1, 0, 0)]),
                                           ("Metal2", None)])
def test_wide_spacing_refuses_empty_or_garbled_input(layer, shapes):
    with pytest.raises(rules.RuleError):
        rules.wide_spacing(layer, shapes)
