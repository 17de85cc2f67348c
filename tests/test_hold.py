import pytest

from benches.hold import hold_figures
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
