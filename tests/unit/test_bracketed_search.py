import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
from tcsrlib import search, trimsearch  # noqa: E402

VDD = 1.8


class SensorSession:
    """A falling sensor against one reference a trip; the comparator decides with its own offset."""

    def __init__(self, trips, offset_c=0.0, slope=-3.8e-3):
        self.trips, self.offset_c, self.slope = trips, offset_c, slope
        self.temp, self.index, self.cmp = 25.0, 0, 0.0
        self.transients = 0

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
        reference = 1.0
        vtemp = reference + self.slope * (self.temp - self.trips[self.index])
        return {"v(xcore.vtemp)": vtemp, "v(xcore.vrefsel)": reference}

    def value(self, name):
        assert name == "v(cmp)"
        return self.cmp


TRIPS = [10.4, 36.3, 84.1, 95.6, 103.9]


def test_trips_found_with_the_comparator_offset():
    session = SensorSession(TRIPS, offset_c=0.4)
    found = trimsearch.trip_temperatures_bracketed(trimsearch.Core(session, VDD), 0)
    for (trip_c, value), truth in zip(sorted(found.items()), TRIPS):
        assert value == pytest.approx(truth + 0.4, abs=0.1)
    # a bracket of 2 C to 0.1 C: two ends and five halvings a trip
    assert session.transients == 5 * 7


def test_offset_outside_the_bracket_takes_the_whole_span():
    session = SensorSession(TRIPS, offset_c=-1.6)
    found = trimsearch.trip_temperatures_bracketed(trimsearch.Core(session, VDD), 0)
    assert found[35.0] == pytest.approx(36.3 - 1.6, abs=0.1)
    assert session.transients > 5 * 7


def test_trip_off_the_span_fails():
    session = SensorSession([10.4, 36.3, 84.1, 95.6, 140.0])
    with pytest.raises(search.SearchError):
        trimsearch.trip_temperatures_bracketed(trimsearch.Core(session, VDD), 0)
