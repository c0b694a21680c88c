import glob
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from tcsrlib import die, ngspice  # noqa: E402

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")

SENSOR = """
.include {sensor}
VDD vdd 0 1.8
VLTS vlts 0 1.4
RLT vlts vlt 100
VINS vins 0 1.22
RIN vins vin 5k
VEN en 0 1.8
VENB enb 0 0
XS vdd 0 vlt vin en enb vtemp sensor
CL vtemp 0 2p
.control
op
let vtemp = v(vtemp)
let vsg3 = v(vtemp) - v(xs.vd2)
echo "vtemp_v = $&vtemp"
echo "vsg3_v = $&vsg3"
.endc
.end
"""

TRIM = """
import sys
sys.path.insert(0, {benches!r})
from tcsrlib import ngspice, trimsearch, window
session = ngspice.Session()
session.load({deck!r})
result = window.read_die(trimsearch.Core(session, 1.8))
print("code = %d" % result["code"])
print("untrimmed_c = %.9f" % result["untrimmed_c"])
"""


def typical_header():
    return open(os.path.join(ROOT, "tests", "cases", "die_typical_header.spice")).read().format(pdk=PDK)


@pytest.fixture
def kit_mode(tmp_path, monkeypatch):
    init = open(os.path.join(ROOT, "tests", "fixtures", "signoff.spiceinit")).read()
    (tmp_path / ".spiceinit").write_text(init)
    monkeypatch.setenv(ngspice.STARTUP_FOLDER, str(tmp_path))
    return tmp_path


def sensor_run(folder, header_text, name):
    work = folder / name
    work.mkdir()
    header = work / "header.spice"
    header.write_text(header_text)
    deck = work / "sensor.sp"
    deck.write_text(f"* sensor, {name}\n.include {header}\n"
                    + SENSOR.format(sensor=os.path.join(ROOT, "cells", "sensor.spice")))
    return ngspice.figures(ngspice.run_batch(str(deck), str(work / "run.log")))


def die_header(folder, draws, name, seed=None):
    work = folder / name
    work.mkdir()
    text, values = die.header(typical_header(), draws, str(work), seed)
    return text, values


# SENSOR AT ONE DIE
def test_zero_draw_reproduces_typical_exactly(kit_mode):
    text, values = die_header(kit_mode, {name: 0.0 for name in die.TERMS}, "zero_die")
    assert values["res"] == 325.0 and values["vth_p"] == 0.0
    assert sensor_run(kit_mode, text, "zero") == sensor_run(kit_mode, typical_header(), "typical")


def test_vth_p_three_sigma_moves_m3_by_about_46_mv(kit_mode):
    text, values = die_header(kit_mode, {"vth_p": 3.0}, "vth_p_die")
    assert values["vth_p"] == pytest.approx(0.027)
    shifted = sensor_run(kit_mode, text, "vth_p")["vsg3_v"]
    nominal = sensor_run(kit_mode, typical_header(), "typical")["vsg3_v"]
    # the pfet's threshold falls in magnitude, and the kit scales the term by 1.71 at 0.25 um
    assert -0.052 < shifted - nominal < -0.040


def test_res_and_activecd_reach_the_sensor(kit_mode):
    nominal = sensor_run(kit_mode, typical_header(), "typical")["vtemp_v"]
    for name in ("res", "activecd", "polycd", "vth_n"):
        text, _ = die_header(kit_mode, {name: 2.0}, f"{name}_die")
        assert abs(sensor_run(kit_mode, text, name)["vtemp_v"] - nominal) > 1e-3, name


# TRIM AT ONE DIE
def test_zero_draw_reproduces_typical_code(kit_mode):
    netlist = kit_mode / "cells.spice"
    netlist.write_text("".join(open(path).read() + "\n" for path in sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice")))
                               if not path.endswith("tcsr_top.spice")))
    from tcsrlib import decks
    runs = []
    for name, text in (("typical", typical_header()),
                       ("zero", die_header(kit_mode, {name: 0.0 for name in die.MAIN_TERMS}, "zero_die")[0])):
        work = kit_mode / f"core_{name}"
        work.mkdir()
        header = work / "header.spice"
        header.write_text(text)
        deck = decks.write(str(work / "core.sp"), decks.core_deck(str(header), str(netlist), str(work)))
        code = TRIM.format(benches=os.path.join(ROOT, "benches"), deck=deck)
        runs.append(subprocess.Popen([sys.executable, "-c", code], stdout=subprocess.PIPE, text=True))
    found = [ngspice.figures(run.communicate()[0]) for run in runs]
    assert all(run.returncode == 0 for run in runs)
    assert found[0] == found[1]
    assert -8 <= found[0]["code"] <= 7


# DRAWS AND HEADERS
def test_one_seed_repeats_and_another_differs():
    assert die.draw(11) == die.draw(11)
    assert die.draw(11) != die.draw(12)
    assert set(die.draw(3)) == set(die.TERMS)


def test_values_by_form():
    assert die.shifted(die.TERMS["res"], 325.0, 1.0) == pytest.approx(336.375)
    assert die.shifted(die.TERMS["activecd"], 0.0, -2.0) == pytest.approx(-1e-8)
    assert die.shifted(die.TERMS["li_cap"], 1.0, 1.0) == pytest.approx(1.10517, rel=1e-4)


def test_thresholds_written_after_the_last_include(tmp_path):
    text, _ = die.header(typical_header(), {"vth_n": 1.0, "vth_p": -1.0}, str(tmp_path))
    lines = text.splitlines()
    last_include = max(i for i, line in enumerate(lines) if line.startswith(".include"))
    assert lines.index(".param sw_vth0_sky130_fd_pr__nfet_01v8_mc = 0.006") > last_include
    assert lines.index(".param sw_vth0_sky130_fd_pr__pfet_01v8_mc = -0.009") > last_include


def test_parameter_files_copied_with_numbers(tmp_path):
    text, values = die.header(typical_header(), {"res": 1.0, "polycd": -1.0}, str(tmp_path))
    assert values["res"] == pytest.approx(336.375)
    res = (tmp_path / "die_parameters_res_nom.spice").read_text()
    assert ".param sw_sky130_fd_pr__res_high_po_rs = 336.375\n" in res
    fet = (tmp_path / "die_parameters_fet_tt.spice").read_text()
    assert ".param sw_polycd = -1.5e-09\n" in fet
    assert str(tmp_path / "die_parameters_res_nom.spice") in text


def test_mismatch_seed(tmp_path):
    text, _ = die.header(typical_header(), {}, str(tmp_path), seed=17)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=17" in text


def test_missing_kit_parameter_file_fails(tmp_path):
    text = typical_header().replace("parameters_res_nom.spice", "parameters_res_nokit.spice")
    with pytest.raises(die.DieError):
        die.header(text, {"res": 1.0}, str(tmp_path))


def test_garbled_header_or_draw_fails(tmp_path):
    with pytest.raises(die.DieError):
        die.header(typical_header().replace(".param corner_factor=1\n", ""), {"res": 1.0}, str(tmp_path))
    with pytest.raises(die.DieError):
        die.header(typical_header(), {"nokit_term": 1.0}, str(tmp_path))
    with pytest.raises(die.DieError):
        die.header(typical_header(), {"res": float("nan")}, str(tmp_path))
    lines = [line for line in typical_header().splitlines() if "parameters_cap" not in line]
    with pytest.raises(die.DieError):
        die.header("\n".join(lines), {"res": 1.0}, str(tmp_path))
