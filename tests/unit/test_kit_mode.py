import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from tcsrlib import ngspice  # noqa: E402

SESSION = """
import sys
sys.path.insert(0, {benches!r})
from tcsrlib import ngspice
session = ngspice.Session()
session.load({deck!r})
print("vtemp_v = %.9f" % session.op(["v(vtemp)"])["v(vtemp)"])
"""


@pytest.fixture
def kit_mode(tmp_path, monkeypatch):
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")
    text = open(os.path.join(ROOT, "tests", "cases", "sensor_slow.sp")).read()
    text = text.format(pdk=pdk, sensor=os.path.join(ROOT, "cells", "sensor.spice"))
    deck = tmp_path / "sensor_slow.sp"
    deck.write_text(text + ".end\n")
    batch = tmp_path / "batch.sp"
    batch.write_text(text + ".control\nop\nlet x = v(vtemp)\necho \"vtemp_v = $&x\"\n.endc\n.end\n")
    init = open(os.path.join(ROOT, "tests", "fixtures", "signoff.spiceinit")).read()
    (tmp_path / ".spiceinit").write_text(init)
    monkeypatch.setenv(ngspice.STARTUP_FOLDER, str(tmp_path))
    return tmp_path, deck, batch


def session_vtemp(deck):
    code = SESSION.format(benches=os.path.join(ROOT, "benches"), deck=str(deck))
    text = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True).stdout
    return ngspice.figures(text)["vtemp_v"]


def test_session_and_batch_agree_at_slow(kit_mode):
    folder, deck, batch = kit_mode
    batch_v = ngspice.figures(ngspice.run_batch(str(batch), str(folder / "batch.log")))["vtemp_v"]
    assert 0.5 < batch_v < 1.5
    assert abs(session_vtemp(deck) - batch_v) < 1e-4


def test_startup_lines_read_and_filtered(tmp_path):
    (tmp_path / ".spiceinit").write_text("* start-up\n\nset ngbehavior=hsa\nset numdgt=10\n")
    lines = ngspice.startup_lines({ngspice.STARTUP_FOLDER: str(tmp_path)})
    assert lines == ["set ngbehavior=hsa", "set numdgt=10"]


def test_startup_lines_missing_or_garbled_fail(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.startup_lines({})
    with pytest.raises(ngspice.SimulationError):
        ngspice.startup_lines({ngspice.STARTUP_FOLDER: str(tmp_path)})
    (tmp_path / ".spiceinit").write_text("set numdgt=10\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.startup_lines({ngspice.STARTUP_FOLDER: str(tmp_path)})


def test_batch_cosimulator_load_error_fails(tmp_path):
    # ngspice exits 0 and prints the figure, as in a clone under a path with capitals
    deck = tmp_path / "cosim.sp"
    deck.write_text("* co-simulator that is not there\n"
                    "adut [a] [b] null dut\n"
                    ".model dut d_cosim simulation=\"ivlng\" sim_args=[\"nosuch.vvp\"]\n"
                    "va a 0 pulse(0 1.8 0 1n 1n 5n 10n)\n"
                    "rb b 0 1k\n"
                    ".control\nop\necho \"done_v = 1\"\n.endc\n.end\n")
    with pytest.raises(ngspice.SimulationError, match="Unable to open"):
        # ngspice once hung here after its error line; the timeout still shows that line
        ngspice.run_batch(str(deck), str(tmp_path / "cosim.log"), timeout=60)
