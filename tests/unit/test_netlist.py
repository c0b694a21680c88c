import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
from tcsrlib import netlist  # noqa: E402

SCHEMATIC = """* two stages
.subckt sensor VDD VSS VIN VTEMP
XM1 VNODE VIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 $ first stage
XM2_1 VD2 VNODE VS2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
XM2_2 VD2 VNODE VS2 VSS
+ sky130_fd_pr__nfet_01v8 w=10 l=0.5
XM2D VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
XR1 VD2 VSS VSS sky130_fd_pr__res_high_po w=1 l=14.24
.ends
.subckt other A B
XM9 VD2 VNODE VS2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""

EXTRACTED = """.subckt sensor VDD VSS VIN VTEMP
X0 vs2 vnode vd2 VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X1 vd2 vnode vs2 VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X2 vnode VIN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=12
.ends
"""


def test_schematic_fingers_found_and_dummies_left_out():
    assert netlist.by_terminals(SCHEMATIC, "sensor", "nfet_01v8", "VNODE", "VIN", "VSS") == ["XM1"]
    assert netlist.by_terminals(SCHEMATIC, "sensor", "nfet_01v8", "VD2", "VNODE", "VS2") == ["XM2_1", "XM2_2"]


def test_extracted_names_and_case():
    assert netlist.by_terminals(EXTRACTED, "SENSOR", "nfet_01v8", "vnode", "vin", "vss") == ["X2"]
    # a finger drawn the other way round has drain and source swapped
    assert netlist.by_terminals(EXTRACTED, "sensor", "nfet_01v8", "VD2", "VNODE", "VS2") == ["X1"]
    assert netlist.by_terminals(EXTRACTED, "sensor", "nfet_01v8", "VS2", "VNODE", "VD2") == ["X0"]
    assert netlist.by_terminals(EXTRACTED, "sensor", "nfet_01v8", "VD2", "VNODE", "VS2", either_way=True) == ["X0", "X1"]


def test_missing_subckt_device_or_garbled_line_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.by_terminals(SCHEMATIC, "nosuch", "nfet_01v8", "VNODE", "VIN", "VSS")
    with pytest.raises(netlist.NetlistError):
        netlist.by_terminals(SCHEMATIC, "sensor", "pfet_01v8", "VNODE", "VIN", "VSS")
    with pytest.raises(netlist.NetlistError):
        netlist.devices("+ w=1\n.subckt sensor A\n.ends\n", "sensor")
    with pytest.raises(netlist.NetlistError):
        netlist.devices(".subckt sensor A\nXBAD\n.ends\n", "sensor")
