# ============================================================================
# test_logic_spice.py    gate-level netlist writer of the logic
# ============================================================================

import copy
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_spice", ROOT / "scripts" / "logic_spice.py")
logic_spice = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_spice)

KIT = """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
* no device
.ends
.subckt sky130_fd_sc_hd__decap_3 VGND VNB VPB
+ VPWR
X0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=870000u l=590000u
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB
+ VPWR Q
X0 Q CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
"""


def design():
    """The logic's ports, with one flop on T[1] and one inverter driving CODE[0]."""
    bit = iter(range(2, 1000))
    ports = {
        "CLK": ["input", 1, 0], "RST_N": ["input", 1, 0], "CAL_START": ["input", 1, 0],
        "T": ["input", 32, 1], "CODE": ["output", 5, 0], "OVER": ["output", 1, 0],
        "TRIM": ["output", 6, 0], "CAL": ["output", 1, 0], "CAL_DONE": ["output", 1, 0],
    }
    module = {"ports": {}, "cells": {}}
    for name, (direction, width, offset) in ports.items():
        module["ports"][name] = {"direction": direction, "bits": [next(bit) for _ in range(width)], "offset": offset}
    clock = module["ports"]["CLK"]["bits"][0]
    reset = module["ports"]["RST_N"]["bits"][0]
    tap1 = module["ports"]["T"]["bits"][0]
    code0 = module["ports"]["CODE"]["bits"][0]
    module["cells"]["flop"] = {"type": "sky130_fd_sc_hd__dfrtp_1",
                               "connections": {"CLK": [clock], "D": [tap1], "RESET_B": [reset], "Q": [900]}}
    module["cells"]["inverter"] = {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [900], "Y": [code0]}}
    return {"modules": {"bucvtc_control": module}}


def test_cells_follow_the_kit_port_order():
    text = logic_spice.netlist(design(), "bucvtc_control", logic_spice.kit_ports(KIT))
    lines = text.split("\n")
    assert lines[0] == ".subckt bucvtc_control " + " ".join(logic_spice.PORTS)
    assert "X0 CLK T1 RST_N VSS VSS VDD VDD n900 sky130_fd_sc_hd__dfrtp_1" in lines
    assert "X1 n900 VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__inv_1" in lines
    assert lines[-2] == ".ends bucvtc_control"


def test_port_order_matches_the_cosimulated_logic():
    wrapper = (ROOT / "benches" / "control_cosim.spice").read_text()
    header = wrapper[wrapper.index(".subckt control"):].split("\n* ")[0]
    ports = header.replace("\n+", " ").split()[2:]
    assert [port.upper() for port in ports] == logic_spice.PORTS


def test_constants_tie_to_the_rails():
    changed = design()
    changed["modules"]["bucvtc_control"]["cells"]["inverter"]["connections"]["A"] = ["1"]
    text = logic_spice.netlist(changed, "bucvtc_control", logic_spice.kit_ports(KIT))
    assert "X1 VDD VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__inv_1" in text


def test_empty_cells_are_left_out():
    changed = design()
    cells = changed["modules"]["bucvtc_control"]["cells"]
    cells["fill"] = {"type": "sky130_fd_sc_hd__fill_1", "connections": {}}
    cells["tap"] = {"type": "sky130_fd_sc_hd__tapvpwrvgnd_1", "connections": {}}
    cells["decap"] = {"type": "sky130_fd_sc_hd__decap_3", "connections": {}}
    empty = logic_spice.empty_cells(KIT)
    assert empty == {"sky130_fd_sc_hd__fill_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"}
    text = logic_spice.netlist(changed, "bucvtc_control", logic_spice.kit_ports(KIT), empty)
    assert "X0 VSS VSS VDD VDD sky130_fd_sc_hd__decap_3" in text
    assert "fill_1" not in text and "tapvpwrvgnd_1" not in text
    assert len([line for line in text.split("\n") if line.startswith("X")]) == 3


def test_empty_cells_of_the_kit():
    kit = logic_spice.KIT_CELLS
    if not kit.exists():
        pytest.fail(f"the kit's cell netlist {kit} is missing")
    empty = logic_spice.empty_cells(kit.read_text())
    assert {"sky130_fd_sc_hd__fill_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"} <= empty
    assert not {"sky130_fd_sc_hd__decap_3", "sky130_fd_sc_hd__diode_2", "sky130_fd_sc_hd__conb_1",
                "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dlygate4sd3_1"} & empty


def test_open_outputs_get_nets_of_their_own():
    changed = design()
    changed["modules"]["sky130_fd_sc_hd__inv_1"] = {
        "ports": {"A": {"direction": "input", "bits": [2]}, "Y": {"direction": "output", "bits": [3]}}}
    cells = changed["modules"]["bucvtc_control"]["cells"]
    cells["load"] = {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [900]}}
    cells["other"] = {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [900]}}
    text = logic_spice.netlist(changed, "bucvtc_control", logic_spice.kit_ports(KIT))
    assert "X2 n900 VSS VSS VDD VDD open2_Y sky130_fd_sc_hd__inv_1" in text
    assert "X3 n900 VSS VSS VDD VDD open3_Y sky130_fd_sc_hd__inv_1" in text

    cells["load"]["connections"] = {"Y": [901]}
    with pytest.raises(ValueError, match="pin A of cell load"):
        logic_spice.netlist(changed, "bucvtc_control", logic_spice.kit_ports(KIT))


def broken(change):
    changed = copy.deepcopy(design())
    change(changed["modules"]["bucvtc_control"])
    return changed


@pytest.mark.parametrize("changed, message", [
    (broken(lambda module: module["cells"]["inverter"].update(type="sky130_fd_sc_hd__nokit_1")), "does not hold"),
    (broken(lambda module: module["cells"]["flop"]["connections"].pop("D")), "pin D"),
    (broken(lambda module: module["cells"]["inverter"]["connections"].update(A=["x"])), "undefined"),
    (broken(lambda module: module["ports"].pop("CAL_DONE")), "missing \\['CAL_DONE'\\]"),
    (broken(lambda module: module["ports"]["OVER"].update(bits=["0"])), "constant"),
    ({"modules": {}}, "no module"),
])
def test_bad_designs_fail(changed, message):
    with pytest.raises(ValueError, match=message):
        logic_spice.netlist(changed, "bucvtc_control", logic_spice.kit_ports(KIT))


def test_kit_without_cells_fails():
    with pytest.raises(ValueError, match="no .subckt"):
        logic_spice.kit_ports("* empty\n")
