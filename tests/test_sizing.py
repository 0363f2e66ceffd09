"""First sizing tests"""

import dataclasses

import pytest

from murqo import sizing, spec as specification
from murqo.spec import Targets
from conftest import ROOT, TABLE

TARGETS = Targets(current_ma=10.0, swing_mvpp=1000.0, startup_margin=1.5, headroom_v=0.05, reference_ua=300.0)


@pytest.fixture(scope="module")
def sized():
    spec = specification.load(ROOT / "specs" / "qrxo.toml")
    print("sizing: the core from specs/qrxo.toml", flush=True)
    return spec, sizing.size_core(spec, sizing.load_table(TABLE))


def entry(fingers, startup, headroom_mv):
    return {"switch_fingers": fingers, "startup_margin": startup, "headroom_mv": headroom_mv}


# the sized core

def test_swing_and_current_targets(sized):
    spec, result = sized
    assert result.figures["swing_mvpp"] == pytest.approx(spec.targets.swing_mvpp, rel=0.02)
    assert result.figures["current_ma"] <= spec.targets.current_ma


def test_mirror_is_whole_fingers(sized):
    _, result = sized
    assert result.core.tail.ng == result.figures["mirror_ratio"] * result.diode.ng
    assert result.core.tail.finger == result.diode.finger


def test_real_mirror_carries_less_than_its_ratio(sized):
    _, result = sized
    assert 0.7 * result.i0 < result.figures["i0_typical_ma"] * 1e-3 < result.i0


@pytest.mark.xfail(strict=True, reason="known miss: the hand start-up margin at fast_hot with the mixer load "
                                       "peaks at 1.16, under the target of 1.5")
def test_startup_margin_meets_target(sized):
    spec, result = sized
    assert result.figures["startup_margin"] >= spec.targets.startup_margin


@pytest.mark.xfail(strict=True, reason="known miss: the tail leaves saturation at the bottom of the ramp at slow, 1.08 V and -40 C")
def test_headroom_meets_target(sized):
    spec, result = sized
    assert result.figures["headroom_mv"] >= spec.targets.headroom_v * 1e3


def test_chosen_width_is_one_searched(sized):
    spec, result = sized
    chosen, misses = sizing.choose(spec.targets, result.searched, result.figures["startup_corner"],
                                   result.figures["headroom_corner"])
    assert chosen["switch_fingers"] == result.core.switch.ng
    assert misses == result.figures["misses"]


# the choice of width

@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_best_startup_when_none_meets(order):
    searched = [entry(16, 1.2, -100.0), entry(18, 1.4, -90.0), entry(20, 1.3, -80.0)][::order]
    chosen, misses = sizing.choose(TARGETS, searched)
    assert chosen["switch_fingers"] == 18
    assert [miss.split()[0] for miss in misses] == ["start-up", "headroom"]


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_first_that_meets_both(order):
    searched = [entry(16, 1.6, 60.0), entry(18, 1.7, 40.0), entry(20, 1.55, 55.0)][::order]
    chosen, misses = sizing.choose(TARGETS, searched)
    assert chosen["switch_fingers"] == (16 if order == 1 else 20)
    assert misses == []


@pytest.mark.parametrize("offset, missed", [(0.001, True), (-0.001, False)])
def test_headroom_rule_just_past_its_limit(offset, missed):
    targets = dataclasses.replace(TARGETS, startup_margin=1.0, headroom_v=0.050 + offset)
    _, misses = sizing.choose(targets, [entry(16, 1.6, 50.0)])
    assert any(miss.startswith("headroom") for miss in misses) == missed


@pytest.mark.parametrize("offset, missed", [(0.001, True), (-0.001, False)])
def test_startup_rule_just_past_its_limit(offset, missed):
    targets = dataclasses.replace(TARGETS, startup_margin=1.5 + offset, headroom_v=0.0)
    _, misses = sizing.choose(targets, [entry(16, 1.5, 50.0)])
    assert any(miss.startswith("start-up") for miss in misses) == missed


def test_choose_with_nothing_searched_fails():
    with pytest.raises(ValueError):
        sizing.choose(TARGETS, [])


def test_reference_without_mirror_ratio_fails(sized):
    spec, _ = sized
    starved = dataclasses.replace(spec, targets=dataclasses.replace(spec.targets, current_ma=1.0, reference_ua=300.0))
    with pytest.raises(sizing.SizingError, match="mirror ratio"):
        sizing.size_core(starved, sizing.load_table(TABLE))
