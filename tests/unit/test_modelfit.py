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


# WAKE
def delayed_exponential(delay, tau, final=1.4, start=2e-6, stop=12e-6, points=10001):
    times = [stop * i / (points - 1) for i in range(points)]
    values = [final * (1 - math.exp(-(t - start - delay) / tau)) if t > start + delay else 0.0
              for t in times]
    return times, values


def test_delayed_rise_known_answer():
    times, values = delayed_exponential(0.35e-6, 0.25e-6)
    delay, tau = modelfit.delayed_rise(times, values, 2e-6, 0.5e-3)
    assert delay == pytest.approx(0.35e-6, rel=0.01)
    assert tau == pytest.approx(0.25e-6, rel=0.01)


def test_delayed_rise_falling_step_and_dip():
    times, values = delayed_exponential(0.2e-6, 0.4e-6)
    falling = [1.4 - v for v in values]
    assert modelfit.delayed_rise(times, falling, 2e-6, 0.5e-3) == pytest.approx(
        modelfit.delayed_rise(times, values, 2e-6, 0.5e-3), rel=1e-6)

    # the regulator's dip below its start at enable comes before the rise
    dipped = [v - 0.1 if 2e-6 < t < 2.2e-6 else v for t, v in zip(times, values)]
    assert modelfit.delayed_rise(times, dipped, 2e-6, 0.5e-3) == pytest.approx(
        (0.2e-6, 0.4e-6), rel=0.01)


def test_delayed_rise_without_delay():
    # a jump to 20 % at once gives a negative delay, so the settle point alone sets tau
    times = [12e-6 * i / 10000 for i in range(10001)]
    values = [1.4 * (1 - 0.8 * math.exp(-(t - 2e-6) / 0.3e-6)) if t > 2e-6 else 0.0
              for t in times]
    delay, tau = modelfit.delayed_rise(times, values, 2e-6, 0.5e-3)
    assert delay == 0.0
    settle = 0.3e-6 * math.log(0.8 * 1.4 / 0.5e-3)
    assert tau == pytest.approx(settle / math.log(1.4 / 0.5e-3), rel=0.01)


def test_delayed_rise_bad_input():
    times, values = delayed_exponential(0.35e-6, 0.25e-6)
    with pytest.raises(FitError):
        modelfit.delayed_rise(times[::-1], values, 2e-6, 0.5e-3)
    with pytest.raises(FitError):
        modelfit.delayed_rise(times, values[:-1], 2e-6, 0.5e-3)
    with pytest.raises(FitError):
        modelfit.delayed_rise(times, values[:-1] + [math.nan], 2e-6, 0.5e-3)
    with pytest.raises(FitError):
        modelfit.delayed_rise(times[:2700], values[:2700], 2e-6, 0.5e-3)
    with pytest.raises(FitError):
        modelfit.delayed_rise(times, [v * 1e-4 for v in values], 2e-6, 0.5e-3)
    with pytest.raises(FitError):
        modelfit.delayed_rise(times, values, 20e-6, 0.5e-3)

    # rises past 10 %, falls back to 0, then settles
    bounced = [0.0 if 2.5e-6 < t < 2.6e-6 else v for t, v in zip(times, values)]
    with pytest.raises(FitError):
        modelfit.delayed_rise(times, bounced, 2e-6, 0.5e-3)


def test_band_entry_interpolates():
    times, values = delayed_exponential(0.35e-6, 0.25e-6, points=1201)
    expected = 0.35e-6 + 0.25e-6 * math.log(1.4 / 0.5e-3)
    assert modelfit.band_entry(times, values, 0.5e-3, 2e-6) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(FitError):
        modelfit.band_entry(times, values, 0.0, 2e-6)
    with pytest.raises(FitError):
        modelfit.band_entry(times, [1.4] * len(times), 0.5e-3, 2e-6)
    with pytest.raises(FitError):
        modelfit.band_entry(times[:500], values[:500], 0.5e-3, 2e-6)


def follower_settle(delay, tau_lead, tau, step, band):
    """Settling of the follower by a fine search of its error, for the known answers."""
    elapsed = 0.0
    while step * modelfit.follower_error(elapsed, tau_lead, tau) >= band:
        elapsed += 1e-11
    return delay + elapsed


def test_follower_error_shapes():
    assert modelfit.follower_error(0.0, 1e-6, 2e-6) == 1.0
    assert modelfit.follower_error(3e-6, 1e-6, 2e-6) == pytest.approx(
        2 * math.exp(-1.5) - math.exp(-3), rel=1e-9)
    assert modelfit.follower_error(3e-6, 1e-6, 1e-6) == pytest.approx(
        modelfit.follower_error(3e-6, 1e-6, 1.0001e-6), rel=1e-3)


def test_follower_time_constant_known_answer():
    settle = follower_settle(0.3e-6, 0.25e-6, 0.4e-6, 1.2, 0.5e-3)
    tau = modelfit.follower_time_constant(settle, 0.3e-6, 0.25e-6, 1.2, 0.5e-3)
    assert tau == pytest.approx(0.4e-6, rel=0.002)
    settle = follower_settle(0.3e-6, 0.4e-6, 0.1e-6, 1.2, 0.5e-3)
    tau = modelfit.follower_time_constant(settle, 0.3e-6, 0.4e-6, 1.2, 0.5e-3)
    assert tau == pytest.approx(0.1e-6, rel=0.002)


def test_follower_time_constant_bad_input():
    # the lead alone needs 0.3 + 0.25 * ln(1.2 / 0.5e-3) = 2.25 us
    with pytest.raises(FitError):
        modelfit.follower_time_constant(2.2e-6, 0.3e-6, 0.25e-6, 1.2, 0.5e-3)
    with pytest.raises(FitError):
        modelfit.follower_time_constant(math.nan, 0.3e-6, 0.25e-6, 1.2, 0.5e-3)
    with pytest.raises(FitError):
        modelfit.follower_time_constant(3e-6, -0.1e-6, 0.25e-6, 1.2, 0.5e-3)


WAKE_TEXT = "wake_vlt_us = 2.5600\nwake_vrefsel_us = 7.8200\n"


def test_read_model_wake():
    text = "vtemp 8 0.000 1.25\n" + WAKE_TEXT + "wake_vtemp_us = 3.9800\n"
    assert modelfit.read_model_wake(text) == {"vlt_us": 2.56, "vtemp_us": 3.98, "vrefsel_us": 7.82}


@pytest.mark.parametrize("tail", ["", "wake_vtemp_us = nan\n", "wake_vtemp_us = -1.0000\n",
                                  "wake_vtemp_us = 3.9x\n", "wake_vtemp_us: 3.98\n",
                                  "wake_vtemp_us = 3.98\nwake_vlt_us = 2.56\n"])
def test_read_model_wake_garbled(tail):
    with pytest.raises(FitError):
        modelfit.read_model_wake(WAKE_TEXT + tail)
    with pytest.raises(FitError):
        modelfit.read_model_wake(tail)


def test_wake_early_both_orders():
    transistor = {"vlt_us": 2.55, "vtemp_us": 3.97}
    early = modelfit.wake_early({"vlt_us": 2.50, "vtemp_us": 4.10}, transistor)
    assert early == pytest.approx(-0.05)
    early = modelfit.wake_early({"vlt_us": 2.70, "vtemp_us": 3.90}, transistor)
    assert early == pytest.approx(-0.07)
    early = modelfit.wake_early({"vlt_us": 2.60, "vtemp_us": 3.98}, transistor)
    assert early == pytest.approx(0.01)
    with pytest.raises(FitError):
        modelfit.wake_early({"vlt_us": 2.60}, transistor)
