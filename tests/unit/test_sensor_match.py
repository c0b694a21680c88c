import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import sensor_match  # noqa: E402


def table(differences_mv):
    """wrdata text with the schematic at 1.0 V and the extracted copy off by the given mV."""
    return "\n".join(f" {celsius:g}\t{1.0 + offset / 1000:.9f}\t1.000000000"
                     for celsius, offset in zip((0, 60, 110), differences_mv))


def test_known_answer():
    rows = sensor_match.read_table(table([0.7, -0.1, -0.2]))
    assert sensor_match.worst_mv(rows) == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("differences, expected", [([0.3, -0.5, 0.1], -0.5), ([-0.3, 0.5, 0.1], 0.5),
                                                   ([0.1, 0.2, -0.45], -0.45), ([-0.45, 0.2, 0.1], -0.45)])
def test_worst_keeps_sign_in_either_order(differences, expected):
    rows = sensor_match.read_table(table(differences))
    assert sensor_match.worst_mv(rows) == pytest.approx(expected, abs=1e-6)


def test_other_rows_are_ignored():
    rows = sensor_match.read_table(table([0.1, 0.1, 0.1]) + "\n 30\t1.5\t1.0")
    assert sensor_match.worst_mv(rows) == pytest.approx(0.1, abs=1e-6)


@pytest.mark.parametrize("text", ["0 1.0 1.0\n60 1.0 1.0", "0 1.0 1.0\n60 1.0\n110 1.0 1.0",
                                  "0 1.0 1.0\n60 1.0 abc\n110 1.0 1.0", "0 1.0 1.0\n60 nan 1.0\n110 1.0 1.0", ""])
def test_missing_or_garbled_input_raises(text):
    with pytest.raises(ValueError):
        sensor_match.worst_mv(sensor_match.read_table(text))


def test_schematic_renamed_once():
    text = sensor_match.renamed_schematic(".subckt sensor VDD VSS\nR1 VDD VSS 1k\n.ends sensor\n")
    assert ".subckt sensor_schematic VDD VSS" in text and ".ends sensor_schematic" in text
    with pytest.raises(ValueError):
        sensor_match.renamed_schematic("R1 a b 1k\n")
