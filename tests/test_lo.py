"""LO bench search tests"""

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from murqo import lo
from murqo.lo import BenchError, Run

BAND = (2.40, 2.48)
CASES = Path(__file__).with_name("cases") / "lo"


def falling(top=2.9, bottom=2.1):
    """A prediction that falls evenly on a log scale along the 32 places."""
    return list(np.geomspace(top, bottom, lo.PLACES))


class Oscillator:
    """Stands in for ngspice: the frequency of each place is the prediction times an error."""

    def __init__(self, predicted, error=1.0, dead=()):
        self.predicted, self.error, self.dead = predicted, error, set(dead)
        self.places = []

    def __call__(self, place):
        self.places.append(place)
        if place in self.dead:
            return Run(place, False, 0.0, 0.0, 9.0, "decaying")
        return Run(place, True, self.predicted[place] * self.error, 800.0, 9.0, "steady")


# search

def test_prediction_right_takes_one_run():
    predicted = falling()
    chosen, runs = lo.search(predicted, BAND, Oscillator(predicted))
    print(f"place {chosen.place}, {chosen.f_ghz:.4f} GHz")
    assert len(runs) == 1 and lo.inside(chosen.f_ghz, BAND)


@pytest.mark.parametrize("error", [1.03, 0.97], ids=["above the band", "below the band"])
def test_prediction_off_finds_a_code_in_band(error):
    predicted = falling()
    oscillator = Oscillator(predicted, error)
    chosen, runs = lo.search(predicted, BAND, oscillator)
    print(f"places {oscillator.places}, {chosen.f_ghz:.4f} GHz")
    assert lo.inside(chosen.f_ghz, BAND)
    first = oscillator.places[0]
    assert all(place > first for place in oscillator.places[1:]) if error > 1 else \
        all(place < first for place in oscillator.places[1:])


@pytest.mark.parametrize("error", [1.3, 0.7], ids=["every code above", "every code below"])
def test_out_of_reach_reports_the_nearest_code(error):
    predicted = falling()
    oscillator = Oscillator(predicted, error)
    chosen, runs = lo.search(predicted, BAND, oscillator)
    frequencies = [run.f_ghz for run in runs]
    print(f"places {oscillator.places}, frequencies {frequencies}")
    assert not lo.inside(chosen.f_ghz, BAND)
    assert chosen.f_ghz == (min(frequencies) if error > 1 else max(frequencies))
    assert chosen.place == (31 if error > 1 else 0)


def test_runs_are_counted_not_timed():
    places = []

    def simulate(place):
        places.append(place)
        return Run(place, True, 2.5, 800.0, 9.0, "steady")

    lo.search(falling(), BAND, simulate, max_runs=3)
    assert len(places) == 3


@pytest.mark.parametrize("f_ghz, expected", [
    (2.3999, False), (2.4001, True), (2.4799, True), (2.4801, False)])
def test_band_edges(f_ghz, expected):
    assert lo.inside(f_ghz, BAND) == expected


@pytest.mark.parametrize("frequencies, expected", [
    ((2.4801, 2.3999), 2.4801),
    ((2.3999, 2.4801), 2.4801),
    ((2.50, 2.39), 2.39),
    ((2.39, 2.50), 2.39),
], ids=["just past both edges", "just past both edges, other order", "below nearer", "below nearer, other order"])
def test_nearest_of_two_misses(frequencies, expected):
    """Two out-of-band runs in either order: the one nearer its edge is reported."""
    runs = iter(frequencies)
    predicted = falling(2.44 * 1.002, 2.44 * 0.998)

    def simulate(place):
        return Run(place, True, next(runs), 800.0, 9.0, "steady")

    chosen, made = lo.search(predicted, BAND, simulate, max_runs=2)
    assert len(made) == 2
    assert chosen.f_ghz == pytest.approx(expected)


def test_dead_run_reports_zero():
    predicted = falling()
    first = lo.first_place(predicted, BAND)
    oscillator = Oscillator(predicted, dead={first})
    chosen, runs = lo.search(predicted, BAND, oscillator)
    assert not chosen.alive and chosen.f_ghz == 0.0 and len(runs) == 1


def test_dead_later_run_still_reports_zero():
    predicted = falling()
    first = lo.first_place(predicted, BAND)
    oscillator = Oscillator(predicted, 1.04, dead=set(range(first + 1, 32)))
    chosen, runs = lo.search(predicted, BAND, oscillator)
    assert not chosen.alive and chosen.f_ghz == 0.0


@pytest.mark.parametrize("predicted", [[2.4] * 31, [2.4] * 31 + [0.0]], ids=["short", "zero"])
def test_garbled_prediction_fails(predicted):
    with pytest.raises(BenchError):
        lo.search(predicted, BAND, Oscillator(falling()))


# results of one run

def case_folder(tmp_path, name):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def test_steady_run_reads_alive(tmp_path):
    run = lo.read_run(case_folder(tmp_path, "steady"), 5, {"idd_ma": 9.3})
    print(run)
    assert run.alive and 2.0 < run.f_ghz < 3.0 and run.swing_mvpp > 400


def test_wrong_sense_reads_dead(tmp_path):
    run = lo.read_run(case_folder(tmp_path, "wrong_sense"), 5, {"idd_ma": 9.3})
    print(run)
    assert not run.alive and run.f_ghz == 0.0 and "Q leading I" in run.reason


def test_dead_run_reads_dead(tmp_path):
    run = lo.read_run(case_folder(tmp_path, "dead"), 5, {"idd_ma": 9.1})
    print(run)
    assert not run.alive and run.f_ghz == 0.0


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_damaged_result_file_fails(tmp_path, damage):
    folder = case_folder(tmp_path, "steady")
    if damage == "missing":
        (folder / "q.txt").unlink()
    else:
        (folder / "i.txt").write_text("time v(ip)-v(in)\n0 0.1\n1e-12 nan-ish\n")
    with pytest.raises(BenchError):
        lo.read_run(folder, 5, {"idd_ma": 9.3})


def test_run_without_current_fails(tmp_path):
    with pytest.raises(BenchError, match="idd_ma"):
        lo.read_run(case_folder(tmp_path, "steady"), 5, {})


# plan and settings

def test_condition_name():
    assert lo.condition({"SIGNOFF_CORNER": "slow", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-40"}) == "slow_1.08V_-40C"


@pytest.mark.parametrize("environment", [{"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2"},
                                         {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "high", "SIGNOFF_TEMP": "27"}])
def test_missing_or_garbled_setting_fails(environment):
    with pytest.raises(BenchError):
        lo.condition(environment)


@pytest.mark.parametrize("content", ["", "{", "[]", json.dumps({"band_ghz": [2.4, 2.48]})])
def test_garbled_plan_fails(tmp_path, content):
    path = tmp_path / "qrxo.plan.json"
    path.write_text(content)
    with pytest.raises(BenchError):
        lo.read_plan(path)


def test_missing_plan_fails(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        lo.read_plan(tmp_path / "qrxo.plan.json")


def test_unpredicted_places_are_never_run():
    predicted = falling()
    predicted[:20] = [None] * 20
    places = []

    def simulate(place):
        places.append(place)
        return Run(place, True, 2.6, 800.0, 9.0, "steady")

    lo.search(predicted, BAND, simulate)
    assert places and all(place >= 20 for place in places)


def test_prediction_of_an_unknown_condition_is_the_mean():
    plan = {"predicted_ghz": {"a": [2.0] * 31 + [None], "b": [3.0] * 31 + [None]}}
    means = lo.prediction(plan, "ss_bcs_1.2V_27C")
    assert means[0] == pytest.approx(2.5) and means[31] is None
