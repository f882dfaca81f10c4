# Branch capacitance reader
from pathlib import Path

import pytest

from taiga import branches

CORE = Path(__file__).parent / "cases" / "branches_core.spice"


def lines():
    return branches.subcircuit(CORE.read_text(), "cp_core")


def test_continuation_lines_are_joined():
    print("reading the flat core")
    assert "X1 X1 PLA1 cap_cmim w=25.82u l=25.82u" in lines()


def test_each_branch_takes_its_own_capacitors():
    found = branches.branch_elements(lines(), "X1", "PLA1")
    assert [name for name, _, _ in found] == ["X0", "X1", "C0"]
    assert [top_first for _, top_first, _ in found] == [True, True, False]
    assert [name for name, _, _ in branches.branch_elements(lines(), "Y2", "PLB2")] == ["X5", "C2"]


def test_deck_drives_every_branch():
    text, names = branches.deck(Path("header.spice"), lines())
    assert names == ["t1a", "t1b", "t2a", "t2b"]
    assert "Xt1a_0 t1a 0 cap_cmim w=25.82u l=25.82u" in text
    assert "Ct1a_2 0 t1a 1.5f" in text
    assert "echo ct2b_pf = $&ct2b" in text


def test_missing_unit_is_an_error():
    broken = [line for line in lines() if not line.startswith("X4 ")]
    with pytest.raises(ValueError, match="no cap_cmim between X2 and PLA2"):
        branches.deck(Path("header.spice"), broken)


def test_missing_cell_is_an_error():
    with pytest.raises(ValueError, match="no subcircuit cp_core"):
        branches.subcircuit("* empty\n", "cp_core")


def test_drawn_units_count_an_open_top_plate():
    print("reading the units on each plate drive")
    opened = [line.replace("X1 X1 PLA1", "X1 net_53_6_c1 PLA1") if line.startswith("X1 ") else line for line in lines()]
    assert [name for name, _, _ in branches.drawn_elements(opened, "X1", "PLA1")] == ["X0", "X1"]
    assert [name for name, _, _ in branches.branch_elements(opened, "X1", "PLA1")] == ["X0", "C0"]
    text, _ = branches.deck(Path("header.spice"), opened, branches.drawn_elements)
    assert "Xt1a_1 t1a 0 cap_cmim w=25.82u l=25.82u" in text
    assert "Ct1a" not in text


def test_drawn_units_take_the_bottom_plate_in_either_order():
    swapped = ["X9 PLB2 Y2 cap_cmim w=25.82u l=25.82u" if line.startswith("X5 ") else line for line in lines()]
    assert branches.drawn_elements(swapped, "Y2", "PLB2") == [("X9", False, ["cap_cmim", "w=25.82u", "l=25.82u"])]
    with pytest.raises(ValueError, match="no cap_cmim on PLA2"):
        branches.drawn_elements([line for line in lines() if not line.startswith("X4 ")], "X2", "PLA2")
