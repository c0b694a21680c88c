import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
from tcsrlib import codes, corner, decks, fit, search, trim, trimsearch  # noqa: E402
from tcsrlib.ngspice import figures  # noqa: E402


# FITS
def test_slope_known_line():
    temps = [0, 10, 20, 30]
    assert fit.slope(temps, [1.3 - 0.0035 * t for t in temps]) == pytest.approx(-0.0035, rel=1e-9)


def test_slope_sign_and_scale():
    temps = [0, 55, 110]
    assert fit.slope(temps, [0.0, 0.11, 0.22]) == pytest.approx(0.002)
    assert fit.slope(temps, [0.22, 0.11, 0.0]) == pytest.approx(-0.002)


@pytest.mark.parametrize("xs, ys", [([1], [1]), ([1, 2], [1]), ([1, 1], [2, 3]), ([0, 1], [0, math.nan])])
def test_slope_bad_input(xs, ys):
    with pytest.raises(fit.FitError):
        fit.slope(xs, ys)


def test_spread_pct():
    assert fit.spread_pct([-3.70, -3.77, -3.74], -3.77) == pytest.approx(100 * 0.07 / 3.77)
    with pytest.raises(fit.FitError):
        fit.spread_pct([], -3.7)


def test_worst_both_orders():
    assert fit.worst([1.5, -2.5]) == -2.5
    assert fit.worst([-2.5, 1.5]) == -2.5
    assert fit.worst([-1.0, 3.0]) == 3.0
    assert fit.worst([3.0, -1.0]) == 3.0
    with pytest.raises(fit.FitError):
        fit.worst([])


# BISECTION
def test_bisect_finds_turnover():
    found = search.bisect(lambda t: t > 37.3, 10.0, 60.0, 0.01)
    assert found == pytest.approx(37.3, abs=0.01)


def test_bisect_rejects_bad_bracket():
    with pytest.raises(search.SearchError):
        search.bisect(lambda t: True, 0.0, 10.0, 0.1)
    with pytest.raises(search.SearchError):
        search.bisect(lambda t: False, 0.0, 10.0, 0.1)
    with pytest.raises(search.SearchError):
        search.bisect(lambda t: t > 5, 10.0, 0.0, 0.1)


# TRIM
def test_target_keeps_bow():
    goal = trim.target(1.2, 1.0)
    assert goal == pytest.approx(1.1 + trim.BOW_FRACTION * 0.2)
    assert abs(goal - 1.1) < 0.01


def test_target_rejects_swapped_references():
    with pytest.raises(trim.TrimError):
        trim.target(1.0, 1.2)
    with pytest.raises(trim.TrimError):
        trim.target(math.nan, 1.0)


def test_nearest_code():
    readings = {code: 1.04 + 0.005 * code for code in trim.CODES}
    assert trim.nearest_code(readings, 1.0551) == 3
    assert trim.nearest_code(readings, 1.0249) == -3
    assert trim.nearest_code(readings, 0.5) == -8
    assert trim.nearest_code(readings, 2.0) == 7


def test_nearest_code_bad_readings():
    with pytest.raises(trim.TrimError):
        trim.nearest_code({}, 1.0)
    with pytest.raises(trim.TrimError):
        trim.nearest_code({0: math.nan}, 1.0)
    with pytest.raises(trim.TrimError):
        trim.nearest_code({9: 1.0}, 1.0)


def test_trim_bits_twos_complement():
    assert trim.trim_bits(0) == [0, 0, 0, 0]
    assert trim.trim_bits(-1) == [1, 1, 1, 1]
    assert trim.trim_bits(-8) == [0, 0, 0, 1]
    assert trim.trim_bits(7) == [1, 1, 1, 0]


def test_select_bits_are_tap_index():
    assert trim.select_bits(0) == [0, 0, 0, 1]
    assert trim.select_bits(-8) == [0, 0, 0, 0]
    assert trim.select_bits(7) == [1, 1, 1, 1]
    with pytest.raises(trim.TrimError):
        trim.select_bits(8)


# CODES
@pytest.mark.parametrize("temp, code", [(0, 0b00000), (22, 0b00001), (60, 0b00011), (90, 0b00111),
                                        (100, 0b01111), (110, 0b11111)])
def test_expected_code(temp, code):
    assert codes.expected_code(temp) == code


def test_band_temperatures_cover_every_code():
    found = {codes.expected_code(t) for t in codes.BAND_TEMPERATURES}
    assert len(found) == 6
    assert min(codes.BAND_TEMPERATURES) <= 0 and max(codes.BAND_TEMPERATURES) >= 110


def test_code_from_levels():
    assert codes.code_from_levels([1.8, 0.0, 1.8, 0.0, 0.0], 1.8) == 0b00101
    assert codes.code_from_levels([0.0, 1.8, 0.0, 0.0, 1.8], 1.8) == 0b10010
    with pytest.raises(codes.CodeError):
        codes.code_from_levels([0.9, 0, 0, 0, 0], 1.8)


def test_first_rise():
    times = [0, 1, 2, 3, 4]
    values = [0, 0, 1, 1, 0]
    assert codes.first_rise(times, values, 0.5) == pytest.approx(1.5)
    assert codes.first_rise(times, [1, 1, 0, 0, 1], 0.5) == pytest.approx(3.5)
    assert codes.first_rise(times, [0, 0, 0, 0, 0], 0.5) is None
    assert codes.first_rise(times, values, 0.5, after=2.5) is None
    with pytest.raises(codes.CodeError):
        codes.first_rise([0, 1], [0], 0.5)


# FIGURE LINES AND HEADERS
def test_figures_parse():
    text = "trim_code = 3\nnoise line\nerr10_c=-0.25\nbad = 1.2.3\nerr10_c = 0.5\n"
    assert figures(text) == {"trim_code": 3.0, "err10_c": 0.5}


HEADER = """* slow
.include /kit/continuous/parameters_fet_ss.spice
.include /kit/continuous/parameters_res_high.spice
.include /kit/continuous/parameters_cap_high.spice
.include /kit/corners/ss.spice
.include /kit/corners/ss/specialized_cells.spice
.include /kit/rescap/res_high__cap_high.spice
.temp 0
.param vdd=1.62
"""


def test_typical_header():
    text = corner.typical_header(HEADER)
    assert "parameters_fet_tt" in text and "parameters_res_nom" in text and "parameters_cap_nom" in text
    assert "corners/tt.spice" in text and "corners/tt/specialized" in text
    assert "res_typical__cap_typical" in text
    assert ".temp 25" in text and ".param vdd=1.8" in text
    assert "ss" not in text.replace("* slow", "")


def test_typical_header_rejects_garbled():
    with pytest.raises(corner.CornerError):
        corner.typical_header(HEADER.replace(".temp 0\n", ""))


def test_environment_missing(monkeypatch):
    for key in corner.SIGNOFF_KEYS:
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(corner.CornerError):
        corner.environment()


def test_header_for_crossing():
    text = corner.header_for(HEADER, "ss", "low", temp=60, vdd=1.62)
    assert "parameters_fet_ss" in text and "parameters_res_low" in text and "parameters_cap_low" in text
    assert "res_low__cap_low" in text and ".temp 60" in text
    with pytest.raises(corner.CornerError):
        corner.header_for(HEADER, "nokit")


class RecordingSession:
    def __init__(self):
        self.commands = []

    def command(self, text):
        self.commands.append(text)


def test_supply_moves_vdd_clock_and_every_tie():
    session = RecordingSession()
    core = trimsearch.Core(session, 1.8)
    first = decks.SELECTS[0][2]
    core.set(**{first: 1})
    session.commands.clear()
    core.supply(1.62)
    assert core.vdd == 1.62
    assert "alter vvdd dc=1.62" in session.commands
    clock = [c for c in session.commands if c.startswith("alter @vclk[pulse]")]
    assert clock and " 0 1.62 " in clock[0]
    # a tie at 1 sits at 0 V, a tie at 0 at the new VDD, and none is left behind
    assert f"alter v{first} dc=0" in session.commands
    others = [param for _, _, param in decks.SELECTS[1:]]
    for param in others:
        assert f"alter v{param} dc=1.62" in session.commands
    assert len([c for c in session.commands if c.startswith("alter v") and "vdd" not in c]) == len(decks.SELECTS)


@pytest.mark.parametrize("volts", [0.9, 3.3, -1.8])
def test_supply_rejects_volts_off_the_devices(volts):
    core = trimsearch.Core(RecordingSession(), 1.8)
    with pytest.raises(ValueError):
        core.supply(volts)


def test_trim_margin_both_ends_and_range():
    assert trim.margin(-8) == 0
    assert trim.margin(7) == 0
    assert trim.margin(-5) == 3
    assert trim.margin(5) == 2
    assert trim.margin(0) == 7
    with pytest.raises(trim.TrimError):
        trim.margin(8)
