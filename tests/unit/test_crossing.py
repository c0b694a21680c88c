import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import crossing  # noqa: E402


def test_outer_and_inner_worst_keep_sign():
    errors = {10.0: -3.5, 35.0: 1.0, 85.0: -2.5, 95.0: 0.5, 105.0: 2.0}
    assert crossing.split_errors(errors) == (-3.5, -2.5)


def test_worst_either_order():
    first = {10.0: 1.0, 105.0: -6.0, 35.0: 2.0, 85.0: 0.1, 95.0: -0.2}
    second = {105.0: 1.0, 10.0: -6.0, 95.0: 2.0, 85.0: 0.1, 35.0: -0.2}
    assert crossing.split_errors(first) == (-6.0, 2.0)
    assert crossing.split_errors(second) == (-6.0, 2.0)


def test_missing_trips_fail():
    with pytest.raises(ValueError):
        crossing.split_errors({35.0: 1.0, 85.0: 1.0})
    with pytest.raises(ValueError):
        crossing.split_errors({10.0: 1.0, 105.0: 1.0})
