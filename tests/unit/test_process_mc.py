import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import process_mc  # noqa: E402

LIMITS = {10.0: (-4, 4), 35.0: (-3, 3), 85.0: (-3, 3), 95.0: (-3, 3), 105.0: (-4, 4)}


def die(seed, untrimmed, code=0, **errors):
    found = {"10": 0.1, "35": 0.2, "85": -0.3, "95": 0.1, "105": 0.5}
    found.update({key.lstrip("t"): value for key, value in errors.items()})
    return {"seed": seed, "untrimmed_c": untrimmed, "code": code, "errors_c": found}


def test_limits_read_from_the_locked_file():
    assert process_mc.trip_limits() == LIMITS


def test_missing_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "trip10"\nfigure = "trip.err10_c"\nmin = -4\nmax = 4\n')
    with pytest.raises(KeyError):
        process_mc.trip_limits(str(path))


def test_summary_known_answer():
    found = process_mc.summary([die(1, -2.0), die(2, 2.0, code=7), die(3, 3.0, t85=3.2),
                                die(4, -3.0, t10=-3.9, t105=-4.5)], LIMITS)
    assert found["dies"] == 4
    assert found["mean_c"] == 0.0
    assert found["sigma_c"] == pytest.approx((26 / 3) ** 0.5)
    assert found["end_code_dies"] == [2]
    assert found["failing_dies"] == [3, 4]
    assert found["worst_err_c"] == -4.5


def test_summary_worst_in_either_order():
    one = process_mc.summary([die(1, 0.0, t35=2.5), die(2, 1.0, t95=-2.9)], LIMITS)
    other = process_mc.summary([die(2, 1.0, t95=-2.9), die(1, 0.0, t35=2.5)], LIMITS)
    assert one["worst_err_c"] == other["worst_err_c"] == -2.9
    assert one["failing_dies"] == other["failing_dies"] == []


def test_summary_of_nothing_fails():
    with pytest.raises(ValueError):
        process_mc.summary([], LIMITS)
    with pytest.raises(KeyError):
        process_mc.summary([die(1, 0.0, t60=1.0), die(2, 1.0)], LIMITS)
    with pytest.raises(ValueError):
        process_mc.summary([die(1, 0.0)], LIMITS)
