import importlib.util
import math
import os
import re
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import whole  # noqa: E402
from tcsrlib import codes, decks  # noqa: E402

VDD = 1.8


def load_generator():
    spec = importlib.util.spec_from_file_location("seq_cosim_spice",
                                                  os.path.join(ROOT, "scripts", "seq_cosim_spice.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# PIN LEVELS
RESET = {"TEMP_0": True, "DONE": False}


def test_levels_right_and_wrong():
    times = [0, 1, 2, 3]
    assert codes.wrong_levels(times, {"TEMP_0": [1.8] * 4, "DONE": [0.0] * 4}, RESET, VDD, 0, 3) == []
    # swapped levels: both pins wrong
    assert codes.wrong_levels(times, {"TEMP_0": [0.0] * 4, "DONE": [1.8] * 4}, RESET, VDD, 0, 3) == ["DONE",
                                                                                                       "TEMP_0"]


def test_levels_glitch_and_window():
    times = [0, 1, 2, 3]
    glitch = {"TEMP_0": [1.8, 1.8, 1.8, 0.0], "DONE": [0.0, 0.9, 0.0, 0.0]}
    assert codes.wrong_levels(times, glitch, RESET, VDD, 0, 3) == ["DONE", "TEMP_0"]
    assert codes.wrong_levels(times, glitch, RESET, VDD, 0, 0.5) == []
    assert codes.wrong_levels(times, glitch, RESET, VDD, 2, 3) == ["TEMP_0"]


def test_levels_bad_input_fails():
    times = [0, 1, 2]
    with pytest.raises(codes.CodeError):
        codes.wrong_levels(times, {"TEMP_0": [1.8] * 3}, RESET, VDD, 0, 2)
    with pytest.raises(codes.CodeError):
        codes.wrong_levels(times, {"TEMP_0": [1.8] * 3, "DONE": [0.0] * 2}, RESET, VDD, 0, 2)
    with pytest.raises(codes.CodeError):
        codes.wrong_levels(times, {"TEMP_0": [1.8] * 3, "DONE": [0.0] * 3}, RESET, VDD, 5, 6)
    assert codes.wrong_levels(times, {"TEMP_0": [1.8, math.nan, 1.8], "DONE": [0.0] * 3},
                              RESET, VDD, 0, 2) == ["TEMP_0"]


# WINDOW AVERAGE AND SUPPLY CURRENT
def test_mean_of_ramp_and_pulse():
    assert codes.window_mean([0, 4], [0, 4], 1, 3) == pytest.approx(2.0)
    assert codes.window_mean([0, 1, 2], [0, 1, 0], 0, 2) == pytest.approx(0.5)
    # a pulse high for a quarter of the window
    times = [0, 1, 1.000001, 2, 2.000001, 4]
    values = [0, 0, 8, 8, 0, 0]
    assert codes.window_mean(times, values, 0, 4) == pytest.approx(2.0, rel=1e-5)
    assert codes.window_mean(times, values, 1.5, 2.5) == pytest.approx(4.0, rel=1e-5)


def test_supply_sign():
    times = [0, 1e-6, 2e-6]
    assert codes.supply_na(times, [-20e-9] * 3, 0, 2e-6) == pytest.approx(20.0)
    assert codes.supply_na(times, [20e-9] * 3, 0, 2e-6) == pytest.approx(-20.0)


@pytest.mark.parametrize("times, values, start, stop", [
    ([0, 1], [0, 1], -1, 1), ([0, 1], [0, 1], 0, 2), ([0, 1], [0, 1], 0.5, 0.5),
    ([0, 1], [0], 0, 1), ([0], [0], 0, 0), ([0, 1, 2], [0, math.nan, 0], 0, 2)])
def test_mean_bad_input_fails(times, values, start, stop):
    with pytest.raises(codes.CodeError):
        codes.window_mean(times, values, start, stop)


# WRDATA FILE
def write_columns(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "".join(" ".join(str(v) for v in row) + "\n" for row in rows))
    return str(path)


def test_columns_by_name(tmp_path):
    rows = [[0.1 * i, i, -i] for i in range(12)]
    found = whole.read_columns(write_columns(tmp_path / "a.txt", ["time", "v(EN)", "i(VVDD)"], rows),
                               ["v(en)", "i(vvdd)"])
    assert found["time"][3] == pytest.approx(0.3)
    assert found["v(en)"][5] == 5 and found["i(vvdd)"][5] == -5


def test_columns_missing_short_or_garbled_fail(tmp_path):
    rows = [[0.1 * i, i, -i] for i in range(12)]
    with pytest.raises(RuntimeError):
        whole.read_columns(write_columns(tmp_path / "a.txt", ["time", "v(EN)"], [r[:2] for r in rows]),
                           ["v(EN)", "i(VVDD)"])
    with pytest.raises(RuntimeError):
        whole.read_columns(write_columns(tmp_path / "b.txt", ["time", "i(VVDD)", "v(EN)"], rows),
                           ["v(EN)", "i(VVDD)"])
    with pytest.raises(RuntimeError):
        whole.read_columns(write_columns(tmp_path / "c.txt", ["time", "v(EN)", "i(VVDD)"],
                                         rows[:5] + [[0.5, 1]] + rows[6:]), ["v(EN)", "i(VVDD)"])
    with pytest.raises(RuntimeError):
        whole.read_columns(write_columns(tmp_path / "d.txt", ["time", "v(EN)", "i(VVDD)"],
                                         rows[:5] + [[0.5, "1.0e", 2]] + rows[6:]), ["v(EN)", "i(VVDD)"])
    with pytest.raises(RuntimeError):
        whole.read_columns(write_columns(tmp_path / "e.txt", ["time", "v(EN)", "i(VVDD)"], rows[:3]),
                           ["v(EN)", "i(VVDD)"])
    with pytest.raises(OSError):
        whole.read_columns(str(tmp_path / "none.txt"), ["v(EN)"])


# FIGURES OVER THE SCANS
def result(code, done_at, idle_na, wrong=(), en_at=3.6e-6):
    return {"code": code, "en_at": en_at, "done_at": done_at, "reset_wrong": list(wrong), "idle_na": idle_na}


def test_summary_worst_either_order():
    first = {0.0: result(0b00000, 50e-6, 12.0), 60.0: result(0b00011, 40e-6, 30.0, en_at=1e-6)}
    second = {0.0: result(0b00000, 50e-6, 30.0, en_at=1e-6), 60.0: result(0b00011, 40e-6, 12.0)}
    assert whole.summary(first) == {"wrong_codes": 0, "done_us": pytest.approx(46.4), "reset_errors": 0,
                                    "en_low_na": 30.0}
    assert whole.summary(second)["done_us"] == pytest.approx(49.0)
    assert whole.summary(second)["en_low_na"] == 30.0


def test_summary_counts_wrong_codes_pins_and_lost_done():
    results = {22.0: result(0b00011, 50e-6, 5.0, wrong=["v(DONE)", "v(xdut.aenb)"]),
               60.0: result(0b11111, None, 5.0, wrong=["v(TEMP_0)"])}
    figures = whole.summary(results)
    assert figures["wrong_codes"] == 2
    assert figures["reset_errors"] == 3
    assert figures["done_us"] == pytest.approx(1e6 * (decks.SCAN_STOP - 3.6e-6))
    with pytest.raises(ValueError):
        whole.summary({})


def test_reset_levels_of_a_reset_chip():
    assert whole.RESET_LEVELS == {"v(TEMP_0)": True, "v(TEMP_1)": True, "v(TEMP_2)": True, "v(TEMP_3)": True,
                                  "v(TEMP_4)": True, "v(DONE)": False, "v(xdut.aen)": False,
                                  "v(xdut.aenb)": True}
    assert set(whole.RESET_LEVELS) <= set(decks.SCAN_COLUMNS)


# SCAN DECK
def test_scan_deck_start_with_en_and_split_supply(tmp_path):
    seq = tmp_path / "seq.spice"
    seq.write_text("")
    later = decks.scan_deck("h.spice", "n.spice", [0, 0, 0, 1], seq_netlist=str(seq))
    with_en = decks.scan_deck("h.spice", "n.spice", [0, 0, 0, 1], start_rise=decks.EN_RISE,
                              seq_netlist=str(seq))
    assert f"VSTART START_SRC 0 pwl(0 0 {decks.START_RISE:g} 0" in later
    assert f"VSTART START_SRC 0 pwl(0 0 {decks.EN_RISE:g} 0" in with_en
    assert f"{decks.EN_RISE + decks.START_WIDTH:g} {{vdd}}" in with_en
    assert "XDUT VDD 0 VREF" in with_en
    assert "XCLK CLK_IN 0 0 VDDB VDDB CLK" in with_en and "XTIE 0 0 VDDB VDDB" in with_en
    assert "wrdata scan.txt " + " ".join(decks.SCAN_COLUMNS) in with_en
    assert decks.IDLE_FROM < decks.IDLE_TO < decks.EN_RISE
    with pytest.raises(ValueError):
        decks.scan_deck("h.spice", "n.spice", [0, 0, 0, 1], start_rise=decks.EN_RISE - 1e-6,
                        seq_netlist=str(seq))


# CO-SIMULATION VIEW
def test_view_ports_match_the_shell_in_order():
    source = open(os.path.join(ROOT, "benches", "cosim", "seq_cosim.v")).read()
    header = source[source.index("module seq_cosim"):source.index(");")]
    inputs, outputs = [], []
    for direction, names in re.findall(r"(input|output)\s+wire\s+([^;]*?)(?=,\s*(?:input|output)|$)", header,
                                       flags=re.S):
        (inputs if direction == "input" else outputs).extend(name.strip() for name in names.split(","))
    generator = load_generator()
    assert inputs == generator.INPUTS
    assert outputs == [generator.core_port(pin) for pin in generator.OUTPUTS]


def test_view_inverts_the_pins_high_at_reset():
    generator = load_generator()
    text = generator.netlist("seq_cosim.vvp")
    assert "XO_TEMP_0 TEMP_0_N_A VSS VSS VDD VDD TEMP_0 sky130_fd_sc_hd__inv_1" in text
    assert "XO_AENB AENB_N_A VSS VSS VDD VDD AENB sky130_fd_sc_hd__inv_1" in text
    assert "XO_AEN AEN_A VSS VSS VDD VDD AEN sky130_fd_sc_hd__buf_1" in text
    assert "XO_DONE DONE_A VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_1" in text
    assert len(re.findall(r"sky130_fd_sc_hd__inv_1", text)) == len(generator.INVERTED) == 19
