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
