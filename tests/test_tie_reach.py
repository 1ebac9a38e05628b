"""Distance from a MOS's diffusion to the nearest tie of its well."""

import importlib.util
import math
import pathlib

import pytest

SPEC = importlib.util.spec_from_file_location(
    "tie_reach", pathlib.Path(__file__).parents[1] / "layout" / "tie_reach.py")
tie_reach = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tie_reach)

STEP = 0.1
SLACK = STEP / math.sqrt(2)


def test_far_corner_of_a_part_beside_one_tie():
    # a 10 x 4 um part with a 1 um tie at the left of its top edge: the
    # farthest point is the bottom right corner, 11 um across and 3 um down
    bound, name = tie_reach.farthest([("M1", (0.0, 0.0, 10.0, 4.0))], [(-2.0, 3.0, -1.0, 4.0)], STEP)
    assert name == "M1"
    assert math.sqrt(130.0) <= bound <= math.sqrt(130.0) + SLACK


def test_middle_of_a_part_between_two_ties():
    # ties on both sides at the top: the farthest point is the bottom middle,
    # 5 um across and 4 um down from either tie
    ties = [(-1.0, 3.0, 0.0, 4.0), (10.0, 3.0, 11.0, 4.0)]
    bound, _ = tie_reach.farthest([("M2", (0.0, 0.0, 10.0, 4.0))], ties, STEP)
    assert math.hypot(5.0, 3.0) <= bound <= math.hypot(5.0, 3.0) + SLACK


def test_a_tall_tie_brings_the_bottom_in():
    # the same part with ties the whole height of it: 5 um at the middle
    ties = [(-1.0, 0.0, 0.0, 4.0), (10.0, 0.0, 11.0, 4.0)]
    bound, _ = tie_reach.farthest([("M2", (0.0, 0.0, 10.0, 4.0))], ties, STEP)
    assert 5.0 <= bound <= 5.0 + SLACK


@pytest.mark.parametrize("order", [1, -1])
def test_worst_part_is_picked_in_either_order(order):
    parts = [("near", (1.0, 0.0, 2.0, 1.0)), ("far", (30.0, 0.0, 31.0, 1.0))]
    bound, name = tie_reach.farthest(parts[::order], [(0.0, 0.0, 0.5, 1.0)], STEP)
    assert name == "far"
    assert 30.5 <= bound <= 30.5 + SLACK


def test_nearest_tie_is_taken_in_either_order():
    ties = [(-1.0, 0.0, 0.0, 1.0), (-40.0, 0.0, -39.0, 1.0)]
    for order in (1, -1):
        bound, _ = tie_reach.farthest([("M", (0.0, 0.0, 2.0, 1.0))], ties[::order], STEP)
        assert 2.0 <= bound <= 2.0 + SLACK


def test_distance_is_measured_the_same_in_x_and_y():
    across, _ = tie_reach.farthest([("M", (0.0, 0.0, 8.0, 1.0))], [(-1.0, 0.0, 0.0, 1.0)], STEP)
    down, _ = tie_reach.farthest([("M", (0.0, 0.0, 1.0, 8.0))], [(0.0, 8.0, 1.0, 9.0)], STEP)
    assert across == pytest.approx(down)


@pytest.mark.parametrize("parts, ties", [
    ([], [(0.0, 0.0, 1.0, 1.0)]),
    ([("M", (0.0, 0.0, 1.0, 1.0))], []),
    ([("M", (1.0, 0.0, 0.0, 1.0))], [(0.0, 0.0, 1.0, 1.0)]),
    ([("M", (0.0, 0.0, 1.0, 1.0))], [(0.0, 0.0, 1.0)]),
    ([("M", (0.0, 0.0, 1.0, "top"))], [(0.0, 0.0, 1.0, 1.0)]),
    ([("M", (0.0, 0.0, 1.0, float("nan")))], [(0.0, 0.0, 1.0, 1.0)]),
])
def test_missing_or_garbled_boxes_fail(parts, ties):
    with pytest.raises(ValueError):
        tie_reach.farthest(parts, ties, STEP)


def test_a_step_of_zero_fails():
    with pytest.raises(ValueError):
        tie_reach.farthest([("M", (0.0, 0.0, 1.0, 1.0))], [(0.0, 0.0, 1.0, 1.0)], 0.0)
