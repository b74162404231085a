"""Waveform measurements."""

import numpy
import pytest

from colser.measure import MeasureError, crossing, integral, last_above, transition

TIME = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])


def test_rising_crossing_is_interpolated():
    assert crossing(TIME, [0, 0, 1, 1, 1], 0.25, "rise") == pytest.approx(1.25)


def test_falling_crossing_is_interpolated():
    assert crossing(TIME, [1, 1, 0, 0, 0], 0.25, "fall") == pytest.approx(1.75)


def test_crossing_after_a_time_skips_earlier_ones():
    wave = [0, 1, 0, 1, 1]
    assert crossing(TIME, wave, 0.5, "rise") == pytest.approx(0.5)
    assert crossing(TIME, wave, 0.5, "rise", after=1.5) == pytest.approx(2.5)


def test_missing_crossing_fails():
    with pytest.raises(MeasureError, match="no rise"):
        crossing(TIME, [0, 0.4, 0.49, 0.4, 0], 0.5, "rise")


def test_unknown_edge_fails():
    with pytest.raises(MeasureError):
        crossing(TIME, [0, 1, 1, 1, 1], 0.5, "up")


def test_last_fall_is_taken_in_both_orders():
    # Two falls through the level: the later one counts, whichever is steeper
    assert last_above(TIME, [1, 0, 1, 0, 0], 0.5) == pytest.approx(2.5)
    assert last_above(TIME, [1, 0.8, 0.2, 0.8, 0], 0.5) == pytest.approx(3.375)


def test_value_that_ends_above_fails():
    with pytest.raises(MeasureError):
        last_above(TIME, [1, 0, 0, 1, 1], 0.5)


def test_integral_of_a_triangle():
    assert integral(TIME, [0, 2, 0, 0, 0], 0.0, 4.0) == pytest.approx(2.0)
    assert integral(TIME, [0, 2, 0, 0, 0], 0.5, 1.5) == pytest.approx(1.5)


def test_integral_outside_the_run_fails():
    with pytest.raises(MeasureError, match="outside"):
        integral(TIME, [0, 1, 1, 1, 1], 0.0, 5.0)


def test_transition_for_both_edges():
    rising = [0, 0, 1, 1, 1]
    assert transition(TIME, rising, 0.2, 0.8, "rise") == pytest.approx(0.6)
    falling = [1, 1, 1, 0, 0]
    assert transition(TIME, falling, 0.2, 0.8, "fall") == pytest.approx(0.6)
