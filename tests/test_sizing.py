"""First sizing tests"""

import dataclasses
import math

import pytest

from murqo import sizing, spec as specification
from murqo.spec import Targets
from conftest import ROOT, TABLE, sized_core

TARGETS = Targets(current_ma=10.0, swing_mvpp=1000.0, startup_margin=1.5, headroom_v=0.05, reference_ua=300.0)

# The coarse grid holds each ratio's best switch of the spec, and wider ones.
GRID_FINGERS = (4, 8, 12, 16, 24, 32, 48, 64)


@pytest.fixture(scope="module")
def spec():
    return specification.load(ROOT / "specs" / "qrxo.toml")


@pytest.fixture(scope="module")
def sized(spec):
    print("sizing: the core from specs/qrxo.toml, its coupling from the coupling table", flush=True)
    return spec, sized_core(spec)


@pytest.fixture(scope="module")
def first(spec):
    print("sizing: the first search, at the first coupling ratio", flush=True)
    return spec, sizing.size_core(spec, sizing.load_table(TABLE))


def entry(fingers, startup, headroom_mv, ratio=8):
    return {"switch_fingers": fingers, "mirror_ratio": ratio, "startup_margin": startup, "headroom_mv": headroom_mv}


def retargeted(spec, **changes):
    return dataclasses.replace(spec, targets=dataclasses.replace(spec.targets, **changes))


# the sized core

def test_swing_and_current_targets(sized):
    spec, result = sized
    assert result.figures["swing_mvpp"] == pytest.approx(spec.targets.swing_mvpp, rel=0.02)
    assert result.figures["current_ma"] <= spec.targets.current_ma
    assert 4 * result.i0 + result.reference <= spec.targets.current_ma * 1e-3 + 1e-12


def test_mirror_is_whole_fingers(sized):
    _, result = sized
    assert result.core.tail.ng == result.figures["mirror_ratio"] * result.diode.ng
    assert result.core.tail.finger == result.diode.finger
    assert result.figures["mirror_ratio"] % 2 == 0
    assert result.i0 == pytest.approx(result.figures["mirror_ratio"] * result.reference)


def test_switch_is_whole_even_fingers(sized):
    spec, result = sized
    switch = result.core.switch
    assert switch.ng == result.figures["switch_fingers"]
    assert switch.ng % 2 == 0
    assert switch.finger == pytest.approx(spec.core.switch_finger_um)


def test_real_mirror_carries_less_than_its_ratio(sized):
    _, result = sized
    assert 0.7 * result.i0 < result.figures["i0_typical_ma"] * 1e-3 < result.i0


@pytest.mark.xfail(strict=True, reason="known miss: the smallest code at fast_hot starts with a hand margin of "
                                       "1.45 against 1.5")
def test_startup_margin_meets_target(sized):
    """The hand start-up margin at fast_hot on the smallest code of the band plan, with the mixer load.

    The core's own search judges start-up on the hand timing capacitor, which gives 1.14; the
    band plan draws a larger one, and the smallest code's capacitance is what the core must start on.
    """
    from murqo import band, lag

    spec, result = sized
    table = sizing.load_table(TABLE)
    load = spec.core.output_load_ff * 1e-15
    chosen = lag.size(spec, lag.read_table(ROOT / lag.TABLE), result.core, result.diode, result.reference, load)
    planned = band.size(spec, band.read_table(ROOT / band.TABLE), result.core, result.diode, result.reference,
                        load, chosen.lag, band.read_calibration(ROOT / band.CALIBRATION))
    corner = spec.corner("fast_hot")
    core = dataclasses.replace(result.core, timing=planned.timing)
    smallest = 2 * planned.timing.capacitance(corner.cap) + planned.bank.capacitance(planned.bank.code_at(0), corner.cap)
    margin = band.startup_margin(spec, table, core, result.diode, result.reference, corner, smallest)
    print(f"start-up margin {margin:.2f} on {smallest * 1e15:.0f} fF; on the hand timing capacitor "
          f"{result.figures['startup_margin']:.2f}")
    assert margin >= spec.targets.startup_margin


@pytest.mark.xfail(strict=True, reason="known miss: the tail leaves saturation at the bottom of the ramp at slow, "
                                       "1.08 V and -40 C, and the point of best start-up has -147 mV of headroom "
                                       "against +50 mV")
def test_headroom_meets_target(sized):
    spec, result = sized
    assert result.figures["headroom_mv"] >= spec.targets.headroom_v * 1e3


def test_chosen_point_is_one_searched(first):
    spec, result = first
    chosen, misses = sizing.choose(spec.targets, result.searched, result.figures["startup_corner"],
                                   result.figures["headroom_corner"])
    assert chosen["switch_fingers"] == result.core.switch.ng
    assert chosen["mirror_ratio"] == result.figures["mirror_ratio"]
    assert misses == result.figures["misses"]
    assert len(result.searched) <= result.figures["points_tried"]


def test_coupling_keeps_the_first_switch_and_mirror(first, sized):
    _, before = first
    _, after = sized
    print(f"coupling {before.core.coupling.w:g} um at the first ratio, {after.core.coupling.w:g} um from the budget")
    assert (after.core.switch, after.core.tail, after.diode) == (before.core.switch, before.core.tail, before.diode)
    assert after.figures["coupling"]["first_w_um"] == before.core.coupling.w
    assert after.figures["coupling"]["bound_deg"] <= after.figures["coupling"]["limit_deg"]
    assert before.figures["coupling"] is None


def test_choice_is_no_worse_than_a_coarse_grid(first):
    spec, result = first
    targets, figures = spec.targets, result.figures

    # rank the choice and every grid point on the two targets by hand
    def meeting(startup, headroom_mv):
        return startup >= targets.startup_margin and headroom_mv >= targets.headroom_v * 1e3

    chosen_meets = meeting(figures["startup_margin"], figures["headroom_mv"])
    search = sizing.Search(spec, sizing.load_table(TABLE))
    solved = 0
    for ratio in search.ratios:
        print(f"grid: mirror ratio {ratio}, switch fingers {GRID_FINGERS}", flush=True)
        for fingers in GRID_FINGERS:
            point = search.point(fingers, ratio)
            if point is None:
                continue
            solved += 1
            grid_meets = meeting(point.startup, point.headroom * 1e3)
            assert chosen_meets or not grid_meets, f"{fingers} fingers at ratio {ratio} meets both targets"
            if chosen_meets == grid_meets:
                assert figures["startup_margin"] >= point.startup - 1e-9, \
                    f"{fingers} fingers at ratio {ratio} starts with {point.startup:.3f}"
    assert solved >= len(search.ratios) * len(GRID_FINGERS) // 2


def test_unreachable_target_is_reported_with_its_figure(spec):
    # ask for a start-up margin the core reaches and a headroom that no point reaches
    asked = retargeted(spec, startup_margin=1.0, headroom_v=0.0)
    print("sizing: the core for a start-up margin of 1.0 and a headroom of 0 mV", flush=True)
    figures = sizing.size_core(asked, sizing.load_table(TABLE)).figures
    headroom = [miss for miss in figures["misses"] if miss.startswith("headroom")]
    startup = [miss for miss in figures["misses"] if miss.startswith("start-up")]
    assert figures["headroom_mv"] < 0
    assert headroom == [f"headroom {figures['headroom_mv']:.0f} mV at {figures['headroom_corner']} is under the "
                        f"target of 0 mV"]
    assert bool(startup) == (figures["startup_margin"] < 1.0)


# the choice of point

@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_best_startup_when_none_meets(order):
    searched = [entry(16, 1.2, -100.0), entry(18, 1.4, -90.0), entry(20, 1.3, -80.0)][::order]
    chosen, misses = sizing.choose(TARGETS, searched)
    assert chosen["switch_fingers"] == 18
    assert [miss.split()[0] for miss in misses] == ["start-up", "headroom"]
    assert "1.40" in misses[0] and "-90 mV" in misses[1]


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_best_startup_of_those_that_meet_both(order):
    searched = [entry(16, 1.6, 60.0), entry(18, 1.7, 40.0), entry(20, 1.55, 55.0)][::order]
    chosen, misses = sizing.choose(TARGETS, searched)
    assert chosen["switch_fingers"] == 16
    assert misses == []


@pytest.mark.parametrize("order", [1, -1])
def test_choose_breaks_a_tie_on_the_smaller_switch_then_ratio(order):
    searched = [entry(16, 1.6, 60.0, ratio=8), entry(16, 1.6, 60.0, ratio=6), entry(18, 1.6, 70.0, ratio=6)][::order]
    chosen, _ = sizing.choose(TARGETS, searched)
    assert (chosen["switch_fingers"], chosen["mirror_ratio"]) == (16, 6)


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


# the mirror ratios that the current target allows

@pytest.mark.parametrize("current_ma, ratios", [(2.7, [2]), (5.09, [2]), (5.1, [2, 4]), (9.89, [2, 4, 6]),
                                                (9.9, [2, 4, 6, 8])])
def test_mirror_ratios_up_to_the_current_target(current_ma, ratios):
    assert sizing.mirror_ratios(dataclasses.replace(TARGETS, current_ma=current_ma)) == ratios


def test_mirror_ratios_stop_at_the_kit_finger_count():
    ratios = sizing.mirror_ratios(dataclasses.replace(TARGETS, current_ma=100.0, reference_ua=10.0))
    assert ratios[-1] == 100


@pytest.mark.parametrize("current_ma, reference_ua", [(2.69, 300.0), (1.0, 300.0), (10.0, 0.0), (math.nan, 300.0),
                                                      (10.0, -300.0)])
def test_current_target_without_mirror_ratio_fails(current_ma, reference_ua):
    targets = dataclasses.replace(TARGETS, current_ma=current_ma, reference_ua=reference_ua)
    with pytest.raises(sizing.SizingError, match="mirror ratio"):
        sizing.mirror_ratios(targets)


# impossible specifications

def test_reference_without_mirror_ratio_fails(spec):
    with pytest.raises(sizing.SizingError, match="mirror ratio"):
        sizing.size_core(retargeted(spec, current_ma=1.0, reference_ua=300.0), sizing.load_table(TABLE))


def test_swing_that_no_load_can_give_fails(spec):
    with pytest.raises(sizing.SizingError, match="load"):
        sizing.size_core(retargeted(spec, swing_mvpp=50.0), sizing.load_table(TABLE))
