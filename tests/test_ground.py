"""Tests of the count of a net's pieces in an extracted netlist"""

from collections import Counter
from pathlib import Path

import pytest

from murqo import ground
from murqo.ground import GroundError, count, kind, main

CASES = Path(__file__).parent / "cases" / "ground"


def test_small_cell_holds_what_its_header_says():
    pieces = count(CASES / "small.spice")
    assert (pieces.cell, pieces.resistors, pieces.nodes, pieces.terminals, pieces.port) == ("small", 6, 2, 5, True)
    assert pieces.pins == Counter({"sg13_lv_nmos source": 2, "sg13_lv_nmos body": 1, "rppd end": 1, "rppd body": 1})
    assert pieces.ends == Counter({("node", "terminal"): 3, ("node", "port"): 1, ("terminal", "terminal"): 1,
                                   ("node", "node"): 1})


def test_other_net_of_the_same_cell():
    pieces = count(CASES / "small.spice", "A")
    assert (pieces.resistors, pieces.nodes, pieces.terminals) == (1, 0, 4)
    assert pieces.ends == Counter({("terminal", "terminal"): 1})


def test_a_resistor_counts_alike_in_both_orders(tmp_path):
    text = (CASES / "small.spice").read_text()
    swapped = text.replace("Rw2 VSS__label0xt1 VSS__label0xn1 1", "Rw2 VSS__label0xn1 VSS__label0xt1 1")
    assert swapped != text
    (tmp_path / "swapped.spice").write_text(swapped)
    assert count(tmp_path / "swapped.spice").ends == count(CASES / "small.spice").ends


@pytest.mark.parametrize("node, net, expected", [
    ("VSS", "VSS", "port"),
    ("VSS__label0xn12", "VSS", "node"),
    ("VSS__a_4442_46623t2", "VSS", "terminal"),
    ("VSSX__label0xn1", "VSS", None),
    ("VSS__label0xq1", "VSS", None),
    ("IP__label5xt3", "VSS", None),
])
def test_kind_of_a_node(node, net, expected):
    assert kind(node, net) == expected


@pytest.mark.parametrize("case, message", [
    ("missing.spice", "no netlist"),
    ("none.spice", "no subcircuit"),
    ("open.spice", "no .ends"),
    ("two.spice", "a second subcircuit"),
    ("short_resistor.spice", "without two nodes"),
    ("unknown_device.spice", "does not know: sg13_hv_nmos"),
    ("unknown_line.spice", "does not read"),
])
def test_a_netlist_that_cannot_be_counted_fails(case, message):
    with pytest.raises(GroundError, match=message):
        count(CASES / case)


def test_command_prints_each_cell(capsys):
    assert main([str(CASES / "small.spice")]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[0] == "small: 6 resistors of VSS, 2 nodes, 5 device terminals"
    assert "  2 terminals of sg13_lv_nmos source" in out


def test_command_fails_on_a_bad_netlist(capsys):
    assert main([str(CASES / "small.spice"), str(CASES / "open.spice")]) == 1
    captured = capsys.readouterr()
    assert "no .ends" in captured.err
    assert captured.out == ""


def test_every_pin_list_names_the_models_of_the_cells():
    assert set(ground.PINS) == {"sg13_lv_nmos", "rppd", "cap_cmim"}
