"""LO drive study tests"""

import pytest

from murqo import drive
from murqo.drive import DriveError

FIGURES = {"ilo_ua": 68.5, "if_level_v": 0.0, "lo_ghz": 2.44, "lo_loaded_mvpp": 530.1}
PLAN = {"bits": [{"B0": 1, "B1": 0, "B2": 1, "K0": 0, "K1": 1}], "reference_a": 300e-6}
START = {"ip": "{vdd-0.1}", "in": "{vdd-0.5}", "qp": "{vdd-0.48}", "qn": "{vdd-0.07}", "isp": "0.37"}


@pytest.mark.parametrize("value, expected", [(0.2, 0.2), ("{vdd-0.1}", 0.1), ("{vdd-0.48}", 0.48)])
def test_drop_below_vdd(value, expected):
    assert drive.drop(value) == pytest.approx(expected)


@pytest.mark.parametrize("value", ["{vdd+0.1}", "0.4", "{vdd-x}", True])
def test_garbled_start_fails(value):
    with pytest.raises(DriveError):
        drive.drop(value)


def test_direct_gates_start_on_their_outputs_step():
    found = drive.gate_starts("direct", START, 0.5, 0.8, 0.3)
    assert found["GIP"] == pytest.approx(0.5 + 0.8 * (0.3 - 0.1))
    assert found["GIN"] == pytest.approx(0.5 + 0.8 * (0.3 - 0.5))
    assert found["GQN"] == pytest.approx(0.5 + 0.8 * (0.3 - 0.07))


def test_buffered_gates_start_at_vlo():
    assert set(drive.gate_starts("buffer", START, 0.5, 0.8, 0.3).values()) == {0.5}


def test_narrowest_buffer_that_reaches_the_ratio():
    tried = {6.0: {"ratio": 112.0}, 2.0: {"ratio": 7.5}, 4.0: {"ratio": 39.5}, 8.0: {"ratio": 213.0}}
    assert drive.choose_buffer(tried, 39.0) == 4.0
    assert drive.choose_buffer(dict(reversed(list(tried.items()))), 39.0) == 4.0


def test_just_under_the_ratio_takes_the_next_width():
    tried = {2.0: {"ratio": 38.99}, 4.0: {"ratio": 39.0}}
    assert drive.choose_buffer(tried, 39.0) == 4.0


def test_no_buffer_reaches_the_ratio():
    tried = {2.0: {"ratio": 7.5}, 4.0: {"f_ghz": 0.0}}
    assert drive.choose_buffer(tried, 39.0) == 4.0


def test_buffer_cell_has_a_pmos_twice_the_nmos():
    text = drive.buffer_cell(6.0)
    assert ".subckt lo_buffer IN OUT VDD VSS" in text
    assert "XMN OUT X VSS VSS sg13_lv_nmos w=6u l=0.13u ng=6" in text
    assert "XMP OUT X VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6" in text
    assert "XR OUT X VSS rppd w=0.5u l=40u b=0 ps=0.18u" in text


@pytest.mark.parametrize("option, buffered", [("direct", False), ("buffer", True)])
def test_deck_drives_the_mixer(option, buffered):
    gates = {"GIP": 0.5, "GIN": 0.51, "GQP": 0.52, "GQN": 0.53}
    text = drive.deck(PLAN, 0, "header.spice", "cells.spice", option, FIGURES, START, gates)
    assert ("xbufip ip loip vdd 0 lo_buffer" in text) == buffered
    mixer = "xmix rf ifip ifin ifqp ifqn " + ("loip loin loqp loqn" if buffered else "ip in qp qn") + " ilo 0 qmixer"
    assert mixer in text
    assert "v(xmix.gqn)=0.530000" in text
    assert "iilo 0 ilo 6.85e-05" in text


# the replica current for a weaker swing

@pytest.fixture(scope="module")
def model():
    from murqo import mixer, sizing, spec as specification
    from conftest import ROOT, TABLE
    spec = specification.load(ROOT / "specs" / "qrxo.toml")
    swings = mixer.read_swing_table(ROOT / mixer.SWING_TABLE, spec.grid("frequency"))
    return mixer.Model(spec, sizing.load_table(TABLE), swings), mixer.size(spec, sizing.load_table(TABLE), swings)


def least(model, block, current, scale):
    from murqo import mixer
    scaled = mixer.Model(model.spec, model.table, {key: value * scale for key, value in model.swings.items()})
    return min(gate.ratio for gate in scaled.gates(block.switch, block.coupling, block.replica, current))


def test_rebias_keeps_the_sized_current_where_the_ratio_holds(model):
    hand, sized = model
    assert drive.rebias(hand, sized.block, 1.0, 30.0, sized.ilo_a) == sized.ilo_a


def test_rebias_lowers_the_current_for_a_weaker_swing(model):
    hand, sized = model
    current = drive.rebias(hand, sized.block, 0.85, 39.0, sized.ilo_a)
    assert current < sized.ilo_a
    assert least(hand, sized.block, current, 0.85) == pytest.approx(39.0, rel=1e-3)
    assert least(hand, sized.block, current * 1.05, 0.85) < 39.0


def test_rebias_out_of_reach_fails(model):
    hand, sized = model
    with pytest.raises(DriveError, match="tenth"):
        drive.rebias(hand, sized.block, 0.2, 39.0, sized.ilo_a)
