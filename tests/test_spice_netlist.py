# SPICE netlist writer tests
import json
import os

import pytest

from taiga import spice_netlist

LIBRARY = """\
* two cells
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD
+ VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""


def cell(kind, **pins):
    outputs = {"Y", "Q"}
    return {
        "type": kind,
        "port_directions": {pin: "output" if pin in outputs else "input" for pin in pins},
        "connections": {pin: [bit] for pin, bit in pins.items()},
    }


def design(cells):
    return {"modules": {
        "sg13g2_inv_1": {"attributes": {"blackbox": "00000000000000000000000000000001"},
                         "ports": {}, "cells": {}},
        "top": {
            "attributes": {"top": "00000000000000000000000000000001"},
            "ports": {
                "clk": {"direction": "input", "bits": [2]},
                "a": {"direction": "input", "bits": [3]},
                "b": {"direction": "input", "bits": [4]},
                "y": {"direction": "output", "bits": [5]},
            },
            "cells": cells,
            "netnames": {"state": {"hide_name": 0, "bits": [7]},
                         "$auto$1": {"hide_name": 1, "bits": [6]}},
        }}}


SMALL = {
    "u1": cell("sg13g2_nand2_1", A=3, B=4, Y=6),
    "u2": cell("sg13g2_dfrbpq_1", CLK=2, D=6, RESET_B="1", Q=7),
    "u3": cell("sg13g2_inv_1", A=7, Y=5),
}


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LIBRARY)
    return path


def run(tmp_path, library, netlist_text):
    source = tmp_path / "in.json"
    source.write_text(netlist_text)
    target = tmp_path / "out.spice"
    status = spice_netlist.main([str(source), str(target), "--cells", str(library)])
    return status, target


def test_small_netlist_gives_known_answer(tmp_path, library):
    status, target = run(tmp_path, library, json.dumps(design(SMALL)))
    assert status == 0
    body = [line for line in target.read_text().splitlines() if not line.startswith("*")]
    assert body == [
        ".subckt top VDD VSS clk a b y",
        "Xn6 n6 a b VDD VSS sg13g2_nand2_1",
        "Xstate state clk n6 VDD VDD VSS sg13g2_dfrbpq_1",
        "Xy y state VDD VSS sg13g2_inv_1",
        ".ends top",
    ]


def test_pin_order_follows_the_library_not_the_netlist(tmp_path):
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(LIBRARY.replace("sg13g2_nand2_1 Y A B VDD", "sg13g2_nand2_1 Y B A VDD"))
    status, target = run(tmp_path, swapped, json.dumps(design(SMALL)))
    assert status == 0
    assert "Xn6 n6 b a VDD VSS sg13g2_nand2_1" in target.read_text()


def test_pin_missing_from_the_library_fails(tmp_path):
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(LIBRARY.replace("sg13g2_nand2_1 Y A B VDD", "sg13g2_nand2_1 Y A1 B1 VDD"))
    status, target = run(tmp_path, renamed, json.dumps(design(SMALL)))
    assert status != 0
    assert not target.exists()


def test_unknown_cell_fails(tmp_path, library):
    cells = dict(SMALL, u4=cell("sg13g2_nor2_1", A=3, B=4, Y=8))
    status, target = run(tmp_path, library, json.dumps(design(cells)))
    assert status != 0
    assert not target.exists()


def test_unconnected_input_fails(tmp_path, library):
    cells = dict(SMALL, u1=cell("sg13g2_nand2_1", A=3, Y=6))
    status, _ = run(tmp_path, library, json.dumps(design(cells)))
    assert status != 0


def test_undriven_output_port_fails(tmp_path, library):
    cells = {name: value for name, value in SMALL.items() if name != "u3"}
    status, _ = run(tmp_path, library, json.dumps(design(cells)))
    assert status != 0


@pytest.mark.parametrize("text", ["", "{", '{"modules": {}}', '{"modules": [1, 2]}', "[]"])
def test_garbled_input_fails(tmp_path, library, text):
    status, target = run(tmp_path, library, text)
    assert status != 0
    assert not target.exists()


def test_missing_input_fails(tmp_path, library):
    status = spice_netlist.main([str(tmp_path / "none.json"), str(tmp_path / "out.spice"),
                                 "--cells", str(library)])
    assert status != 0


def test_command_line_exit_code(tmp_path, library):
    import subprocess
    import sys
    result = subprocess.run([sys.executable, "-m", "taiga.spice_netlist", str(tmp_path / "none.json"),
                             str(tmp_path / "out.spice"), "--cells", str(library)],
                            capture_output=True, text=True,
                            cwd=os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    assert result.returncode != 0
    assert "error" in result.stderr


def test_kit_library_flop_order():
    assert "PDK_ROOT" in os.environ, "PDK_ROOT must point at the kit"
    path = os.path.join(os.environ["PDK_ROOT"], spice_netlist.STDCELL_SPICE)
    ports = spice_netlist.read_subckt_ports(path)
    assert ports["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert ports["sg13g2_tiehi"] == ["L_HI", "VDD", "VSS"]
