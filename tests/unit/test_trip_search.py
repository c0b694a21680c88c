import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
from tcsrlib import search, trimsearch  # noqa: E402

VDD = 1.8


class SensorSession:
    """A falling sensor against one reference a trip; the comparator decides with its own offset."""

    def __init__(self, trips, offset_c=0.0, slope=-3.8e-3, bow=0.0):
        self.trips, self.offset_c, self.slope, self.bow = trips, offset_c, slope, bow
        self.temp, self.index, self.cmp = 25.0, 0, 0.0
        self.transients = self.points = 0

    def command(self, text):
        if text.startswith("option temp="):
            self.temp = float(text.split("=")[1])
        elif text.startswith("alter vp_r"):
            index, level = int(text[len("alter vp_r")]), float(text.split("dc=")[1])
            if level == 0:
                self.index = index
        elif text.startswith("tran"):
            self.transients += 1
            hot = self.temp > self.trips[self.index] + self.offset_c
            self.cmp = VDD if hot else 0.0

    def op(self, names):
        self.points += 1
        reference = 1.0
        away = self.temp - self.trips[self.index]
        vtemp = reference + self.slope * away + self.bow * away ** 2
        return {"v(xcore.vtemp)": vtemp, "v(xcore.vrefsel)": reference}

    def value(self, name):
        assert name == "v(cmp)"
        return self.cmp


TRIPS = [10.4, 36.3, 84.1, 95.6, 103.9]


@pytest.mark.parametrize("offset_c", [0.4, -1.6])
def test_trips_found_with_the_comparator_offset_either_way(offset_c):
    session = SensorSession(TRIPS, offset_c=offset_c, bow=2e-6)
    found = trimsearch.trip_temperatures(trimsearch.Core(session, VDD), 0, tolerance=0.05)
    for (trip_c, value), truth in zip(sorted(found.items()), TRIPS):
        assert value == pytest.approx(truth + offset_c, abs=0.025)
    # the first trip learns the offset; the next four are confirmed by two transients each
    assert session.transients <= 14 + 4 * 2
    # about four operating points a trip, not the bisection's fourteen
    assert session.points <= 5 * 5


def test_trip_off_the_span_fails():
    session = SensorSession([10.4, 36.3, 84.1, 95.6, 140.0])
    with pytest.raises(search.SearchError):
        trimsearch.trip_temperatures(trimsearch.Core(session, VDD), 0)


def test_comparator_trip_off_the_span_fails():
    session = SensorSession(TRIPS, offset_c=30.0)
    with pytest.raises(search.SearchError):
        trimsearch.trip_temperatures(trimsearch.Core(session, VDD), 0)


def test_falling_root_known_answer():
    calls = []

    def value(t):
        calls.append(t)
        return -3.5e-3 * (t - 37.3) + 2e-6 * (t - 37.3) ** 2

    assert search.falling_root(value, 10.0, 60.0, 34.0, 36.0, 0.005) == pytest.approx(37.3, abs=0.005)
    assert len(calls) <= 5


def test_falling_root_rising_value_fails():
    with pytest.raises(search.SearchError):
        search.falling_root(lambda t: 3.5e-3 * (t - 37.3), 10.0, 60.0, 34.0, 36.0, 0.005)


def test_falling_root_no_crossing_in_the_span_fails():
    with pytest.raises(search.SearchError):
        search.falling_root(lambda t: -3.5e-3 * (t - 70.0), 10.0, 60.0, 34.0, 36.0, 0.005)
    with pytest.raises(search.SearchError):
        search.falling_root(lambda t: -3.5e-3 * (t - 5.0), 10.0, 60.0, 34.0, 36.0, 0.005)


@pytest.mark.parametrize("truth", [37.312, 36.1, 38.9, 20.2, 59.7])
def test_confirm_finds_the_turn_from_either_side(truth):
    decisions = []

    def hot(t):
        decisions.append(t)
        return t > truth

    found = search.confirm(hot, 37.3, 10.0, 60.0, 0.05)
    assert found == pytest.approx(truth, abs=0.025)
    if truth == 37.312:
        assert len(decisions) == 2


def test_confirm_fails_outside_the_bracket():
    with pytest.raises(search.SearchError):
        search.confirm(lambda t: True, 37.3, 10.0, 60.0, 0.05)
    with pytest.raises(search.SearchError):
        search.confirm(lambda t: False, 37.3, 10.0, 60.0, 0.05)
    with pytest.raises(search.SearchError):
        search.confirm(lambda t: t > 40, 37.3, 60.0, 10.0, 0.05)
