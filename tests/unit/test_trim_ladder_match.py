import os
import re
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "..", "benches"))
import trim_ladder_match  # noqa: E402

CASE = os.path.join(HERE, "..", "cases", "trim_ladder_taps.txt")


def table(offsets_mv, temperatures=(0, 60, 110)):
    """wrdata text; offsets_mv maps (celsius, tap) to extracted minus schematic."""
    lines = []
    for celsius in temperatures:
        schematic = [1.214 + 0.0038 * k for k in range(16)]
        extracted = [value + offsets_mv.get((celsius, k), 0.0) / 1000 for k, value in enumerate(schematic)]
        lines.append(" ".join(f"{value:.10f}" for value in [celsius] + extracted + schematic))
    return "\n".join(lines)


def test_known_answer_from_case():
    # T9 at 60 C is 0.07 mV high; a 0.5 mV step at 30 C lies outside the row's temperatures
    rows = trim_ladder_match.read_table(open(CASE).read())
    assert trim_ladder_match.worst_mv(rows) == pytest.approx(0.07, abs=1e-6)


@pytest.mark.parametrize("offsets, expected", [
    ({(0, 3): 0.05, (110, 12): -0.08}, -0.08),
    ({(0, 3): -0.05, (110, 12): 0.08}, 0.08),
    ({(0, 12): -0.08, (110, 3): 0.05}, -0.08),
    ({(60, 0): 0.02, (60, 15): -0.06}, -0.06),
    ({(60, 0): -0.06, (60, 15): 0.02}, -0.06),
])
def test_worst_keeps_sign_in_either_order(offsets, expected):
    rows = trim_ladder_match.read_table(table(offsets))
    assert trim_ladder_match.worst_mv(rows) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("text", [
    "",
    "0 " + " ".join(["1.2"] * 31),
    "0 " + " ".join(["1.2"] * 31) + " abc",
    "0 " + " ".join(["1.2"] * 31) + " nan",
])
def test_garbled_row_raises(text):
    with pytest.raises(ValueError):
        trim_ladder_match.worst_mv(trim_ladder_match.read_table(text))


def test_missing_temperature_raises():
    text = table({}, temperatures=(0, 50, 110))
    with pytest.raises(ValueError):
        trim_ladder_match.worst_mv(trim_ladder_match.read_table(text))


def test_deck_writes_extracted_before_schematic():
    text = trim_ladder_match.deck("header.spice", "netlist.spice", "schematic.spice")
    vectors = re.search(r"^wrdata taps\.txt (.*)$", text, flags=re.M).group(1).split()
    assert vectors == [f"v(t{k}_e)" for k in range(16)] + [f"v(t{k}_s)" for k in range(16)]
    assert "VLTe vlt_e 0 1.4" in text and "VLTs vlt_s 0 1.4" in text
    assert re.search(r"^Xe vlt_e 0 t0_e .* t15_e trim_ladder$", text, flags=re.M)
    assert re.search(r"^Xs vlt_s 0 t0_s .* t15_s trim_ladder_schematic$", text, flags=re.M)


def test_schematic_renamed_once():
    text = trim_ladder_match.renamed_schematic(".subckt trim_ladder VLT VSS\nR1 VLT VSS 1k\n.ends trim_ladder\n")
    assert ".subckt trim_ladder_schematic VLT VSS" in text and ".ends trim_ladder_schematic" in text
    with pytest.raises(ValueError):
        trim_ladder_match.renamed_schematic("R1 a b 1k\n")
