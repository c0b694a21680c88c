import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import area_estimate  # noqa: E402

CELL = """* two devices and a child
.subckt top A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 $ comment w=99
XR1 A B VSS sky130_fd_pr__res_high_po w=0.6 l=20
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 w=10
+ l=10
XCH1 A B VSS child
XCH2 B A VSS child
.ends top
.subckt child A B VSS
XM2 A B VSS VSS sky130_fd_pr__pfet_01v8 w=0.4 l=3.8
.ends child
"""


def test_known_footprints():
    cells = area_estimate.subcircuits(CELL)
    mos = (2 + 0.8) * (1 + 1.2)
    res = (0.6 + 1.4) * (20 + 4.0)
    cap = (10 + 1.4) * (10 + 1.4)
    child = (0.4 + 0.8) * (3.8 + 1.2)
    assert area_estimate.cell_area(cells, "child") == pytest.approx(child)
    assert area_estimate.cell_area(cells, "top") == pytest.approx(mos + res + cap + 2 * child)


def test_length_and_width_not_swapped():
    long_thin = area_estimate.device_area("sky130_fd_pr__res_high_po", {"w": "0.35", "l": "100"})
    short_wide = area_estimate.device_area("sky130_fd_pr__res_high_po", {"w": "100", "l": "0.35"})
    assert long_thin != pytest.approx(short_wide)


@pytest.mark.parametrize("model, params", [("sky130_fd_pr__nfet_01v8", {"w": "1"}),
                                           ("sky130_fd_pr__nfet_01v8", {"w": "0", "l": "1"}),
                                           ("sky130_fd_pr__diode_pw2nd", {"w": "1", "l": "1"})])
def test_bad_device_fails(model, params):
    with pytest.raises(area_estimate.AreaError):
        area_estimate.device_area(model, params)


def test_missing_child_fails():
    cells = area_estimate.subcircuits(".subckt top A\nX1 A nowhere\n.ends top\n")
    with pytest.raises(area_estimate.AreaError):
        area_estimate.cell_area(cells, "top")
