"""Synthesised logic as a transistor netlist"""

import json
from pathlib import Path

import pytest

from scripts import netlist_spice
from scripts.netlist_spice import NetlistError

CASE = json.loads((Path(__file__).parent / "cases" / "two_gates.json").read_text())
KIT = """
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
"""


def test_pins_follow_the_kit_port_order():
    text = netlist_spice.convert(CASE, "pair", netlist_spice.kit_ports(KIT))
    lines = text.splitlines()
    assert lines[0] == ".subckt pair a b y VDD VSS"
    assert "xg1 abc_12_middle a b VDD VSS sg13g2_nand2_1" in lines
    assert "xg2 y abc_12_middle VDD VSS sg13g2_inv_1" in lines
    assert lines[-1] == ".ends pair"


def test_unknown_cell_fails():
    with pytest.raises(NetlistError):
        netlist_spice.convert(CASE, "pair", netlist_spice.kit_ports(KIT.replace("sg13g2_inv_1", "sg13g2_inv_2")))


def test_constant_pin_fails():
    broken = json.loads(json.dumps(CASE))
    broken["modules"]["pair"]["cells"]["g1"]["connections"]["B"] = ["0"]
    with pytest.raises(NetlistError):
        netlist_spice.convert(broken, "pair", netlist_spice.kit_ports(KIT))


def test_missing_top_or_empty_kit_fails():
    with pytest.raises(NetlistError):
        netlist_spice.convert(CASE, "other", netlist_spice.kit_ports(KIT))
    with pytest.raises(NetlistError):
        netlist_spice.kit_ports("* nothing here\n")
