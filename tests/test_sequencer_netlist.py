"""Gate-level SPICE writer for the sequencer"""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("json_to_spice", ROOT / "synth" / "json_to_spice.py")
json_to_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(json_to_spice)

KIT = """* kit
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND
+ VNB VPB VPWR Y
.ends
.subckt other_cell A Y
.ends
"""


def module(cells, ports=None):
    ports = ports or {
        "IN": {"direction": "input", "bits": [2]},
        "OUT": {"direction": "output", "bits": [3]},
    }
    return {"modules": {"top": {"ports": ports, "cells": cells, "netnames": {"mid": {"hide_name": 0, "bits": [4]}}}}}


def inverter(name, a, y):
    return {name: {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [a], "Y": [y]}}}


def test_pin_order_and_supplies():
    kit = json_to_spice.read_kit_pins(KIT, "sky130_fd_sc_hd__")
    assert kit["sky130_fd_sc_hd__nand2_1"] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    cells = inverter("cell_0", 2, 4)
    cells["cell_1"] = {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [4], "B": [2], "Y": [3]}}
    lines = json_to_spice.convert(module(cells), kit, "top", ["IN", "OUT"])
    assert lines == [
        ".subckt top IN OUT VDD VSS",
        "Xcell_0 IN VSS VSS VDD VDD mid sky130_fd_sc_hd__inv_1",
        "Xcell_1 mid IN VSS VSS VDD VDD OUT sky130_fd_sc_hd__nand2_1",
        ".ends top",
    ]


def test_port_order_follows_argument():
    kit = json_to_spice.read_kit_pins(KIT, "sky130_fd_sc_hd__")
    lines = json_to_spice.convert(module(inverter("cell_0", 2, 3)), kit, "top", ["OUT", "IN"])
    assert lines[0] == ".subckt top OUT IN VDD VSS"


def test_constants_tie_to_supplies():
    kit = json_to_spice.read_kit_pins(KIT, "sky130_fd_sc_hd__")
    cells = {"cell_0": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": ["1"], "B": ["0"], "Y": [3]}}}
    lines = json_to_spice.convert(module(cells), kit, "top", ["IN", "OUT"])
    assert lines[1] == "Xcell_0 VDD VSS VSS VSS VDD VDD OUT sky130_fd_sc_hd__nand2_1"


@pytest.mark.parametrize(
    "cells, ports, message",
    [
        (inverter("cell_0", 2, 3), {"IN": {"bits": [2]}, "OUT": {"bits": [2]}}, "share one net"),
        ({"cell_0": {"type": "other_cell", "connections": {"A": [2], "Y": [3]}}}, None, "not a kit cell"),
        ({"cell_0": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2]}}}, None, "not connected"),
        ({"cell_0": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": ["x"], "Y": [3]}}}, None, "unknown bit"),
        (inverter("cell_0", 2, 3), {"IN": {"bits": [2]}, "OUT": {"bits": ["0"]}}, "tied to constant"),
    ],
)
def test_bad_netlists_fail(cells, ports, message):
    kit = json_to_spice.read_kit_pins(KIT, "sky130_fd_sc_hd__")
    with pytest.raises(json_to_spice.NetlistError, match=message):
        json_to_spice.convert(module(cells, ports), kit, "top", ["IN", "OUT"])


def test_missing_port_fails():
    kit = json_to_spice.read_kit_pins(KIT, "sky130_fd_sc_hd__")
    with pytest.raises(json_to_spice.NetlistError, match="not in the synthesised module"):
        json_to_spice.convert(module(inverter("cell_0", 2, 3)), kit, "top", ["IN", "OUT", "EXTRA"])


def test_kit_without_cells_fails():
    with pytest.raises(json_to_spice.NetlistError):
        json_to_spice.read_kit_pins("* empty\n", "sky130_fd_sc_hd__")


def test_main_fails_on_garbled_or_missing_input(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    output = tmp_path / "out.spice"
    args = [str(kit), str(output), "--top", "top", "--ports", "IN,OUT"]
    assert json_to_spice.main([str(garbled)] + args) == 1
    assert json_to_spice.main([str(tmp_path / "absent.json")] + args) == 1
    assert not output.exists()


def test_main_writes_one_subcircuit(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    netlist = tmp_path / "top.json"
    netlist.write_text(json.dumps(module(inverter("cell_0", 2, 3))))
    output = tmp_path / "out.spice"
    assert json_to_spice.main([str(netlist), str(kit), str(output), "--top", "top", "--ports", "IN,OUT"]) == 0
    text = output.read_text()
    assert text.count(".subckt") == 1
    assert "Xcell_0 IN VSS VSS VDD VDD OUT sky130_fd_sc_hd__inv_1" in text
