"""Quad run length tests"""

import argparse
import math

import numpy as np
import pytest

from murqo import lo, quad, runlength
from murqo.runlength import RunLengthError
from conftest import ROOT

STARTS = [("late", 110.0, {}), ("early", 70.0, {})]


def write_start(folder, start_deg, error_deg, tau_ns, stop_ns=8.0, files=("i", "q")):
    """I and Q at 2.44 GHz, Q's lag decaying from the start toward 90 + error with the time constant tau."""
    folder.mkdir(parents=True)
    times = 0.37e-12 + np.arange(0, stop_ns * 1e-9, 1e-12)
    lag = 90 + error_deg + (start_deg - 90 - error_deg) * np.exp(-times / (tau_ns * 1e-9))
    waves = {"i": 0.4 * np.sin(2 * math.pi * 2.44e9 * times),
             "q": 0.4 * np.sin(2 * math.pi * 2.44e9 * times - np.radians(lag))}
    for name in files:
        lines = [f" time v({name}p)-v({name}n)"] + [f" {t:.8e} {v:.8e}" for t, v in zip(times, waves[name])]
        (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")


def write_sample(folder, error_deg, tau_ns, **options):
    for label, start, _ in STARTS:
        write_start(folder / label, start, error_deg, tau_ns, **options)
    return folder


# readings cut short

def test_reading_approaches_the_error(tmp_path):
    sample = write_sample(tmp_path / "tt_1", 1.2, 0.8)
    errors = {stop: runlength.reading(sample, STARTS, stop) for stop in (3.0, 5.0, 8.0)}
    print(errors)
    assert errors[8.0][0] == pytest.approx(1.2, abs=0.05)
    assert abs(errors[5.0][1]) > abs(errors[8.0][1])

    # the bench needs more rising crossings than 3 ns at 2.44 GHz holds
    assert all(math.isnan(value) for value in errors[3.0])


def test_cut_past_the_end_fails(tmp_path):
    sample = write_sample(tmp_path / "tt_1", 1.2, 0.8, stop_ns=4.0)
    with pytest.raises(quad.BenchError, match="ends before"):
        runlength.reading(sample, STARTS, 5.0)


def test_folder_without_both_waveforms_is_no_sample(tmp_path):
    write_sample(tmp_path / "whole", 1.0, 0.8, stop_ns=4.0)
    write_sample(tmp_path / "half", 1.0, 0.8, stop_ns=4.0, files=("i",))
    found = runlength.sample_folders(tmp_path, ["late", "early"])
    print(found)
    assert found == [tmp_path / "whole"]


# summary over samples

@pytest.fixture
def readings(monkeypatch):
    table = {}
    monkeypatch.setattr(runlength, "reading", lambda folder, starts, stop: table[folder][stop])
    return table


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_largest_difference_in_either_order(readings, order):
    readings.update({"a": {3.0: (1.30, 0.10), 8.0: (1.00, 0.01)}, "b": {3.0: (-0.20, 0.20), 8.0: (-0.10, 0.02)}})
    _, summary = runlength.compare(list(order), STARTS, stops=(3.0, 8.0))
    print(summary)
    assert summary[3.0][0] == pytest.approx(0.30)
    assert summary[3.0][1] == pytest.approx(0.20)
    assert summary[8.0][0] == 0


@pytest.mark.parametrize("ratio, past", [(quad.RATIO_LIMIT, 0), (quad.RATIO_LIMIT + 1e-6, 1), (-quad.RATIO_LIMIT - 1e-6, 1)])
def test_ratio_just_past_the_limit_is_counted(readings, ratio, past):
    readings.update({"a": {3.0: (1.0, ratio), 8.0: (1.0, 0.0)}})
    _, summary = runlength.compare(["a"], STARTS, stops=(3.0, 8.0))
    assert summary[3.0][2] == past


def test_unread_short_sample_is_counted(readings):
    readings.update({"a": {3.0: (math.nan, math.nan), 8.0: (1.0, 0.0)}, "b": {3.0: (1.1, 0.1), 8.0: (1.0, 0.0)}})
    _, summary = runlength.compare(["a", "b"], STARTS, stops=(3.0, 8.0))
    assert summary[3.0][3] == 1
    assert summary[3.0][0] == pytest.approx(0.1)


def test_unsettled_full_run_fails(readings):
    readings.update({"a": {3.0: (1.0, 0.1), 8.0: (math.nan, math.nan)}})
    with pytest.raises(RunLengthError, match="8 ns"):
        runlength.compare(["a"], STARTS, stops=(3.0, 8.0))


def test_no_runs_fail(tmp_path):
    arguments = argparse.Namespace(runs=str(tmp_path), out=str(tmp_path / "out"), source="a test")
    with pytest.raises(RunLengthError, match="no quad bench runs"):
        runlength.main(arguments)


def test_missing_netlist_fails(tmp_path):
    arguments = argparse.Namespace(runs=None, netlist=str(tmp_path / "qrxo.spice"), spec=str(ROOT / "specs" / "qrxo.toml"),
                                   build=str(ROOT / "build"), out=str(tmp_path / "out"), source="a test", jobs=1)
    with pytest.raises((RunLengthError, lo.BenchError), match="qrxo"):
        runlength.main(arguments)
