"""Known answers of the gate netlist writer on small yosys designs."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import seq_spice  # noqa: E402

ORDERS = {"sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]}


def design(ports, cells=None):
    return {"modules": {"top": {"ports": ports, "netnames": {}, "cells": cells or {}}}}


def port(direction, *bits):
    return {"direction": direction, "bits": list(bits)}


def test_a_cell_gets_its_nets_and_supplies():
    text = seq_spice.write_netlist(design(
        {"A": port("input", 2), "Y": port("output", 3)},
        {"u": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": [3]}}}), "top", ORDERS, "test")
    assert ".subckt top VDD VSS A Y" in text
    assert "Xu A VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1" in text


@pytest.mark.parametrize("order", [("TRIM", "TSEL"), ("TSEL", "TRIM")])
def test_a_feedthrough_is_joined_by_a_zero_volt_source_in_either_order(order):
    first, second = order
    text = seq_spice.write_netlist(design({first: port("input", 5), second: port("output", 5)}), "top", ORDERS,
                                   "test")
    assert f".subckt top VDD VSS {first} {second}" in text
    assert f"V{second} {second} {first} 0" in text
    assert text.count("\nV") == 1


def test_a_port_on_a_constant_fails():
    with pytest.raises(SystemExit):
        seq_spice.write_netlist(design({"Y": port("output", "0")}), "top", ORDERS, "test")


def test_an_unknown_cell_fails():
    with pytest.raises(SystemExit):
        seq_spice.write_netlist(design({"A": port("input", 2)},
                                       {"u": {"type": "nokit_inv", "connections": {"A": [2]}}}), "top", ORDERS, "test")
