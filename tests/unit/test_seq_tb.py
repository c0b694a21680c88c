import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import seq_tb  # noqa: E402

OUTPUT = """TRIM 0000, tap 8: trips at 14.004 39.369 89.628 99.642 109.692 C
FAIL at 4159 us, test mode: TM 01 in a scan: no action after one sample
failures = 2
checks = 63293
unknown_outputs = 0
seq_tb.sv:891: $finish called at 7143700000 (1ps)
"""


def test_known_answer():
    assert seq_tb.read_figures(OUTPUT) == {"failures": 2, "checks": 63293, "unknown_outputs": 0}


@pytest.mark.parametrize("name", seq_tb.FIGURES)
def test_missing_line_fails(name):
    text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith(name))
    with pytest.raises(seq_tb.BenchError):
        seq_tb.read_figures(text)


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1", "failures = 1.5",
                                  "failures = nan", "failures = 2 3"])
def test_garbled_line_fails(line):
    with pytest.raises(seq_tb.BenchError):
        seq_tb.read_figures(OUTPUT.replace("failures = 2", line))


def test_repeated_line_fails():
    with pytest.raises(seq_tb.BenchError):
        seq_tb.read_figures(OUTPUT + "unknown_outputs = 0\n")


def test_no_passed_check_fails():
    with pytest.raises(seq_tb.BenchError):
        seq_tb.read_figures(OUTPUT.replace("checks = 63293", "checks = 0"))


@pytest.mark.parametrize("line", ["FATAL: seq_tb.sv:400: seq_tb: no end after 40000 cycles",
                                  "ERROR: tcsr_model.sv:50: something"])
def test_fatal_or_error_fails(line):
    seq_tb.check_log(OUTPUT)
    with pytest.raises(seq_tb.BenchError):
        seq_tb.check_log(OUTPUT + line + "\n")
