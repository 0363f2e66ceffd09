"""LO bench search tests"""

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from murqo import bench, lo
from murqo.bench import BenchError, Condition
from murqo.lo import Run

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

@pytest.mark.parametrize("content", ["", "{", "[]", json.dumps({"band_ghz": [2.4, 2.48]})])
def test_garbled_plan_fails(tmp_path, content):
    path = tmp_path / "qrxo.plan.json"
    path.write_text(content)
    with pytest.raises(BenchError):
        bench.read_plan(path)


def test_missing_plan_fails(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        bench.read_plan(tmp_path / "qrxo.plan.json")


def test_unpredicted_places_are_never_run():
    predicted = falling()
    predicted[:20] = [None] * 20
    places = []

    def simulate(place):
        places.append(place)
        return Run(place, True, 2.6, 800.0, 9.0, "steady")

    lo.search(predicted, BAND, simulate)
    assert places and all(place >= 20 for place in places)


def test_prediction_at_a_listed_crossing_is_the_mean():
    plan = {"predicted_ghz": {"a": [2.0] * 31 + [None], "b": [3.0] * 31 + [None]}}
    means = lo.prediction(plan, Condition("ss_bcs_1.2V_27C", "ss", "bcs", "bcs", 1.2, 27.0, crossing=True))
    assert means[0] == pytest.approx(2.5) and means[31] is None


def test_prediction_at_a_condition_is_its_own():
    plan = {"predicted_ghz": {"a": [2.0] * 31 + [None], "b": [3.0] * 31 + [None]}}
    assert lo.prediction(plan, Condition("b", "ss", "wcs", "wcs", 1.08, 125.0))[0] == 3.0


def test_prediction_at_a_condition_that_the_plan_does_not_predict_fails():
    plan = {"predicted_ghz": {"a": [2.0] * 31 + [None]}}
    with pytest.raises(BenchError, match="no prediction"):
        lo.prediction(plan, Condition("b", "ss", "wcs", "wcs", 1.08, 125.0))


# the mixer's gates on lo_mixer

F_GHZ = 2.44
VLO = 0.46


def write_wave(path, name, values, times):
    lines = [f"time {name}"] + [f"{time:.6e} {value:.9e}" for time, value in zip(times, values)]
    path.write_text("\n".join(lines) + "\n")


def gate_folder(tmp_path, offsets_mv, swings_mv=(400.0, 400.0, 400.0, 400.0), stop_ns=8.0, f_ghz=F_GHZ):
    """Gate waveforms of a steady run: each gate a sine of its peak-to-peak swing about VLO plus its offset, the
    pairs in antiphase and Q a quarter period behind I, and VLO flat."""
    folder = tmp_path / "gates"
    folder.mkdir()
    times = np.arange(0, stop_ns * 1e-9 + 1e-15, 10e-12)
    phases = {"GIP": 0.0, "GIN": np.pi, "GQP": -np.pi / 2, "GQN": np.pi / 2}
    waves = {}
    for (gate, phase), offset, swing in zip(phases.items(), offsets_mv, swings_mv):
        waves[gate] = VLO + offset * 1e-3 + swing * 1e-3 / 2 * np.sin(2 * np.pi * f_ghz * 1e9 * times + phase)
        write_wave(folder / f"{gate.lower()}.txt", gate, waves[gate], times)
    write_wave(folder / "ilo.txt", "v(ilo)", np.full_like(times, VLO), times)
    write_wave(folder / "gi.txt", "gi", waves["GIP"] - waves["GIN"], times)
    write_wave(folder / "gq.txt", "gq", waves["GQP"] - waves["GQN"], times)
    return folder


@pytest.mark.parametrize("offsets, settled", [
    ((9.5, 0, 0, 0), True),
    ((10.5, 0, 0, 0), False),
    ((0, 0, 0, -10.5), False),
    ((0, -9.5, 9.5, 0), True),
], ids=["GIP 9.5 mV high", "GIP 10.5 mV high", "GQN 10.5 mV low", "two at 9.5 mV"])
def test_gate_means_within_10_mv_of_vlo(tmp_path, offsets, settled):
    gates = lo.read_gates(gate_folder(tmp_path, offsets), F_GHZ, 8.0)
    print(gates.offset_v, lo.unsettled(gates))
    assert gates.offset_v == pytest.approx(max(abs(value) for value in offsets) * 1e-3, abs=2e-4)
    assert gates.settled() is settled and (lo.unsettled(gates) is None) is settled


@pytest.mark.parametrize("offsets, worst", [((4.0, 12.0, 0, 0), "GIN"), ((12.0, 4.0, 0, 0), "GIP")])
def test_unsettled_names_the_farthest_gate(tmp_path, offsets, worst):
    reason = lo.unsettled(lo.read_gates(gate_folder(tmp_path, offsets), F_GHZ, 8.0))
    assert reason.startswith(f"the gates have not settled: {worst}'s mean")


@pytest.mark.parametrize("swings, least", [((400, 400, 300, 300), 600.0), ((300, 300, 400, 400), 600.0)],
                         ids=["Q pair smaller", "I pair smaller"])
def test_gate_swing_is_the_least_pair(tmp_path, swings, least):
    gates = lo.read_gates(gate_folder(tmp_path, (0, 0, 0, 0), swings), F_GHZ, 8.0)
    assert gates.swing_mvpp == pytest.approx(least, rel=0.01)
    high, low = gates.levels["GIP"][1:]
    assert high - low == pytest.approx(swings[0] * 1e-3, rel=0.01)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_damaged_gate_file_fails(tmp_path, damage):
    folder = gate_folder(tmp_path, (0, 0, 0, 0))
    if damage == "missing":
        (folder / "ilo.txt").unlink()
    else:
        (folder / "gqp.txt").write_text("time gqp\n0 0.4\n1e-11 oops\n")
    with pytest.raises(BenchError):
        lo.read_gates(folder, F_GHZ, 8.0)


def steady_ghz(folder):
    from murqo import measure
    return measure.oscillation(*measure.read_waveform(folder / "i.txt")).f_ghz


def test_unsettled_gates_fail_the_reading(tmp_path):
    """A steady run whose gates lie 10.5 mV off reads as failed, with the offset kept."""
    folder = case_folder(tmp_path, "steady")
    for path in gate_folder(tmp_path, (0, 10.5, 0, 0), f_ghz=steady_ghz(folder)).iterdir():
        shutil.copy(path, folder / path.name)
    run = lo.read_run(folder, 5, {"idd_ma": 9.3}, cell="lo_mixer")
    print(run.reason)
    assert not run.alive and run.f_ghz == 0.0 and "not settled" in run.reason
    assert run.gates.offset_v == pytest.approx(0.0105, abs=2e-4)


def test_settled_gates_keep_the_reading(tmp_path):
    folder = case_folder(tmp_path, "steady")
    for path in gate_folder(tmp_path, (0, 9.5, 0, 0), f_ghz=steady_ghz(folder)).iterdir():
        shutil.copy(path, folder / path.name)
    run = lo.read_run(folder, 5, {"idd_ma": 9.3}, cell="lo_mixer")
    assert run.alive and run.gates.swing_mvpp == pytest.approx(800.0, rel=0.01)


MIXER_RECORD = {
    "mixer": {"cell": "qmixer",
              "switch": {"kind": "nmos", "name": "switch", "w": 40.0, "l": 0.13, "ng": 16},
              "dummy": {"kind": "nmos", "name": "dummy", "w": 5.0, "l": 0.13, "ng": 2},
              "coupling": {"kind": "cmim", "name": "coupling", "w": 16.0, "l": 16.0},
              "bias": {"kind": "rppd", "name": "bias", "w": 0.5, "l": 3.345, "b": 0, "ps": 0.18},
              "replica": {"kind": "nmos", "name": "replica", "w": 10.0, "l": 0.13, "ng": 4}},
    "ilo_a": 36.3e-6, "if_level_v": 0.0, "offset_v": 0.3,
    "levels": {"tt_1.2V_27C": [0.46, 0.85], "slow_1.08V_125C": [0.5, 0.8]},
}


def mixer_plan():
    return {"band_ghz": [2.4, 2.48], "reference_a": 3e-4, "load_f": 6e-14, "codes": [[0, 0]] * lo.PLACES,
            "bits": [{"B0": 0, "B1": 1, "B2": 0, "K0": 1, "K1": 0}] * lo.PLACES, "predicted_ghz": {},
            "start": {"ip": "{vdd-0.1}", "in": "{vdd-0.5}", "qp": "{vdd-0.48}", "qn": "{vdd-0.07}", "isp": "0.37",
                      "isn": "0.37", "qsp": "0.43", "qsn": "0.25"},
            "mixer": json.loads(json.dumps(MIXER_RECORD)), "conditions": {}, "crossings": {}}


def test_lo_mixer_deck_holds_the_mixer_and_its_gate_starts():
    text = lo.deck(mixer_plan(), 3, "/h.lib", "/c.spice", cell="lo_mixer", condition="tt_1.2V_27C")
    print(text)
    assert "cmixer" not in text
    assert "xdut vdd 0 ibias ip in qp qn b0 b1 b2 k0 k1 rf ifip ifin ifqp ifqn ilo lo_mixer" in text
    assert "iilo vdd ilo 3.63e-05" in text and "vrf rf 0 0" in text and "vifqn ifqn 0 0" in text
    ic = next(line for line in text.splitlines() if line.startswith(".ic "))
    # each gate at VLO plus the divider times its output's step from the mean drop I0 R
    assert "v(xdut.xmixer_gip)=0.630000" in ic and "v(xdut.xmixer_gin)=0.290000" in ic
    assert "v(xdut.xmixer_gqp)=0.307000" in ic and "v(xdut.xmixer_gqn)=0.655500" in ic
    assert "v(xdut.xqrxo_isp)=0.37" in ic and "v(xdut.isp)" not in ic


def test_qrxo_deck_keeps_the_bench_capacitors():
    text = lo.deck(mixer_plan(), 3, "/h.lib", "/c.spice", cell="qrxo")
    assert "cmixer_ip ip 0 6e-14" in text and "xmixer" not in text and "v(xdut.isp)=0.37" in text


def test_lo_mixer_deck_needs_a_condition_and_a_mixer():
    with pytest.raises(BenchError, match="condition"):
        lo.deck(mixer_plan(), 3, "/h.lib", "/c.spice", cell="lo_mixer")
    plan = mixer_plan()
    plan["mixer"] = None
    with pytest.raises(BenchError, match="no mixer"):
        lo.deck(plan, 3, "/h.lib", "/c.spice", cell="lo_mixer", condition="tt_1.2V_27C")
    plan = mixer_plan()
    del plan["mixer"]["levels"]["tt_1.2V_27C"][1]
    with pytest.raises(BenchError, match="no mixer"):
        lo.deck(plan, 3, "/h.lib", "/c.spice", cell="lo_mixer", condition="tt_1.2V_27C")


def test_unknown_cell_fails():
    with pytest.raises(BenchError, match="nokit_cell"):
        lo.deck(mixer_plan(), 3, "/h.lib", "/c.spice", cell="nokit_cell", condition="tt_1.2V_27C")


def test_netlist_without_a_probed_net_fails(tmp_path):
    netlist = tmp_path / "lo_mixer.spice"
    names = lo.inner_nodes("lo_mixer", mixer_plan()["start"])
    netlist.write_text(".subckt lo_mixer VDD\n" + "\n".join(f"R{i} {name} 0 1" for i, name in enumerate(names)) + "\n")
    lo.check_nodes(netlist, names)
    netlist.write_text(netlist.read_text().replace("xmixer_gqn", "xmixer_gqn2"))
    with pytest.raises(BenchError, match="xmixer_gqn"):
        lo.check_nodes(netlist, names)
    with pytest.raises(BenchError, match="cannot be read"):
        lo.check_nodes(tmp_path / "none.spice", names)
