"""Mixer sizing tests"""

import dataclasses
import math
from pathlib import Path

import pytest

from murqo import mixer, sizing, spec as specification
from murqo.blocks import QuadMixer
from murqo.mixer import MixerError
from conftest import ROOT, TABLE

CASES = Path(__file__).parent / "cases" / "mixer"
SPEC = specification.load(ROOT / "specs" / "qrxo.toml")
GRID = SPEC.grid("frequency")


@pytest.fixture(scope="module")
def table():
    return sizing.load_table(TABLE)


@pytest.fixture(scope="module")
def swings():
    return mixer.read_swing_table(ROOT / mixer.SWING_TABLE, GRID)


@pytest.fixture(scope="module")
def sized(table, swings):
    print("mixer: sizing from specs/qrxo.toml and the committed swing table", flush=True)
    return mixer.size(SPEC, table, swings)


# the swing table

def test_swing_rows_are_read_from_a_signoff():
    found = mixer.swing_rows(CASES / "values.csv")
    assert found == {("tt", 1.2, 27.0): pytest.approx(0.9824), ("slow", 1.08, 125.0): pytest.approx(0.6058)}


@pytest.mark.parametrize("name, words", [("values_garbled.csv", "row 3"), ("values_repeated.csv", "repeats"),
                                         ("values_negative.csv", "not a positive"), ("values_none.csv", "no output_swing"),
                                         ("missing.csv", "no such file")])
def test_bad_signoff_values_fail(name, words):
    with pytest.raises(MixerError, match=words):
        mixer.swing_rows(CASES / name)


def test_swing_table_round_trip(tmp_path, swings):
    path = tmp_path / "swing.csv"
    mixer.write_swing_table(path, swings, "a test")
    assert mixer.read_swing_table(path, GRID) == pytest.approx(swings, abs=1e-4)


def test_swing_table_without_a_condition_fails(tmp_path, swings):
    path = tmp_path / "swing.csv"
    mixer.write_swing_table(path, {key: value for key, value in swings.items() if key != ("slow", 1.08, 125.0)}, "a test")
    with pytest.raises(MixerError, match="no swing at slow, 1.08 V, 125 C"):
        mixer.read_swing_table(path, GRID)


@pytest.mark.parametrize("row, words", [("tt,1.2,27,0", "not a positive"), ("tt,1.2,27", "is not a corner"),
                                        ("tt,1.2,27,abc", "is not a corner")])
def test_garbled_swing_table_fails(tmp_path, row, words):
    path = tmp_path / "swing.csv"
    path.write_text("corner,vdd,temp,swing_mvpp\n" + row + "\n")
    with pytest.raises(MixerError, match=words):
        mixer.read_swing_table(path, GRID)


def test_swing_table_header_is_checked(tmp_path):
    path = tmp_path / "swing.csv"
    path.write_text("corner,vdd,swing_mvpp\n")
    with pytest.raises(MixerError, match="header"):
        mixer.read_swing_table(path, GRID)


# the hand model

def test_bias_loss_at_one_percent():
    # 1 - x / sqrt(1 + x^2) is 1 % at x = 7.02
    frequency, capacitance = 2.44e9, 300e-15
    resistance = 7.02 / (2 * math.pi * frequency * capacitance)
    assert mixer.bias_loss(resistance, capacitance, frequency) == pytest.approx(0.01, rel=0.01)
    assert mixer.bias_loss(0.9 * resistance, capacitance, frequency) > 0.01


def test_on_resistance_lies_below_off_resistance(table, swings, sized):
    model = mixer.Model(SPEC, table, swings)
    block = sized.block
    point = GRID[0]
    gate = model.gate(point, block.switch, block.coupling, block.replica, sized.ilo_a)
    assert gate.high_v > gate.vlo_v > gate.low_v
    assert gate.on_ohm == model.resistance(point, block.switch, gate.high_v)
    assert gate.on_ohm < gate.off_ohm


def test_divider_by_hand(table, swings, sized):
    model = mixer.Model(SPEC, table, swings)
    block = sized.block
    point = GRID[0]
    gate = model.gate(point, block.switch, block.coupling, block.replica, sized.ilo_a)
    other = gate.gate_f + SPEC.mixer.gate_wiring_ff * 1e-15 + block.coupling.bottom_plate()
    assert gate.divider == pytest.approx(gate.coupling_f / (gate.coupling_f + other))
    assert gate.swing_v == pytest.approx(gate.divider * swings[mixer.condition_key(point)] * SPEC.mixer.loaded_swing / 2)


def test_bottom_plate_by_hand():
    # a 10 um capacitor has an 11.2 um Metal5 plate
    capacitor = mixer.CapCmim("c", 10.0, 10.0)
    assert capacitor.bottom_plate() == pytest.approx(7.136e-18 * 11.2 ** 2 + 27.527e-18 * 4 * 11.2)


# sizing

def test_sizing_meets_its_constraints(sized):
    figures = sized.figures
    assert isinstance(sized.block, QuadMixer)
    assert figures["misses"] == []
    assert figures["least_ratio"] >= SPEC.row("switch_ratio").low * SPEC.mixer.ratio_guard
    assert figures["largest_load_ff"] <= SPEC.core.output_load_ff
    assert figures["bias_tau_ns"] <= SPEC.mixer.settle_ns
    assert figures["bias_loss_pct"] <= 100 * SPEC.mixer.loss_max
    assert sized.block.coupling.w <= SPEC.mixer.coupling_max_um


def test_sizing_reports_the_least_ratio_and_the_worst_on_resistance(sized):
    gates = sized.figures["gates"]
    assert sized.figures["least_ratio"] == min(gate["ratio"] for gate in gates)
    assert sized.figures["worst_on_ohm"] == max(gate["on_ohm"] for gate in gates)
    weakest = min(gates, key=lambda gate: gate["ratio"])
    assert sized.figures["least_ratio_at"] == [weakest["corner"], weakest["vdd"], weakest["temp"]]


def test_bias_resistor_sits_just_inside_its_time_constant(table, swings, sized):
    model = mixer.Model(SPEC, table, swings)
    block = sized.block
    longer = dataclasses.replace(block.bias, l=round(block.bias.l + 0.05, 3))
    worst = max(longer.resistance(point.res, point.temp) * model.gate_capacitance(point, block.switch, block.coupling)
                for point in model.grid)
    assert worst > SPEC.mixer.settle_ns * 1e-9


def test_weaker_swing_needs_a_lower_gate_level(table, swings, sized):
    weaker = {key: 0.8 * value for key, value in swings.items()}
    again = mixer.size(SPEC, table, weaker)
    assert again.figures["worst_on_ohm"] > sized.figures["worst_on_ohm"]
    assert again.figures["least_ratio"] >= SPEC.row("switch_ratio").low * SPEC.mixer.ratio_guard


def test_swing_below_reach_is_a_miss(table, swings):
    tiny = {key: 0.05 for key in swings}
    try:
        result = mixer.size(SPEC, table, tiny)
    except MixerError as error:
        print(f"mixer: no sizing at 50 mV ({error})")
    else:
        assert any("switch ratio" in miss for miss in result.figures["misses"])
