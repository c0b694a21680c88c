import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
from tcsrlib import ngspice  # noqa: E402

DIVIDER = """* divider
V1 top 0 1.8
R1 top mid 3k
R2 mid 0 1k
.end
"""


def test_session_divider_and_bad_command(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    monkeypatch.setenv(ngspice.STARTUP_FOLDER, str(tmp_path))
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    session = ngspice.Session(str(tmp_path / "log.txt"))
    session.load(str(deck))
    assert session.op(["v(mid)"])["v(mid)"] == pytest.approx(0.45, rel=1e-6)
    session.command("alter r2 1.8k")
    assert session.op(["v(mid)"])["v(mid)"] == pytest.approx(0.675, rel=1e-6)
    with pytest.raises(ngspice.SimulationError):
        session.vector("v(nowhere)")
    with pytest.raises(ngspice.SimulationError):
        session.command("alter rnone 1k")


def test_batch_known_answer(tmp_path):
    deck = tmp_path / "batch.sp"
    deck.write_text(DIVIDER.replace(".end", ".control\nop\nlet x = v(mid)\necho \"mid_v = $&x\"\n.endc\n.end"))
    text = ngspice.run_batch(str(deck), str(tmp_path / "batch.log"))
    assert ngspice.figures(text)["mid_v"] == pytest.approx(0.45, rel=1e-6)


def test_batch_garbled_deck_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\nR1 a\nXU1 a b nosuchcell\n.control\ntran 1n 10n\n.endc\n.end\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run_batch(str(deck), str(tmp_path / "bad.log"))
