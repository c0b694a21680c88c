import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
from tcsrlib import seqparams, settle  # noqa: E402
from tcsrlib.settle import SettleError  # noqa: E402

US = 1e-6


def grid(stop=20 * US, points=4001):
    return [stop * i / (points - 1) for i in range(points)]


# SCAN TIMING
def test_scan_slots_present_lengths():
    slots = settle.scan_slots(32, 8, US, 2 * US)
    assert [item.trip for item in slots] == [4, 3, 2, 1, 0]
    assert slots[0].select_at == pytest.approx(2 * US)
    assert slots[0].clock_rise == pytest.approx(41 * US)
    assert slots[0].clock_fall == pytest.approx(42 * US)
    assert slots[1].select_at == pytest.approx(42 * US)
    assert slots[1].clock_rise == pytest.approx(49 * US)
    assert slots[4].select_at == pytest.approx(66 * US)
    assert slots[4].clock_fall == pytest.approx(74 * US)


def test_scan_slots_tap_changes_as_the_clock_falls():
    slots = settle.scan_slots(5, 6, US, 0.0)
    for previous, item in zip(slots, slots[1:]):
        assert item.select_at == pytest.approx(previous.clock_fall)
        assert item.clock_rise - item.select_at == pytest.approx(5 * US)
    assert slots[0].clock_rise == pytest.approx(10 * US)


@pytest.mark.parametrize("wake, slot, period", [(0, 8, US), (32, 1, US), (32, 8, 0.0)])
def test_scan_slots_bad_lengths(wake, slot, period):
    with pytest.raises(SettleError):
        settle.scan_slots(wake, slot, period, 0.0)


def test_margins_known_answer():
    found = settle.margins([9.7 * US, 4.7 * US, 3.9 * US, 3.4 * US, 1.9 * US], 32, 8, US)
    assert found == pytest.approx([29.3 * US, 2.3 * US, 3.1 * US, 3.6 * US, 5.1 * US])
    found = settle.margins([9.7 * US, 4.7 * US, 3.9 * US, 3.4 * US, 1.9 * US], 5, 6, US)
    assert found[0] == pytest.approx(0.3 * US)
    assert min(found) == pytest.approx(0.3 * US)


def test_margins_follow_their_slot_both_orders():
    first = settle.margins([2 * US, 4 * US, 1 * US, 1 * US, 1 * US], 4, 6, US)
    second = settle.margins([2 * US, 1 * US, 4 * US, 1 * US, 1 * US], 4, 6, US)
    assert first[1] == pytest.approx(1 * US) and first[2] == pytest.approx(4 * US)
    assert second[1] == pytest.approx(4 * US) and second[2] == pytest.approx(1 * US)
    assert min(first) == min(second) == pytest.approx(1 * US)


@pytest.mark.parametrize("times", [[1 * US] * 4, [1 * US] * 5 + [2 * US], [math.nan] + [1 * US] * 4,
                                   [-1 * US] + [1 * US] * 4])
def test_margins_bad_settling_times(times):
    with pytest.raises(SettleError):
        settle.margins(times, 32, 8, US)


# WAVEFORMS
def test_value_at_interpolates():
    assert settle.value_at([0.0, 1.0, 3.0], [0.0, 2.0, -2.0], 2.0) == pytest.approx(0.0)
    assert settle.value_at([0.0, 1.0, 3.0], [0.0, 2.0, -2.0], 0.25) == pytest.approx(0.5)
    assert settle.value_at([0.0, 1.0, 3.0], [0.0, 2.0, -2.0], 3.0) == pytest.approx(-2.0)


@pytest.mark.parametrize("times, values, at", [([0.0, 1.0], [0.0, 1.0], 1.5), ([0.0, 1.0], [0.0], 0.5),
                                               ([0.0, 0.0, 1.0], [0.0, 1.0, 2.0], 0.5),
                                               ([0.0, 1.0], [0.0, math.nan], 0.5)])
def test_value_at_bad_input(times, values, at):
    with pytest.raises(SettleError):
        settle.value_at(times, values, at)


def exponential(tau, step, start=1 * US, base=0.0):
    times = grid()
    values = [base + (step * (1 - math.exp(-(t - start) / tau)) if t > start else 0.0) for t in times]
    return times, values


@pytest.mark.parametrize("step", [0.3, -0.3])
def test_settle_time_exponential(step):
    tau = 1.4 * US
    times, values = exponential(tau, step)
    found = settle.settle_time(times, values, step, 0.5e-3, 1 * US, 19 * US)
    assert found == pytest.approx(tau * math.log(0.3 / 0.5e-3), rel=2e-3)


def test_settle_time_counts_a_late_excursion():
    times, values = exponential(0.5 * US, 0.1)
    values = [v - (0.02 if 8 * US <= t < 9 * US else 0.0) for t, v in zip(times, values)]
    found = settle.settle_time(times, values, 0.1, 0.5e-3, 1 * US, 19 * US)
    assert found == pytest.approx(8 * US, abs=0.01 * US)


def test_settle_time_from_its_start():
    times, values = exponential(0.5 * US, 0.1, start=3 * US)
    early = settle.settle_time(times, values, 0.1, 0.5e-3, 1 * US, 19 * US)
    late = settle.settle_time(times, values, 0.1, 0.5e-3, 3 * US, 19 * US)
    assert early - late == pytest.approx(2 * US, rel=1e-6)


def test_settle_time_already_settled():
    times = grid()
    assert settle.settle_time(times, [0.1] * len(times), 0.1002, 0.5e-3, 1 * US, 19 * US) == 0.0


def test_settle_time_not_settled_fails():
    times, values = exponential(5 * US, 0.3)
    with pytest.raises(settle.NotSettled):
        settle.settle_time(times, values, 0.3, 0.5e-3, 1 * US, 19 * US)


def test_time_left_known_answer_and_shortfall():
    tau = 1.4 * US
    times, values = exponential(tau, -0.2)
    left = settle.time_left(times, values, -0.2, 0.5e-3, 1 * US, 16 * US, US)
    assert left == pytest.approx(15 * US - tau * math.log(0.2 / 0.5e-3), rel=2e-3)
    assert settle.time_left(times, values, -0.2, 0.5e-3, 1 * US, 6 * US, US) == -US
    with pytest.raises(SettleError):
        settle.time_left(times, values[:-1], -0.2, 0.5e-3, 1 * US, 16 * US, US)


@pytest.mark.parametrize("band, start, stop", [(0.0, 1 * US, 19 * US), (0.5e-3, 19 * US, 1 * US),
                                               (0.5e-3, 1 * US, 30 * US)])
def test_settle_time_bad_window(band, start, stop):
    times, values = exponential(0.5 * US, 0.1)
    with pytest.raises(SettleError):
        settle.settle_time(times, values, 0.1, band, start, stop)


def test_settle_time_garbled_wave():
    times, values = exponential(0.5 * US, 0.1)
    values[100] = math.nan
    with pytest.raises(SettleError):
        settle.settle_time(times, values, 0.1, 0.5e-3, 1 * US, 19 * US)
    with pytest.raises(SettleError):
        settle.settle_time(times[:-1], values, 0.1, 0.5e-3, 1 * US, 19 * US)


def kicked(moves, at=5 * US):
    times = [0.0, at - 1e-9, at] + [at + (i + 1) * 1e-9 for i in range(len(moves))] + [10 * US]
    values = [1.0, 1.0, 1.0] + [1.0 + move for move in moves] + [1.0]
    return times, values


def test_kick_sign_and_size():
    assert settle.kick(*kicked([-0.01, -0.03, -0.02]), 5 * US, 5e-9) == pytest.approx(-0.03)
    assert settle.kick(*kicked([0.01, 0.02]), 5 * US, 5e-9) == pytest.approx(0.02)


def test_kick_largest_either_order():
    assert settle.kick(*kicked([0.01, -0.025]), 5 * US, 5e-9) == pytest.approx(-0.025)
    assert settle.kick(*kicked([-0.025, 0.01]), 5 * US, 5e-9) == pytest.approx(-0.025)
    assert settle.kick(*kicked([-0.01, 0.025]), 5 * US, 5e-9) == pytest.approx(0.025)


def test_kick_ignores_what_lies_outside_its_window():
    times, values = kicked([-0.01, -0.002, -0.001, -0.001, -0.001, -0.05])
    assert settle.kick(times, values, 5 * US, 5e-9) == pytest.approx(-0.01)
    with pytest.raises(SettleError):
        settle.kick([0.0, 1 * US, 2 * US], [1.0, 1.0, 1.0], 1.2 * US, 5e-9)
    with pytest.raises(SettleError):
        settle.kick(times, values, 5 * US, 0.0)


def test_first_split_known_time_either_way_round():
    times = [i * 0.1e-9 for i in range(101)]
    falling = [1.6 - (max(0.0, t - 2e-9) * 0.4e9) for t in times]
    steady = [1.6] * len(times)
    assert settle.first_split(times, falling, steady, 0.16, 1e-9) == pytest.approx(2.4e-9)
    assert settle.first_split(times, steady, falling, 0.16, 1e-9) == pytest.approx(2.4e-9)
    assert settle.first_split(times, steady, falling, 0.8, 1e-9) == pytest.approx(4e-9)


def test_first_split_after_its_edge_only():
    times = [i * 0.1e-9 for i in range(101)]
    first = [0.0 if t < 1e-9 or t >= 6e-9 else 1.0 for t in times]
    second = [1.0] * len(times)
    assert settle.first_split(times, first, second, 0.5, 2e-9) == pytest.approx(5.95e-9)
    with pytest.raises(SettleError):
        settle.first_split(times, second, second, 0.5, 0.0)
    with pytest.raises(SettleError):
        settle.first_split(times, first, second[:-1], 0.5, 0.0)


# DECK SOURCES
def test_select_window_and_clock_wave():
    assert settle.select_window(2e-6, 5e-6) == "pwl(0 {vdd} 2e-06 {vdd} 2.001e-06 0 5e-06 0 5.001e-06 {vdd})"
    wave = settle.clock_wave(settle.scan_slots(1, 2, US, 0.0)[:1])
    assert wave == "pwl(0 0 2e-06 0 2.001e-06 {vdd} 3e-06 {vdd} 3.001e-06 0)"
    with pytest.raises(SettleError):
        settle.select_window(5e-6, 2e-6)


# SEQUENCER LENGTHS
def test_lengths_missing_or_garbled(tmp_path):
    good = tmp_path / "good.spice"
    good.write_text("* lengths\n.param seq_wake_cycles=5 seq_slot_cycles=6\n")
    assert seqparams.lengths(str(good)) == (5, 6)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".param seq_wake_cycles=5 seq_slot_cycles=\n")
    with pytest.raises((OSError, ValueError)):
        seqparams.lengths(str(garbled))
    with pytest.raises((OSError, ValueError)):
        seqparams.lengths(str(tmp_path / "missing.spice"))
