import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import supply  # noqa: E402

VDD = 1.8
WAKE, SLOT = 32, 8


def step_wave(times, edges, start_high=False):
    """0 or VDD, toggled at each edge time."""
    values = []
    for time in times:
        level = start_high ^ (sum(edge <= time for edge in edges) % 2 == 1)
        values.append(VDD if level else 0.0)
    return values


def scan_waves(celsius=25.0, done_cycles=WAKE + 5 * SLOT, clock_cycles=None, code=None):
    """A scan as the chip should make it, with one part moved where a test asks."""
    times = [index * 50e-9 for index in range(int(supply.STOP / 50e-9) + 1)]
    capture = 26.5e-6
    delay = 2e-9
    clock_cycles = clock_cycles or [WAKE + SLOT * number - 1 for number in range(1, 6)]
    clkc_edges = []
    for cycle in clock_cycles:
        clkc_edges += [capture + cycle * 1e-6 + delay, capture + (cycle + 1) * 1e-6 + delay]
    done_at = capture + done_cycles * 1e-6 + delay
    code = supply.codes.expected_code(celsius) if code is None else code
    waves = {
        "i_vdd": [-20e-9] * len(times),
        "en": step_wave(times, [supply.EN_RISE]),
        "start": step_wave(times, [supply.START_RISE, supply.START_FALL]),
        "done": step_wave(times, [done_at, supply.TEST_ENTRY + 1e-6]),
        "clkc": step_wave(times, clkc_edges),
        "atest": [1.100] * len(times),
        "vtemp": [1.102] * len(times),
    }
    for bit in range(5):
        high = bool(code >> bit & 1)
        waves[f"temp_{bit}"] = step_wave(times, [] if high else [done_at], start_high=True)
    return times, waves


# WAVEFORM FILE
def write_rows(path, rows):
    path.write_text("\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return str(path)


def test_read_columns(tmp_path):
    rows = [[1e-9 * index] + [float(index + column) for column in range(len(supply.COLUMNS))]
            for index in range(12)]
    times, waves = supply.read_columns(write_rows(tmp_path / "w.txt", rows))
    assert times[3] == pytest.approx(3e-9)
    assert waves["i_vdd"][3] == 3.0
    assert waves["temp_4"][3] == 3.0 + len(supply.COLUMNS) - 1


@pytest.mark.parametrize("damage", ["short_row", "word", "nan", "backwards", "few"])
def test_read_columns_rejects_damage(tmp_path, damage):
    rows = [[1e-9 * index] + [0.5] * len(supply.COLUMNS) for index in range(12)]
    if damage == "short_row":
        rows[5] = rows[5][:-1]
    elif damage == "word":
        rows[5][2] = "x"
    elif damage == "nan":
        rows[5][2] = math.nan
    elif damage == "backwards":
        rows[5][0] = 0.0
    else:
        rows = rows[:4]
    with pytest.raises(supply.SupplyError):
        supply.read_columns(write_rows(tmp_path / "w.txt", rows))


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(supply.SupplyError):
        supply.read_columns(str(tmp_path / "none.txt"))


# CURRENT
def test_mean_current_sign_and_scale():
    times = [index * 1e-6 for index in range(11)]
    assert supply.mean_current(times, [-2e-6] * 11, 1e-6, 9e-6) == pytest.approx(2e-6)
    assert supply.mean_current(times, [3e-9] * 11, 1e-6, 9e-6) == pytest.approx(-3e-9)


def test_mean_current_of_a_ramp_with_ends_between_samples():
    times = [index * 1e-6 for index in range(11)]
    ramp = [-1e-6 * index for index in range(11)]
    # mean of a line over 2.5 to 6.5 us is its value at 4.5 us
    assert supply.mean_current(times, ramp, 2.5e-6, 6.5e-6) == pytest.approx(4.5e-6)


def test_mean_current_weights_by_time():
    times = [0.0, 1e-6, 1.001e-6, 10e-6]
    pulse = [0.0, 0.0, -9e-6, -9e-6]
    # a step near 1 us: about 9 uA over 8.999 of the 10 us
    assert supply.mean_current(times, pulse, 0.0, 10e-6) == pytest.approx(9e-6 * 8.9995 / 10, rel=1e-6)


@pytest.mark.parametrize("window", [(5e-6, 5e-6), (6e-6, 5e-6), (-1e-6, 5e-6), (1e-6, 11e-6), (1.1e-6, 1.2e-6)])
def test_mean_current_rejects_bad_windows(window):
    times = [index * 1e-6 for index in range(11)]
    with pytest.raises(supply.SupplyError):
        supply.mean_current(times, [-1e-6] * 11, *window)


# EDGES
def test_rises_and_their_times():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 1.8, 0.0, 0.0, 1.8, 1.8]
    assert supply.rises(times, values, 0.9) == [pytest.approx(0.5), pytest.approx(3.5)]
    assert supply.rises(times, values, 0.9, after=1.0) == [pytest.approx(3.5)]
    assert supply.rises(times, values, 0.9, before=3.0) == [pytest.approx(0.5)]


def test_edge_index():
    assert supply.edge_index(26.5e-6 + 72e-6 + 2e-9, 26.5e-6) == 72
    assert supply.edge_index(26.5e-6 + 3e-6 + 0.4e-6, 26.5e-6) == 3
    with pytest.raises(supply.SupplyError):
        supply.edge_index(26.5e-6 + 3e-6 + 0.6e-6, 26.5e-6)


def test_read_params(tmp_path):
    path = tmp_path / "seq_params.spice"
    path.write_text("* written from rtl/seq.sv\n.param seq_wake_cycles=14 seq_slot_cycles=6\n")
    assert supply.read_params(str(path)) == (14, 6)
    path.write_text("* written from rtl/seq.sv\n.param seq_wake_cycles=x seq_slot_cycles=6\n")
    with pytest.raises(supply.SupplyError):
        supply.read_params(str(path))
    with pytest.raises(supply.SupplyError):
        supply.read_params(str(tmp_path / "none.spice"))


# SCAN CHECKS
@pytest.mark.parametrize("celsius", [0.0, 25.0, 110.0])
def test_good_scan_passes(celsius):
    times, waves = scan_waves(celsius)
    done_at, code, faults = supply.check_scan(times, waves, VDD, celsius, WAKE, SLOT)
    assert faults == []
    assert code == supply.codes.expected_code(celsius)
    assert done_at == pytest.approx(26.5e-6 + 72e-6, abs=5e-8)
    assert supply.check_test_mode(times, waves, VDD) == []


@pytest.mark.parametrize("cycles", [WAKE + 5 * SLOT - 1, WAKE + 5 * SLOT + 1])
def test_scan_of_the_wrong_length_fails(cycles):
    times, waves = scan_waves(done_cycles=cycles)
    _, _, faults = supply.check_scan(times, waves, VDD, 25.0, WAKE, SLOT)
    assert any("cycles after START" in fault for fault in faults)


def test_a_long_slot_fails():
    clocks = [WAKE + SLOT - 1, WAKE + 2 * SLOT - 1, WAKE + 3 * SLOT, WAKE + 4 * SLOT - 1, WAKE + 5 * SLOT - 1]
    times, waves = scan_waves(clock_cycles=clocks)
    _, _, faults = supply.check_scan(times, waves, VDD, 25.0, WAKE, SLOT)
    assert any("comparator clocked" in fault for fault in faults)


@pytest.mark.parametrize("celsius, code", [(25.0, 0b00000), (25.0, 0b00011), (0.0, 0b00001), (110.0, 0b01111)])
def test_wrong_code_fails(celsius, code):
    times, waves = scan_waves(celsius, code=code)
    _, found, faults = supply.check_scan(times, waves, VDD, celsius, WAKE, SLOT)
    assert found == code
    assert any("TEMP" in fault for fault in faults)


def test_no_done_fails():
    times, waves = scan_waves()
    waves["done"] = [0.0] * len(times)
    with pytest.raises(supply.SupplyError):
        supply.check_scan(times, waves, VDD, 25.0, WAKE, SLOT)


def test_test_mode_checks():
    times, waves = scan_waves()
    waves["atest"] = [1.080] * len(times)
    assert any("ATEST" in fault for fault in supply.check_test_mode(times, waves, VDD))
    times, waves = scan_waves()
    waves["done"] = step_wave(times, [98.5e-6])
    assert any("DONE" in fault for fault in supply.check_test_mode(times, waves, VDD))
