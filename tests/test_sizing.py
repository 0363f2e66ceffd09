"""First sizing tests"""

import dataclasses

import pytest

from murqo import sizing, spec as specification
from conftest import ROOT, TABLE


@pytest.fixture(scope="module")
def sized():
    spec = specification.load(ROOT / "specs" / "qrxo.toml")
    return spec, sizing.size_core(spec, sizing.load_table(TABLE))


def test_swing_and_current_targets(sized):
    spec, result = sized
    assert result.figures["swing_mvpp"] == pytest.approx(spec.targets.swing_mvpp, rel=0.02)
    assert result.figures["current_ma"] <= spec.targets.current_ma


def test_mirror_is_whole_fingers(sized):
    _, result = sized
    assert result.core.tail.ng == result.figures["mirror_ratio"] * result.diode.ng
    assert result.core.tail.finger == result.diode.finger


def test_startup_margin_meets_target(sized):
    spec, result = sized
    assert result.figures["startup_margin"] >= spec.targets.startup_margin


@pytest.mark.xfail(strict=True, reason="known miss: the tail leaves saturation at the bottom of the ramp at slow, 1.08 V and -40 C")
def test_headroom_meets_target(sized):
    spec, result = sized
    assert result.figures["headroom_mv"] >= spec.targets.headroom_v * 1e3


def test_misses_are_recorded(sized):
    spec, result = sized
    easy = dataclasses.replace(spec, targets=dataclasses.replace(spec.targets, startup_margin=1.0, headroom_v=0.0))
    assert [miss.split()[0] for miss in result.figures["misses"]] == ["headroom"]
    relaxed = sizing.size_core(easy, sizing.load_table(TABLE))
    assert not any("start-up" in miss for miss in relaxed.figures["misses"])


@pytest.mark.parametrize("offset, missed", [(0.001, True), (-0.001, False)])
def test_headroom_rule_just_past_its_limit(sized, offset, missed):
    spec, result = sized
    target = result.figures["headroom_mv"] * 1e-3 + offset
    moved = dataclasses.replace(spec, targets=dataclasses.replace(spec.targets, headroom_v=target))
    misses = sizing.size_core(moved, sizing.load_table(TABLE)).figures["misses"]
    assert any("headroom" in miss for miss in misses) == missed


def test_core_outside_the_table_fails_as_sizing_error(sized):
    spec, _ = sized
    wide = dataclasses.replace(spec, targets=dataclasses.replace(spec.targets, swing_mvpp=1100.0))
    with pytest.raises(sizing.SizingError, match="exceeds"):
        sizing.size_core(wide, sizing.load_table(TABLE))


def test_reference_without_mirror_ratio_fails(sized):
    spec, _ = sized
    starved = dataclasses.replace(spec, targets=dataclasses.replace(spec.targets, current_ma=1.0, reference_ua=300.0))
    with pytest.raises(sizing.SizingError, match="mirror ratio"):
        sizing.size_core(starved, sizing.load_table(TABLE))
