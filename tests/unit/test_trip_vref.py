import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import trip_vref  # noqa: E402


def test_shift_is_half_the_span_with_its_sign():
    low = {10.0: 12.0, 105.0: 100.0}
    high = {10.0: 8.0, 105.0: 103.0}
    assert trip_vref.shifts(low, high) == {10.0: pytest.approx(-2.0), 105.0: pytest.approx(1.5)}
    assert trip_vref.shifts(high, low) == {10.0: pytest.approx(2.0), 105.0: pytest.approx(-1.5)}


@pytest.mark.parametrize("low, high", [({}, {}), ({10.0: 9.0}, {35.0: 34.0}), ({10.0: 9.0}, {})])
def test_unmatched_trips_fail(low, high):
    with pytest.raises(ValueError):
        trip_vref.shifts(low, high)


def test_trim_steps_smallest_and_largest():
    steps = [0.0051] + [0.0044] * 13 + [0.0036]
    readings = {-8: 1.0}
    for code, step in zip(range(-7, 8), steps):
        readings[code] = readings[code - 1] + step
    smallest, largest = trip_vref.trim_steps(readings)
    assert smallest == pytest.approx(0.0036)
    assert largest == pytest.approx(0.0051)


@pytest.mark.parametrize("readings", [
    {},
    {0: 1.0},
    {-8: 1.0, -7: 1.004, -5: 1.012},
    {-1: 1.004, 0: 1.0, 1: 1.008},
    {-1: 1.0, 0: 1.0, 1: 1.008},
])
def test_trim_steps_reject_gaps_and_falls(readings):
    with pytest.raises(ValueError):
        trip_vref.trim_steps(readings)
