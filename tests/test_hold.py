import math

import pytest

from benches.hold import hold_figures, hold_spread
from tdc.bench import BenchError


def test_an_edge_that_continues_where_it_stopped_has_no_dead_zone():
    points = [(x / 4, x <= 0, x / 4 if x > 0 else None) for x in range(12, -3, -1)]
    dead, least, greatest = hold_figures(points)
    assert dead == pytest.approx(0.25)
    assert least == pytest.approx(1.0)
    assert greatest == pytest.approx(1.0)


def test_a_late_restart_shows_as_a_dead_zone_and_uneven_slopes():
    points = [(3.0, False, 3.9), (2.5, False, 3.8), (2.0, False, 2.6), (1.5, False, 1.9), (1.0, True, None)]
    dead, least, greatest = hold_figures(points)
    assert dead == pytest.approx(1.9)
    assert least == pytest.approx(0.2)
    assert greatest == pytest.approx(2.4)


def test_a_restarted_stop_without_a_residue_is_an_error():
    with pytest.raises(BenchError):
        hold_figures([(2.0, False, 2.1), (1.5, False, None), (1.0, True, None)])


def test_too_few_restarted_stops_are_an_error():
    with pytest.raises(BenchError):
        hold_figures([(2.0, False, 2.1), (1.5, True, None)])


# SPREAD OF RESIDUE MINUS STOP

def staircase(offsets):
    return [(2.5 - k / 8, False, 2.5 - k / 8 + offset) for k, offset in enumerate(offsets)]


def test_a_constant_offset_has_no_spread():
    points = staircase([0.3] * 17)
    assert hold_spread(points) == pytest.approx(0.0, abs=1e-12)


def test_the_spread_is_the_largest_minus_the_smallest_offset():
    offsets = [0.10, 0.12, 0.15, 0.11, 0.08, 0.05, 0.07, 0.09, 0.10, 0.12, 0.15, 0.11, 0.08, 0.05, 0.07, 0.09, 0.10]
    assert hold_spread(staircase(offsets)) == pytest.approx(0.10)


def test_the_spread_does_not_depend_on_the_order_of_the_stops():
    points = staircase([0.0, 0.02, -0.01, 0.03, 0.01])
    assert hold_spread(points) == pytest.approx(hold_spread(points[::-1]))
    assert hold_spread(points) == pytest.approx(0.04)


def test_stops_whose_tap_fired_are_left_out():
    points = staircase([0.0, 0.01, 0.02]) + [(0.25, True, None), (0.125, True, 5.0)]
    assert hold_spread(points) == pytest.approx(0.02)


@pytest.mark.parametrize("points", [
    [(2.0, False, 2.1)],
    [(2.0, False, 2.1), (1.0, True, None)],
    [(2.0, False, 2.1), (1.5, False, None)],
    [(2.0, False, 2.1), (1.5, False, math.nan)],
    [(2.0, False, 2.1), (math.inf, False, 1.6)],
    [(2.0, False, 2.1), (2.0, False, 2.2)],
])
def test_garbled_stops_are_an_error(points):
    with pytest.raises(BenchError):
        hold_spread(points)
