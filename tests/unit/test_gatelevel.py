import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
from tcsrlib import gatelevel, seqparams  # noqa: E402

VDD = 1.8
STEP = 10e-9
DELAY = 3e-9  # register output after its clock edge


def square(times, edges_high):
    """1.8 V between each (rise, fall) pair, with 1 ns edges."""
    values = []
    for time in times:
        level = 0.0
        for rise, fall in edges_high:
            if rise <= time < fall:
                level = VDD * min(1.0, (time - rise) / 1e-9)
        values.append(level)
    return values


def scan_waves(wake, slot, start_edge=26, intervals=None, clkc_offset=1, temp=0b00001, done_delay=DELAY):
    """A scan of the given lengths on a 1 MHz clock whose rising edges fall at k + 0.5 us."""
    intervals = intervals or [wake + slot] + [slot] * 4
    edge = lambda k: (k + 0.5) * 1e-6
    stop = edge(start_edge + sum(intervals) + 4)
    times = [index * STEP for index in range(int(stop / STEP))]
    clock = square(times, [(edge(k), edge(k) + 0.5e-6) for k in range(int(stop * 1e6) + 1)])
    ends = []
    at = start_edge
    for interval in intervals:
        at += interval
        ends.append(at)
    aen = square(times, [(edge(start_edge) + DELAY, edge(ends[-1]) + DELAY)])
    rsel = {4: square(times, [(edge(start_edge) + DELAY, edge(ends[0]) + DELAY)])}
    for trip, (begin, end) in zip((3, 2, 1, 0), zip(ends, ends[1:])):
        rsel[trip] = square(times, [(edge(begin) + DELAY, edge(end) + DELAY)])
    clkc = square(times, [(edge(end - clkc_offset) + DELAY, edge(end - clkc_offset + 1) + DELAY)
                          for end in ends])
    done = square(times, [(edge(ends[-1]) + done_delay, stop + 1)])
    waves = {"CLK": clock, "AEN": aen, "CLKC": clkc, "DONE": done}
    waves.update({f"RSEL_{trip}": values for trip, values in rsel.items()})
    for bit in range(5):
        level = VDD if temp >> bit & 1 else 0.0
        waves[f"TEMP_{bit}"] = [level] * len(times)
    return times, waves


def test_known_scan():
    times, waves = scan_waves(14, 6)
    counts = gatelevel.scan_counts(times, waves, VDD, 25.6e-6)
    assert counts["intervals"] == [20, 6, 6, 6, 6]
    assert counts["comparator_clocks"] == 5 and counts["clocks_placed"]
    assert counts["done_at"] == pytest.approx((26 + 44 + 0.5) * 1e-6 + DELAY, abs=STEP)
    code = gatelevel.code_at(times, waves, VDD, counts["done_at"] + 1e-6)
    assert gatelevel.scan_errors(counts, code, 0b00001, 14, 6) == []


def test_long_slot_is_caught():
    times, waves = scan_waves(14, 6, intervals=[20, 6, 7, 6, 6])
    counts = gatelevel.scan_counts(times, waves, VDD, 25.6e-6)
    assert counts["intervals"] == [20, 6, 7, 6, 6]
    assert gatelevel.scan_errors(counts, 1, 1, 14, 6)


def test_wake_against_slot_lengths():
    # the same total in another split between wake and slots is wrong both ways
    times, waves = scan_waves(32, 8)
    counts = gatelevel.scan_counts(times, waves, VDD, 25.6e-6)
    assert gatelevel.scan_errors(counts, 1, 1, 32, 8) == []
    assert gatelevel.scan_errors(counts, 1, 1, 30, 8)
    assert gatelevel.scan_errors(counts, 1, 1, 32, 4)


def test_early_comparator_clock_is_caught():
    times, waves = scan_waves(14, 6, clkc_offset=2)
    counts = gatelevel.scan_counts(times, waves, VDD, 25.6e-6)
    assert counts["comparator_clocks"] == 5 and not counts["clocks_placed"]
    assert gatelevel.scan_errors(counts, 1, 1, 14, 6)


def test_wrong_code_is_caught():
    times, waves = scan_waves(14, 6, temp=0b11011)
    counts = gatelevel.scan_counts(times, waves, VDD, 25.6e-6)
    code = gatelevel.code_at(times, waves, VDD, counts["done_at"] + 1e-6)
    assert code == 0b11011
    assert gatelevel.scan_errors(counts, code, 0b00001, 14, 6) == ["TEMP 11011, expected 00001"]


def test_no_done_fails():
    times, waves = scan_waves(14, 6)
    waves["DONE"] = [0.0] * len(times)
    with pytest.raises(gatelevel.ScanError):
        gatelevel.scan_counts(times, waves, VDD, 25.6e-6)


def test_crossings_directions():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 2.0, 0.0, 2.0, 0.0]
    assert gatelevel.crossings(times, values, 1.0) == [0.5, 2.5]
    assert gatelevel.crossings(times, values, 1.0, rising=False) == [1.5, 3.5]
    with pytest.raises(gatelevel.ScanError):
        gatelevel.crossings(times, values[:-1], 1.0)


def test_read_waves(tmp_path):
    path = tmp_path / "gate.txt"
    width = len(gatelevel.COLUMNS) + 1
    path.write_text("".join(" ".join(f"{row + column}" for column in range(width)) + "\n"
                            for row in range(200)))
    times, waves = gatelevel.read_waves(path)
    assert times[:2] == [0.0, 1.0] and waves["I_LOGIC"][0] == width - 1
    path.write_text("0 1 2\n" * 200)
    with pytest.raises(gatelevel.ScanError):
        gatelevel.read_waves(path)
    with pytest.raises(OSError):
        gatelevel.read_waves(tmp_path / "none.txt")


def test_sequencer_lengths(tmp_path):
    path = tmp_path / "seq_params.spice"
    path.write_text("* header\n.param seq_wake_cycles=14 seq_slot_cycles=6\n")
    assert seqparams.lengths(path) == (14, 6)
    path.write_text(".param seq_wake_cycles=14\n")
    with pytest.raises(ValueError):
        seqparams.lengths(path)
    path.write_text(".param seq_wake_cycles=14 seq_slot_cycles=2\n")
    with pytest.raises(ValueError):
        seqparams.lengths(path)
    with pytest.raises(FileNotFoundError):
        seqparams.lengths(tmp_path / "none.spice")


def test_deck_needs_the_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        gatelevel.deck("h", "n", [0, 0, 0, 0], [1e-6], [2e-6, 3e-6], 10e-6,
                       seq_netlist=str(tmp_path / "none.spice"))


def test_output_crossing_with_the_clock_edge():
    # on the routed netlist DONE crossed mid-supply a fraction of a ns before the clock pin did
    times, waves = scan_waves(6, 6, done_delay=-1e-9)
    counts = gatelevel.scan_counts(times, waves, VDD, 25.6e-6)
    assert counts["intervals"] == [12, 6, 6, 6, 6]
