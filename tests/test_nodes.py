# Node lists for the highest-node watch
import pytest

from taiga import nodes

CELL = """
.subckt inner A B
XM1 A G N1 B sg13_hv_pmos w=1u l=0.4u
C1 N1 B 1p
R1 G
+ A 1k
.ends
"""

TOP = """
.subckt top VDD VSS OUT
xcell VDD net7 inner
c2 net7 VSS 1f
.ends top
"""

BENCH = """
title
vsup vdd 0 1.2
xdut vdd 0 vout top
"""


def test_every_node_of_the_cell_once_in_bench_names():
    print("listing the nodes of a small cell")
    found = nodes.probes(CELL, TOP, BENCH, ["inner"], top="top")
    assert found == ["vdd", "xdut.net7", "xdut.xcell.g", "xdut.xcell.n1"]


def test_ground_is_left_out():
    found = nodes.probes(CELL, TOP.replace("xcell VDD net7", "xcell VDD VSS"), BENCH, ["inner"], top="top")
    assert "0" not in found and found[0] == "vdd"


def test_missing_cell_fails():
    with pytest.raises(nodes.NetlistError):
        nodes.probes(CELL, TOP, BENCH, ["other"], top="top")


def test_port_count_mismatch_fails():
    with pytest.raises(nodes.NetlistError):
        nodes.probes(CELL, TOP.replace("xcell VDD net7 inner", "xcell VDD inner"), BENCH, ["inner"], top="top")


def test_unknown_device_kind_fails():
    with pytest.raises(nodes.NetlistError):
        nodes.cell_nets(CELL.replace("C1 N1 B 1p", "Q1 N1 B A npn"), "inner")


def test_block_prints_the_highest_and_counts_every_node():
    lines = nodes.highest_node_block(["a", "xdut.b"])
    assert ".save v(a)" in lines and ".save v(xdut.b)" in lines
    assert sum(line == "let watched = watched + 1" for line in lines) == 2
    assert any(line.startswith('echo "vmax_v = ') for line in lines)


def test_empty_or_garbled_node_list_fails():
    with pytest.raises(nodes.NetlistError):
        nodes.highest_node_block([])
    with pytest.raises(nodes.NetlistError):
        nodes.highest_node_block(["v(a)"])
