import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
from tcsrlib import modelfit  # noqa: E402
from tcsrlib.fit import FitError  # noqa: E402


# QUADRATIC
def test_quadratic_known_curve():
    temps = list(range(0, 111, 10))
    volts = [1.05 - 3.7e-3 * (t - 60) + 2.0e-6 * (t - 60) ** 2 for t in temps]
    a0, a1, a2 = modelfit.quadratic(temps, volts)
    assert a0 == pytest.approx(1.05, abs=1e-9)
    assert a1 == pytest.approx(-3.7e-3, rel=1e-6)
    assert a2 == pytest.approx(2.0e-6, rel=1e-6)


def test_quadratic_order_of_points():
    temps = [110, 0, 60, 30, 85]
    volts = [0.9 + 3e-3 * t - 1e-6 * t * t for t in temps]
    forward = modelfit.quadratic(temps, volts)
    backward = modelfit.quadratic(temps[::-1], volts[::-1])
    assert forward == pytest.approx(backward, rel=1e-9)
    assert forward[1] > 0 and forward[2] < 0


def test_quadratic_evaluate_round_trip():
    coefficients = (1.2, -3.5e-3, 1.5e-6)
    assert modelfit.evaluate(coefficients, 60.0) == pytest.approx(1.2)
    assert modelfit.evaluate(coefficients, 0.0) == pytest.approx(1.2 + 0.21 + 1.5e-6 * 3600)


@pytest.mark.parametrize("xs, ys", [([0, 10], [1, 2]), ([0, 10, 20], [1, 2]),
                                    ([0, 0, 10, 10], [1, 1, 2, 2]), ([0, 10, 20], [1, math.nan, 2])])
def test_quadratic_bad_input(xs, ys):
    with pytest.raises(FitError):
        modelfit.quadratic(xs, ys)


# SETTLING
def exponential(tau, start=1e-6, step=0.3, stop=20e-6, points=4001):
    times = [stop * i / (points - 1) for i in range(points)]
    values = [step * (1 - math.exp(-(t - start) / tau)) if t > start else 0.0 for t in times]
    return times, values


def test_settle_time_known_exponential():
    tau = 1e-6
    times, values = exponential(tau)
    settle = modelfit.settle_time(times, values, 1e-3, 1e-6)
    assert settle == pytest.approx(tau * math.log(0.3 / 1e-3), rel=0.01)
    assert modelfit.time_constant(settle, 0.3, 1e-3) == pytest.approx(tau, rel=0.01)


def test_settle_time_falling_step():
    times, values = exponential(2e-6)
    falling = [0.3 - v for v in values]
    assert modelfit.settle_time(times, falling, 1e-3, 1e-6) == pytest.approx(
        modelfit.settle_time(times, values, 1e-3, 1e-6))


def test_settle_time_unsettled_or_bad():
    times, values = exponential(1e-6)
    with pytest.raises(FitError):
        modelfit.settle_time(times[:200], values[:200], 1e-3, 1e-6)
    with pytest.raises(FitError):
        modelfit.settle_time(times, values[:-1], 1e-3, 1e-6)
    with pytest.raises(FitError):
        modelfit.settle_time(times[::-1], values, 1e-3, 1e-6)
    with pytest.raises(FitError):
        modelfit.time_constant(1e-6, 1e-4, 1e-3)


# PARAMETER FILE AND MODEL OUTPUT
def test_write_fit_lines(tmp_path):
    path = modelfit.write_fit(tmp_path / "fit.txt", {"ratio": [0.9, 0.8], "tau_buffer": 1e-6},
                              ["corner typical"])
    lines = open(path).read().splitlines()
    assert lines[0] == "# corner typical"
    assert lines[1:] == ["ratio 0 9.000000000e-01", "ratio 1 8.000000000e-01",
                         "tau_buffer 0 1.000000000e-06"]
    with pytest.raises(FitError):
        modelfit.write_fit(tmp_path / "bad.txt", {"slope": [math.nan]})


def test_read_model_output():
    text = "wake_vlt_us = 1.3\nvtemp 8 0.000 1.250000000\nvtemp 8 5.000 1.231000000\n"
    assert modelfit.read_model_output(text) == {(8, 0.0): 1.25, (8, 5.0): 1.231}


@pytest.mark.parametrize("text", ["", "wake_vlt_us = 1.3\n", "vtemp 8 0.000 -nan\n",
                                  "vtemp 16 0.000 1.2\n", "vtemp 8 0.000\n"])
def test_read_model_output_garbled(text):
    with pytest.raises(FitError):
        modelfit.read_model_output(text)


def test_worst_error_both_orders():
    transistor = {(0, 0.0): 1.000, (0, 5.0): 0.980, (1, 0.0): 1.010}
    model = {(0, 0.0): 1.002, (0, 5.0): 0.977, (1, 0.0): 1.011}
    assert modelfit.worst_error(model, transistor) == (pytest.approx(-0.003), (0, 5.0))
    swapped = {(0, 0.0): 0.997, (0, 5.0): 0.982, (1, 0.0): 1.011}
    assert modelfit.worst_error(swapped, transistor) == (pytest.approx(-0.003), (0, 0.0))
    larger = {**model, (1, 0.0): 1.014}
    assert modelfit.worst_error(larger, transistor) == (pytest.approx(0.004), (1, 0.0))


def test_worst_error_missing_points():
    with pytest.raises(FitError):
        modelfit.worst_error({(0, 0.0): 1.0}, {(0, 0.0): 1.0, (0, 5.0): 0.98})
    with pytest.raises(FitError):
        modelfit.worst_error({(0, 0.0): 1.0}, {})
