import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import ref_ladder_match  # noqa: E402

SCHEMATIC_TAPS = (1.23, 1.13, 0.94, 0.91, 0.87)


def table(offsets_mv, temperatures=(0, 60, 110)):
    """wrdata text, the extracted taps off the schematic's by the given mV, one list a temperature."""
    lines = []
    for celsius, offsets in zip(temperatures, offsets_mv):
        extracted = [tap + offset / 1000 for tap, offset in zip(SCHEMATIC_TAPS, offsets)]
        lines.append(f" {celsius:g}\t" + "\t".join(f"{value:.9f}" for value in extracted + list(SCHEMATIC_TAPS)))
    return "\n".join(lines)


QUIET = [0.0] * 5


def test_known_answer():
    rows = ref_ladder_match.read_table(table([QUIET, [0.01, 0.02, 0.06, -0.03, 0.0], QUIET]))
    assert ref_ladder_match.worst_mv(rows) == pytest.approx(0.06, abs=1e-6)


@pytest.mark.parametrize("first, second, expected", [(0.05, -0.08, -0.08), (-0.05, 0.08, 0.08),
                                                     (-0.08, 0.05, -0.08), (0.08, -0.05, 0.08)])
def test_worst_keeps_sign_in_either_order(first, second, expected):
    rows = ref_ladder_match.read_table(table([[first, 0, 0, 0, 0], QUIET, [0, 0, 0, 0, second]]))
    assert ref_ladder_match.worst_mv(rows) == pytest.approx(expected, abs=1e-6)


def test_every_tap_counts():
    for tap in range(5):
        offsets = [0.0] * 5
        offsets[tap] = -0.3
        rows = ref_ladder_match.read_table(table([QUIET, offsets, QUIET]))
        assert ref_ladder_match.worst_mv(rows) == pytest.approx(-0.3, abs=1e-6)


def test_other_temperatures_are_ignored():
    text = table([QUIET, QUIET, QUIET]) + "\n" + table([[5.0] * 5], temperatures=(30,))
    assert ref_ladder_match.worst_mv(ref_ladder_match.read_table(text)) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("text", [
    table([QUIET, QUIET]),
    table([QUIET, QUIET, QUIET]).replace("\t0.870000000\n", "\n", 1),
    table([QUIET, QUIET, QUIET]).replace("1.130000000", "abc", 1),
    table([QUIET, QUIET, QUIET]).replace("1.130000000", "nan", 1),
    "",
])
def test_missing_or_garbled_input_raises(text):
    with pytest.raises(ValueError):
        ref_ladder_match.worst_mv(ref_ladder_match.read_table(text))


def test_schematic_renamed_once():
    text = ref_ladder_match.renamed_schematic(".subckt ref_ladder VLT VSS R0\nR1 VLT R0 1k\n.ends ref_ladder\n")
    assert ".subckt ref_ladder_schematic VLT VSS R0" in text and ".ends ref_ladder_schematic" in text
    with pytest.raises(ValueError):
        ref_ladder_match.renamed_schematic("R1 a b 1k\n")


def test_deck_gives_each_copy_its_own_source():
    text = ref_ladder_match.deck("header.spice", "extracted.spice", "schematic.spice")
    assert "VLTe vlt_e 0 1.4" in text and "VLTs vlt_s 0 1.4" in text
    assert "Xe vlt_e 0 r0_e r1_e r2_e r3_e r4_e ref_ladder" in text
    assert "Xs vlt_s 0 r0_s r1_s r2_s r3_s r4_s ref_ladder_schematic" in text
