"""Lock bench tests"""

import argparse
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from murqo import lag, lock
from murqo.lock import BenchError
from conftest import ROOT

STARTS = ROOT / lock.STARTS
HEADER = "start,ip,in,qp,qn,isp,isn,qsp,qsn\n"
GOOD = "1,0.495,0.650,0.495,0.650,0.483,0.390,0.483,0.390\n"


# drawing the starts

def test_same_seed_same_starts():
    assert lock.draw(8, 1) == lock.draw(8, 1)
    assert lock.draw(8, 1) != lock.draw(8, 2)


def test_starts_within_ranges_and_off_balance():
    starts = lock.draw(200, 7)
    for start in starts:
        for pair in (("ip", "in"), ("qp", "qn"), ("isp", "isn"), ("qsp", "qsn")):
            assert abs(start[pair[0]] - start[pair[1]]) >= lock.LEAST_DIFFERENTIAL
        assert all(0.05 <= start[node] <= 0.65 for node in lock.OUTPUTS)
        assert all(0.15 <= start[node] <= 0.55 for node in lock.TIMING)


def test_first_start_in_phase():
    first, *others = lock.draw(8, 7)
    assert [first[node] for node in ("ip", "in", "isp", "isn")] == [first[node] for node in ("qp", "qn", "qsp", "qsn")]
    assert any(start["qp"] != start["ip"] for start in others)


# committed starts

def test_committed_starts_are_the_script_output(tmp_path):
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "lock_starts.py", tmp_path / "benches")
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    subprocess.run([sys.executable, str(tmp_path / "benches" / "lock_starts.py")], check=True, env=environment)
    assert (tmp_path / "benches" / "lock_starts.csv").read_text() == STARTS.read_text()
    assert sorted(lock.read_starts(STARTS)) == list(range(1, 9))


# reading the starts

def test_missing_starts_fail(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        lock.read_starts(tmp_path / "starts.csv")


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    "start,ip,in,qp,qn,isp,isn,qsp\n" + GOOD,
    HEADER + "1,0.495,0.650,0.495,0.650,0.483,0.390,0.483\n",
    HEADER + "1,0.495,high,0.495,0.650,0.483,0.390,0.483,0.390\n",
    HEADER + "1.5,0.495,0.650,0.495,0.650,0.483,0.390,0.483,0.390\n",
    HEADER + GOOD + GOOD,
    HEADER + "1,0.495,0.651,0.495,0.650,0.483,0.390,0.483,0.390\n",
    HEADER + "1,0.495,0.650,0.495,0.650,0.149,0.390,0.483,0.390\n",
    HEADER + "1,0.495,0.650,0.495,0.650,0.483,0.390,0.483,nan\n",
    HEADER + "1,0.495,0.495,0.495,0.650,0.483,0.390,0.483,0.390\n",
    HEADER + "1,0.400,0.449,0.495,0.650,0.483,0.390,0.483,0.390\n",
], ids=["empty", "no starts", "header", "short row", "not a number", "start number", "repeated",
        "output just past range", "timing just past range", "nan", "balanced", "just too near balance"])
def test_garbled_starts_fail(tmp_path, text):
    path = tmp_path / "starts.csv"
    path.write_text(text)
    with pytest.raises(BenchError):
        lock.read_starts(path)


def test_starts_just_inside_limits(tmp_path):
    path = tmp_path / "starts.csv"
    path.write_text(HEADER + "4,0.400,0.450,0.05,0.650,0.150,0.550,0.483,0.390\n")
    assert lock.read_starts(path)[4]["in"] == 0.45


def test_initial_values():
    start = dict(zip(lock.OUTPUTS + lock.TIMING, (0.123, 0.5, 0.07, 0.48, 0.37, 0.25, 0.43, 0.2)))
    assert lock.initial(start) == {"ip": "{vdd-0.123}", "in": "{vdd-0.5}", "qp": "{vdd-0.07}", "qn": "{vdd-0.48}",
                                   "isp": "0.37", "isn": "0.25", "qsp": "0.43", "qsn": "0.2"}


# start of the run

def starts(wrong_sense=False):
    return argparse.Namespace(wrong_sense=wrong_sense, starts=STARTS)


def test_wrong_sense_start():
    assert lock.chosen_start(starts(True), {}) == ("wrong-sense", lag.WRONG)


@pytest.mark.parametrize("text", ["3", "3.0"])
def test_numbered_start(text):
    label, values = lock.chosen_start(starts(), {"SIGNOFF_START": text})
    assert (label, values) == ("start 3", lock.initial(lock.read_starts(STARTS)[3]))


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_START": "third"}, {"SIGNOFF_START": "9"},
                                         {"SIGNOFF_START": "0"}], ids=["missing", "not a number", "9", "0"])
def test_chosen_start_fails(environment):
    with pytest.raises(BenchError):
        lock.chosen_start(starts(), environment)


@pytest.mark.parametrize("text", ["3.5", "inf"])
def test_start_number_not_whole_fails(text):
    with pytest.raises(BenchError):
        lock.chosen_start(starts(), {"SIGNOFF_START": text})


# judging a run

def write_run(folder, shift_deg, files=("i", "q")):
    """Two 2.44 GHz sines of 0.4 V for 20 ns, Q behind I by the shift."""
    folder.mkdir()
    times = np.arange(0, 20e-9, 2e-12)
    waves = {"i": 0.4 * np.sin(2 * math.pi * 2.44e9 * times),
             "q": 0.4 * np.sin(2 * math.pi * 2.44e9 * times - math.radians(shift_deg))}
    for name in files:
        lines = [f" time v({name}p)-v({name}n)"] + [f" {time:.8e} {value:.8e}" for time, value in zip(times, waves[name])]
        (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")
    return folder


@pytest.mark.parametrize("shift_deg, locked", [(90.0, True), (-90.0, False)], ids=["Q behind", "Q ahead"])
def test_judge(tmp_path, shift_deg, locked):
    result, oscillation = lock.judge(write_run(tmp_path / "run", shift_deg))
    print(f"{result.reason}, phase {result.phase_deg:.2f} degrees, {oscillation.f_ghz:.5f} GHz")
    assert result.locked == locked
    assert oscillation.f_ghz == pytest.approx(2.44, rel=1e-3)


def test_judge_without_q_fails(tmp_path):
    with pytest.raises(BenchError, match="q.txt"):
        lock.judge(write_run(tmp_path / "run", 90.0, files=("i",)))
