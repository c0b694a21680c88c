import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import comparator_offset as bench  # noqa: E402
from tcsrlib import corner, decks, ngspice  # noqa: E402

VDD = 1.8


def threshold(at):
    """A comparator that decides high from INP - INN = at upwards, counting its decisions."""
    calls = []

    def decide(difference):
        calls.append(difference)
        return difference >= at
    return decide, calls


@pytest.mark.parametrize("at", [1.234e-3, -2.7e-3, 0.0, 9.3e-3, -17.1e-3])
def test_turnover_known_answer(at):
    decide, _ = threshold(at)
    assert bench.turnover(decide) == pytest.approx(at, abs=bench.TOLERANCE / 2)


def test_turnover_near_its_guess_is_short():
    decide, calls = threshold(2.31e-3)
    assert bench.turnover(decide, guess=2.0e-3) == pytest.approx(2.31e-3, abs=bench.TOLERANCE / 2)
    assert len(calls) <= 8


@pytest.mark.parametrize("at", [40e-3, -40e-3])
def test_turnover_beyond_the_widest_bracket_fails(at):
    decide, _ = threshold(at)
    with pytest.raises(bench.DecisionError):
        bench.turnover(decide)


def test_turnover_of_a_swapped_decision_fails():
    with pytest.raises(bench.DecisionError):
        bench.turnover(lambda difference: difference < 1e-3)


def test_turnover_bad_arguments():
    decide, _ = threshold(0.0)
    with pytest.raises(ValueError):
        bench.turnover(decide, step=0.0)
    with pytest.raises(ValueError):
        bench.turnover(decide, tolerance=-1e-5)


def test_decision_reads_the_winner():
    assert bench.decision(1.79, 1.8, 0.01, VDD) is True
    assert bench.decision(0.01, 0.02, 1.8, VDD) is False


@pytest.mark.parametrize("levels", [
    (0.0, 1.8, 1.79),          # no split: the clock edge never came
    (0.0, 1.8, 0.0),           # the hold latch disagrees with the StrongARM
    (0.9, 1.8, 0.0),           # OUT between the rails
    (1.8, math.nan, 0.0),
    (1.8, None, 0.0),
])
def test_decision_garbled_levels_fail(levels):
    with pytest.raises(bench.DecisionError):
        bench.decision(*levels, VDD)


@pytest.mark.parametrize("values, expected", [((0.8, -1.3), -1.3), ((-1.3, 0.8), -1.3),
                                              ((1.3, -0.8), 1.3), ((-0.8, 1.3), 1.3)])
def test_worst_keeps_sign_in_either_order(values, expected):
    assert bench.worst(list(values)) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        bench.worst([])


def test_figure_names_read_back():
    text = "\n".join(f"{bench.name_of(common)} = 1.5" for common in bench.COMMON_MODES)
    assert set(ngspice.figures(text)) == {"offset_0v85_mv", "offset_1v25_mv"}


def test_deck_clears_before_the_clock_edge():
    assert 0 < bench.CLEAR_END < bench.CLOCK_EDGE < bench.STOP
    text = bench.deck("header.spice", "netlist.spice", "cells.spice")
    assert ".option reltol=1e-4" in text
    assert ".include header.spice" in text and ".include netlist.spice" in text
    assert ".include cells.spice" in text and "XCLKB CLK_B 0 0 VDD VDD CLK sky130_fd_sc_hd__inv_1" in text


def test_bench_outside_signoff_fails(monkeypatch):
    for key in corner.SIGNOFF_KEYS:
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(corner.CornerError):
        bench.main()


# one session a process: the sweeps run in their own interpreter
SWEEPS = """
import sys
sys.path.insert(0, {benches!r})
import comparator_offset as bench
from tcsrlib import ngspice
session = ngspice.Session()
session.load({deck!r})
comparator = bench.Comparator(session, 1.8)
decide = lambda difference: comparator.decide(1.25, difference)
offset = bench.turnover(decide)
points = [offset + step * 0.02e-3 for step in range(-5, 6)]
up = bench.sweep(decide, points)
down = bench.sweep(decide, points[::-1])[::-1]
print("offset_mv = %.5f" % (1e3 * offset))
print("up " + "".join("1" if high else "0" for high in up))
print("down " + "".join("1" if high else "0" for high in down))
"""


def test_upward_and_downward_sweeps_turn_over_together(tmp_path, monkeypatch):
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")
    header = tmp_path / "header.spice"
    header.write_text(open(os.path.join(ROOT, "tests", "cases", "comparator_mismatch_header.spice")).read()
                      .format(pdk=pdk))
    deck = tmp_path / "comparator.sp"
    cells = tmp_path / "kit_cells.spice"
    cells.write_text(decks.kit_cells(["sky130_fd_sc_hd__inv_1"]))
    deck.write_text(bench.deck(str(header), os.path.join(ROOT, "cells", "comparator.spice"), str(cells)))
    (tmp_path / ".spiceinit").write_text(open(os.path.join(ROOT, "tests", "fixtures", "signoff.spiceinit")).read())
    monkeypatch.setenv(ngspice.STARTUP_FOLDER, str(tmp_path))
    code = SWEEPS.format(benches=os.path.join(ROOT, "benches"), deck=str(deck))
    text = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True).stdout
    lines = dict(line.split(" ", 1) for line in text.splitlines() if line.startswith(("up ", "down ")))

    # seed 3 has about 0.58 mV at 1.25 V; the two clock inverters in the deck take their own draws,
    # so the comparator's draw differs from the 0.95 mV it had with an ideal clock source (2.3 mV with
    # the 2/2.5 um pair fingers and the 2/0.5 um tail); both sweeps flip once, between the same points
    assert 0.35 < ngspice.figures(text)["offset_mv"] < 0.9
    assert lines["up"] == lines["down"]
    assert lines["up"] in {"0" * k + "1" * (11 - k) for k in range(4, 8)}


class ScriptedSession:
    """Levels of OUT, OUTP and OUTN at the end of each transient, in turn."""

    def __init__(self, runs):
        self.runs = list(runs)
        self.levels = None
        self.transients = []

    def command(self, text):
        if text.startswith("tran"):
            self.transients.append(text)
            self.levels = dict(zip(("v(out)", "v(xdut.outp)", "v(xdut.outn)"), self.runs.pop(0)))

    def value(self, name):
        return self.levels[name]


def test_a_hanging_decision_gets_the_long_transient():
    session = ScriptedSession([(0.0, 0.66, 0.58), (1.8, 1.8, 0.0)])
    comparator = bench.Comparator(session, VDD)
    assert comparator.decide(1.25, 1e-3) is True
    assert comparator.long == 1 and comparator.decisions == 1
    assert session.transients[1].endswith(f"{bench.LONG_STOP:g}")


@pytest.mark.parametrize("late", [(0.0, 0.7, 0.6), (0.32, 1.6, 0.1)])
def test_a_decision_that_never_settles_fails(late):
    session = ScriptedSession([(0.0, 0.66, 0.58), late])
    with pytest.raises(bench.Undecided):
        bench.Comparator(session, VDD).decide(1.25, 1e-3)


def test_a_split_still_regenerating_gets_the_long_transient():
    # OUTN down but OUTP not back at the rail, and OUT not yet turned: a slow tail at ss, 1.62 V
    session = ScriptedSession([(-0.056, 1.161, 0.193), (1.62, 1.62, 0.0)])
    comparator = bench.Comparator(session, 1.62)
    assert comparator.decide(1.25, 1e-3) is True
    assert comparator.long == 1


def test_a_held_output_still_turning_gets_the_long_transient():
    # StrongARM at the rails at 15 ns, the hold latch not yet turned (ss, 1.62 V)
    session = ScriptedSession([(-0.099, 1.501, 0.158), (1.62, 1.62, 0.0)])
    comparator = bench.Comparator(session, 1.62)
    assert comparator.decide(1.25, 1e-3) is True
    assert comparator.long == 1


def test_a_wrong_held_output_fails_after_the_long_transient():
    # the held output still disagrees at 100 ns: a wrong decision, not a slow one
    session = ScriptedSession([(0.0, 1.8, 0.0), (0.0, 1.8, 0.0)])
    with pytest.raises(bench.DecisionError) as caught:
        bench.Comparator(session, VDD).decide(0.85, 1e-3)
    assert not isinstance(caught.value, bench.Undecided)
    assert len(session.transients) == 2
