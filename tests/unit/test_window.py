import math
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from tcsrlib import trim, window  # noqa: E402

SLOPE = -3.8e-3


def readings(step_v=4.4e-3, at_zero=1.0):
    return {code: at_zero + step_v * code for code in trim.CODES}


def die(untrimmed, code=-4):
    return {"code": code, "untrimmed_c": untrimmed, "step_c": 1.2}


def test_untrimmed_sign_and_size():
    # a reading 7.6 mV under the target on a falling sensor is 2 C hot
    assert window.untrimmed_c(0.9924, 1.0, SLOPE) == pytest.approx(2.0)
    assert window.untrimmed_c(1.0076, 1.0, SLOPE) == pytest.approx(-2.0)


def test_step_known_answer():
    assert window.step_c(readings(), SLOPE) == pytest.approx(4.4 / 3.8)


def test_step_rejects_garbled():
    with pytest.raises(window.WindowError):
        window.step_c(readings(step_v=-4.4e-3), SLOPE)
    with pytest.raises(window.WindowError):
        window.step_c(readings(), 3.8e-3)
    partial = readings()
    del partial[7]
    with pytest.raises(window.WindowError):
        window.step_c(partial, SLOPE)
    with pytest.raises(window.WindowError):
        window.untrimmed_c(float("nan"), 1.0, SLOPE)


def test_window_known_answer():
    results = {"nominal": die(-4.0), "a_plus": die(-1.0), "a_minus": die(-7.0),
               "b_plus": die(-8.0), "b_minus": die(0.0)}
    found = window.window(results, ("a", "b"))
    assert found["terms"] == {"a": pytest.approx(3.0), "b": pytest.approx(-4.0)}
    assert found["sigma_c"] == pytest.approx(5.0)
    assert found["mean_c"] == -4.0
    # four codes to 1000 and eleven to 0111, 1.2 C a code
    assert found["window_cold_sigma"] == pytest.approx(4 * 1.2 / 5.0)
    assert found["window_hot_sigma"] == pytest.approx(11 * 1.2 / 5.0)


def test_window_terms_in_either_order():
    one = {"nominal": die(0.0, code=2), "a_plus": die(1.0), "a_minus": die(-1.0),
           "b_plus": die(-3.0), "b_minus": die(3.0)}
    other = {"nominal": die(0.0, code=2), "a_plus": die(-3.0), "a_minus": die(3.0),
             "b_plus": die(1.0), "b_minus": die(-1.0)}
    assert window.window(one, ("a", "b"))["sigma_c"] == pytest.approx(window.window(other, ("a", "b"))["sigma_c"])
    assert window.window(one, ("a", "b"))["window_hot_sigma"] == pytest.approx(5 * 1.2 / math.sqrt(10))


def test_window_missing_die_fails():
    with pytest.raises(window.WindowError):
        window.window({"nominal": die(0.0), "a_plus": die(1.0)}, ("a",))
    with pytest.raises(window.WindowError):
        window.window({"a_plus": die(1.0), "a_minus": die(-1.0)}, ("a",))
    with pytest.raises(window.WindowError):
        window.window({"nominal": die(0.0), "a_plus": die(0.0), "a_minus": die(0.0)}, ("a",))
