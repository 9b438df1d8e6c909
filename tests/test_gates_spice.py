import json

import pytest

from bench.gates_spice import NetlistError, cell_ports, main, write_subckt

CELLS = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""


def netlist(connections):
    return {"modules": {
        "top": {"ports": {"a": {"direction": "input", "bits": [2]},
                          "y": {"direction": "output", "bits": [3, 4]}},
                "cells": {"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": connections},
                          "u2": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [4]}}}},
        "sky130_fd_sc_hd__conb_1": {"ports": {"HI": {"direction": "output", "bits": [2]},
                                              "LO": {"direction": "output", "bits": [3]}}}}}


def test_pins_follow_the_kit_order():
    text = write_subckt(netlist({"A": [2], "Y": [3]}), cell_ports(CELLS), "top", "gates")
    lines = text.splitlines()
    assert lines[0] == ".subckt gates vpwr vgnd a y0 y1"
    assert lines[1] == "x0 a vgnd vgnd vpwr vpwr y0 sky130_fd_sc_hd__inv_1"
    assert lines[2] == "x1 vgnd vgnd vpwr vpwr y1 nc1_lo sky130_fd_sc_hd__conb_1"


def test_an_open_input_fails():
    with pytest.raises(NetlistError, match="pin A"):
        write_subckt(netlist({"Y": [3]}), cell_ports(CELLS), "top", "gates")


def test_an_unknown_cell_fails():
    with pytest.raises(NetlistError, match="not in the kit"):
        write_subckt(netlist({"A": [2], "Y": [3]}), cell_ports(CELLS.replace("inv_1", "inv_2")), "top", "gates")


def test_garbled_json_fails(tmp_path):
    (tmp_path / "n.json").write_text("{not json")
    (tmp_path / "c.spice").write_text(CELLS)
    assert main([str(tmp_path / "n.json"), str(tmp_path / "c.spice"), "--top", "top",
                 "--name", "g", "--out", str(tmp_path / "o.sp")]) == 1


def test_file_round_trip(tmp_path):
    (tmp_path / "n.json").write_text(json.dumps(netlist({"A": [2], "Y": [3]})))
    (tmp_path / "c.spice").write_text(CELLS)
    assert main([str(tmp_path / "n.json"), str(tmp_path / "c.spice"), "--top", "top",
                 "--name", "g", "--out", str(tmp_path / "o.sp")]) == 0
    assert (tmp_path / "o.sp").read_text().startswith(".subckt g vpwr vgnd a y0 y1")
