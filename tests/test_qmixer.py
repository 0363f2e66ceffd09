"""Mixer cell bench tests"""

import json
import math
import os

import numpy as np
import pytest

from murqo import blocks, mixer, netlist, ngspice, qmixer, spec as specification
from murqo.qmixer import BenchError
from conftest import ROOT

FIGURES = {"ilo_ua": 68.5, "if_level_v": 0.0, "lo_ghz": 2.44, "lo_loaded_mvpp": 530.1}


def sine(mean, amplitude, f_ghz=2.44, stop_ns=5.0, step_ps=5.0):
    times = np.arange(0.0, stop_ns * 1e-9 + 1e-15, step_ps * 1e-12)
    return times, mean + amplitude * np.sin(2 * math.pi * f_ghz * 1e9 * times + 0.3)


# reading the gates

def test_levels_of_a_settled_sine():
    mean, high, low = qmixer.levels(*sine(0.5, 0.13), 2.44)
    assert mean == pytest.approx(0.5, abs=1e-4)
    assert high == pytest.approx(0.63, abs=1e-3)
    assert low == pytest.approx(0.37, abs=1e-3)


def test_levels_of_a_run_too_short_fail():
    with pytest.raises(BenchError, match="before"):
        qmixer.levels(*sine(0.5, 0.13, stop_ns=1.5), 2.44)


def test_starts_follow_each_phase():
    found = qmixer.starts(FIGURES, 0.5, 0.8)
    amplitude = 0.5301 / 4 * 0.8
    assert found["GIP"] == pytest.approx(0.5) and found["GIN"] == pytest.approx(0.5)
    assert found["GQP"] == pytest.approx(0.5 - amplitude)
    assert found["GQN"] == pytest.approx(0.5 + amplitude)


# the resistances

def printed(currents):
    """Printed currents for the levels [high, low] of each switch in turn."""
    return {f"i{index}_{phase.lower()}": value for (index, phase), value in currents.items()}


def flat(on, off):
    """Currents where switch k reads on[k] ohm at its high level and off[k] at its low level."""
    currents = {}
    for number, phase in enumerate(qmixer.SWITCHES):
        for index in range(8):
            currents[index, phase] = mixer.RESISTANCE_VDS / 1e6
        currents[2 * number, phase] = mixer.RESISTANCE_VDS / on[number]
        currents[2 * number + 1, phase] = mixer.RESISTANCE_VDS / off[number]
    return currents


def test_judge_takes_each_switch_at_its_own_levels():
    found = qmixer.resistances(printed(flat([100, 110, 120, 105], [5000, 4000, 6000, 4500])), 8)
    on, off, ratio, weakest = qmixer.judge(found)
    assert on == pytest.approx(120)
    assert off == pytest.approx(4000)
    assert ratio == pytest.approx(4000 / 110)
    assert weakest == "IN"


def test_judge_in_the_other_order():
    found = qmixer.resistances(printed(flat([105, 120, 110, 100], [4500, 6000, 4000, 5000])), 8)
    on, off, ratio, weakest = qmixer.judge(found)
    assert (on, off) == (pytest.approx(120), pytest.approx(4000))
    assert ratio == pytest.approx(4000 / 110)
    assert weakest == "QP"


def test_missing_current_fails():
    values = printed(flat([100] * 4, [5000] * 4))
    del values["i3_qp"]
    with pytest.raises(BenchError, match="i3_qp"):
        qmixer.resistances(values, 8)


def test_current_the_wrong_way_fails():
    values = printed(flat([100] * 4, [5000] * 4))
    values["i0_ip"] = -values["i0_ip"]
    with pytest.raises(BenchError, match="does not flow"):
        qmixer.resistances(values, 8)


# the figures of murqo size

@pytest.mark.parametrize("text, words", [(None, "no such file"), ("{", "cannot be read"),
                                         ('{"ilo_ua": 68.5}', "not the mixer figures"),
                                         (json.dumps(dict(FIGURES, ilo_ua=0)), "positive")])
def test_bad_figures_fail(tmp_path, text, words):
    path = tmp_path / "qmixer.figures.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError, match=words):
        qmixer.read_figures(path)


def test_missing_setting_fails(tmp_path, monkeypatch):
    path = tmp_path / "qmixer.figures.json"
    path.write_text(json.dumps(FIGURES))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert qmixer.main(["--figures", str(path)]) == 1


# the bench on the schematic

def test_bench_on_the_schematic(tmp_path):
    """One corner of the bench on the sized schematic: the gates settle at VLO and the ratio is read."""
    spec = specification.load(ROOT / "specs" / "qrxo.toml")
    sizes = ROOT / "build" / "qmixer.sizes.json"
    figures_path = ROOT / "build" / "qmixer.figures.json"
    if not sizes.is_file() or not figures_path.is_file():
        pytest.fail("build/qmixer.sizes.json is missing; run 'make size'")
    block = blocks.read(sizes)
    cells = netlist.write(block, tmp_path)
    header = tmp_path / "header.spice"
    header.write_text(ngspice.header(spec.corner("slow")))
    print("qmixer: the cell bench at slow on the schematic", flush=True)
    figures = qmixer.read_figures(figures_path)
    read, vlo, on, off, ratio, _ = qmixer.run_bench(header.resolve(), cells.resolve(), tmp_path / "run", figures)
    assert all(abs(read[gate][0] - vlo) < 0.002 for gate in qmixer.GATES)
    assert on < off
    assert ratio >= off / on * (1 - 1e-9)
    assert ratio > 30


# the committed hand check

def test_hand_model_agrees_with_ngspice_within_a_factor_below_two():
    """Every figure of murqo qmixer-check lies within 1.6 of ngspice, close enough to catch a factor of 2."""
    path = ROOT / "doc" / "results" / "qmixer_hand.csv"
    rows = [line.split(",") for line in path.read_text().splitlines() if line and not line.startswith("#")]
    assert tuple(rows[0]) == qmixer.CHECK_FIELDS
    figures = {row[3] for row in rows[1:]}
    assert figures == {"divider", "vlo_v", "on_ohm", "off_ohm"}
    for row in rows[1:]:
        hand, simulated = float(row[4]), float(row[5])
        print(f"qmixer: {row[0]} {row[3]}: hand {hand:g}, ngspice {simulated:g}")
        assert 1 / 1.6 < simulated / hand < 1.6


# the lo bench's switch ratio on lo_mixer against the hand model

LEVELS = {"generator": "murqo.lo", "condition": "slow_1.08V_125C", "place": 3, "f_ghz": 2.41, "vlo_v": 0.35,
          "gates": {gate: {"mean_v": 0.35, "high_v": 0.47, "low_v": 0.23} for gate in qmixer.GATES},
          "switches": {phase: {"on_ohm": 200.0, "off_ohm": 12000.0} for phase in qmixer.SWITCHES},
          "swing_mvpp": 480.0, "switch_ratio": 60.0}


def write_levels(tmp_path, record):
    path = tmp_path / "levels.json"
    path.write_text(json.dumps(record))
    return path


def test_levels_of_the_bench_read(tmp_path):
    condition, levels, switches, ratio = qmixer.read_levels(write_levels(tmp_path, LEVELS))
    assert condition == "slow_1.08V_125C" and ratio == 60.0
    assert levels["GQN"] == (0.47, 0.23) and switches["QN"] == (200.0, 12000.0)


def garbled(change):
    record = json.loads(json.dumps(LEVELS))
    change(record)
    return record


@pytest.mark.parametrize("record", [
    garbled(lambda record: record.pop("condition")),
    garbled(lambda record: record["gates"].pop("GIN")),
    garbled(lambda record: record["switches"]["IP"].update(on_ohm="low")),
    garbled(lambda record: record["gates"]["GQP"].update(high_v=0.23)),
    garbled(lambda record: record["switches"]["QP"].update(off_ohm=-1.0)),
    garbled(lambda record: record.update(switch_ratio=float("nan"))),
], ids=["no condition", "a gate missing", "not a number", "high at low", "negative resistance", "ratio not a number"])
def test_garbled_levels_fail(tmp_path, record):
    with pytest.raises(BenchError):
        qmixer.read_levels(write_levels(tmp_path, record))


def test_missing_or_unreadable_levels_fail(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        qmixer.read_levels(tmp_path / "levels.json")
    (tmp_path / "levels.json").write_text("{ not json")
    with pytest.raises(BenchError, match="cannot be read"):
        qmixer.read_levels(tmp_path / "levels.json")


def test_lo_bench_ratio_agrees_with_the_hand_model_within_a_factor_below_two():
    """The switch resistances and ratio that the lo bench read on lo_mixer lie within 1.6 of the hand model's at the
    same run's gate levels, close enough to catch a factor of 2; a swapped on and off would give a ratio under 1."""
    path = ROOT / "doc" / "results" / "lo_mixer_ratio.csv"
    rows = [line.split(",") for line in path.read_text().splitlines() if line and not line.startswith("#")]
    assert tuple(rows[0]) == qmixer.RATIO_FIELDS
    assert {row[0] for row in rows[1:]} == set(qmixer.SWITCHES)
    for row in rows[1:]:
        hand_on, bench_on, hand_off, bench_off, hand_ratio, bench_ratio = (float(value) for value in row[4:])
        print(f"{row[0]}: on {hand_on:g} / {bench_on:g}, off {hand_off:g} / {bench_off:g}, "
              f"ratio {hand_ratio:g} / {bench_ratio:g}")
        assert hand_ratio > 1 and bench_ratio > 1
        for hand, bench in ((hand_on, bench_on), (hand_off, bench_off), (hand_ratio, bench_ratio)):
            assert 1 / 1.6 < bench / hand < 1.6
