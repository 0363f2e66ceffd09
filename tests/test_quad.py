"""Quadrature bench tests"""

import json
import math

import numpy as np
import pytest

from murqo import lo, quad
from murqo.quad import FAILED_DEG, BenchError
from conftest import ROOT

STARTS = (110.0, 70.0)
HEADER = "start,phase_deg,ip,in,qp,qn,isp,isn,qsp,qsn\n"
LATE = "late,110,0.0994,0.5149,0.5089,0.0349,0.3674,0.3694,0.4330,0.2890\n"
EARLY = "early,70,0.0994,0.5149,0.3940,0.1378,0.3674,0.3694,0.4216,0.2647\n"


def finals(error, ratio):
    """Final phases of two runs that decay from their starts toward 90 + error, to ratio of the start."""
    return [90 + error + (start - 90 - error) * ratio for start in STARTS]


# correction on synthetic tracks

@pytest.mark.parametrize("error", [1.5, -1.5])
@pytest.mark.parametrize("ratio", [0.1, 0.25])
def test_correction_recovers_the_error(error, ratio):
    # read the decay exp(-t / tau) at the time it has fallen to the ratio
    tau = 2e-9
    time = tau * math.log(1 / ratio)
    phases = finals(error, math.exp(-time / tau))
    reading = quad.correct(STARTS, phases)

    # At r = 0.25 and e = 1.5 the finals are 96.125 and 86.125, so the mean error is 1.125 and 1.125 / 0.75 = 1.5.
    plain = sum(phases) / 2 - 90
    print(f"e {error:+g}, r {ratio:g}: reading {reading.error_deg:+.4f}, plain mean {plain:+.4f} degrees")
    assert reading.stands, reading.reason
    assert reading.ratio == pytest.approx(ratio, abs=1e-9)
    assert reading.mean_error_deg == pytest.approx(error * (1 - ratio), abs=1e-9)
    assert reading.error_deg == pytest.approx(error, abs=0.01)

    # check that the tolerance catches no correction and a correction off by a factor of 2
    for wrong in (plain, plain / (1 - ratio / 2), plain / (1 - 2 * ratio)):
        assert abs(wrong - error) > 0.01


# limit of r on both sides

@pytest.mark.parametrize("ratio, stands", [(0.299, True), (0.301, False), (-0.299, True), (-0.301, False)])
def test_ratio_limit(ratio, stands):
    reading = quad.correct(STARTS, finals(1.5, ratio))
    print(f"r {ratio:+g}: {reading.reason}")
    assert reading.ratio == pytest.approx(ratio, abs=1e-9)
    assert reading.stands is stands
    if stands:
        assert reading.error_deg == pytest.approx(1.5, abs=1e-9)
    else:
        assert reading.error_deg == FAILED_DEG
        assert "exceeds 0.3" in reading.reason


# order of the starts

def test_swapped_pair_gives_the_same_reading():
    ahead = quad.correct(STARTS, finals(1.5, 0.25))
    behind = quad.correct(STARTS[::-1], finals(1.5, 0.25)[::-1])
    assert behind.stands, behind.reason
    assert behind.error_deg == pytest.approx(ahead.error_deg, abs=1e-12)
    assert behind.ratio == pytest.approx(ahead.ratio, abs=1e-12)


def test_swapped_finals_read_as_an_overshoot():
    # Both runs share one decay x(t) in the linear model, so finals in the other order are a run that
    # overshot to x = -0.25, whose mean error of 1.125 degrees corrects to 1.125 / 1.25 = 0.9.
    reading = quad.correct(STARTS, finals(1.5, 0.25)[::-1])
    print(f"swapped finals: {reading.reason}, reading {reading.error_deg:g}")
    assert reading.ratio == pytest.approx(-0.25, abs=1e-9)
    assert reading.error_deg == pytest.approx(0.9, abs=1e-9)


# bad arguments

@pytest.mark.parametrize("starts, phases, limit", [
    ((90.0, 90.0), (91.0, 89.0), 0.3),
    (STARTS, (91.0, math.nan), 0.3),
    (STARTS, (91.0, 89.0, 90.0), 0.3),
    (STARTS, (91.0, 89.0), 0),
    (STARTS, (91.0, 89.0), 1),
    (STARTS, (91.0, 89.0), True),
], ids=["same starts", "nan final", "three finals", "limit 0", "limit 1", "limit True"])
def test_bad_arguments_raise(starts, phases, limit):
    with pytest.raises(BenchError):
        quad.correct(starts, phases, limit=limit)


# reading the starts

def test_committed_starts():
    starts = quad.read_starts(ROOT / quad.STARTS)
    assert [(name, phase) for name, phase, _ in starts] == [("late", 110.0), ("early", 70.0)]
    assert starts[0][2]["qp"] == 0.5202


def test_starts_just_inside_range(tmp_path):
    path = tmp_path / "starts.csv"
    path.write_text("# comment\n" + HEADER + LATE + "early,70,0,1.0,0.3940,0.1378,0.3674,0.3694,0.4216,0.2647\n")
    assert quad.read_starts(path)[1][2]["in"] == 1.0


def test_missing_starts_fail(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        quad.read_starts(tmp_path / "starts.csv")


@pytest.mark.parametrize("text", [
    "",
    HEADER.replace("phase_deg", "phase") + LATE + EARLY,
    HEADER + LATE + EARLY.replace("0.3940", "low"),
    HEADER + LATE + EARLY.replace("0.3940", "1.001"),
    HEADER + LATE + EARLY.replace("0.3940", "-0.001"),
    HEADER + LATE + EARLY.replace(",70,", ",nan,"),
    HEADER + LATE + EARLY.replace(",0.2647", ""),
    HEADER + LATE,
    HEADER + LATE + LATE + EARLY,
    HEADER + LATE + EARLY.replace(",70,", ",110,"),
], ids=["empty", "header", "not a number", "above 1 V", "below 0 V", "nan phase", "short row", "one start",
        "three starts", "same phase"])
def test_garbled_starts_fail(tmp_path, text):
    path = tmp_path / "starts.csv"
    path.write_text(text)
    with pytest.raises(BenchError):
        quad.read_starts(path)


# final phase of a run

def write_run(folder, shift_deg, dead=(), files=("i", "q")):
    """Two 2.44 GHz sines of 0.4 V for 10 ns, Q behind I by the shift."""
    folder.mkdir()
    times = 0.37e-12 + np.arange(0, 10e-9, 1e-12)
    waves = {"i": 0.4 * np.sin(2 * math.pi * 2.44e9 * times),
             "q": 0.4 * np.sin(2 * math.pi * 2.44e9 * times - math.radians(shift_deg))}
    for name in files:
        values = np.zeros_like(times) if name in dead else waves[name]
        lines = [f" time v({name}p)-v({name}n)"] + [f" {time:.8e} {value:.8e}" for time, value in zip(times, values)]
        (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")
    return folder


def test_final_phase(tmp_path):
    phase, frequency, reason = quad.final_phase(write_run(tmp_path / "run", 92.0))
    print(f"{reason}: {phase:.4f} degrees, {frequency:.6f} GHz")
    assert reason == "settled"
    assert phase == pytest.approx(92.0, abs=0.05)
    assert frequency == pytest.approx(2.44, rel=1e-3)


def test_dead_q_reads_nan(tmp_path):
    phase, _, reason = quad.final_phase(write_run(tmp_path / "run", 92.0, dead=("q",)))
    print(reason)
    assert math.isnan(phase)
    assert reason.startswith("Q:")


def test_missing_q_fails(tmp_path):
    with pytest.raises(BenchError, match="q.txt"):
        quad.final_phase(write_run(tmp_path / "run", 92.0, files=("i",)))


# settings of the bench

def test_main_without_header_fails(tmp_path, monkeypatch, capsys):
    # write a plan that bench.read_plan takes, because build/ is empty in a clean clone
    plan = {"band_ghz": [2.4, 2.4835], "reference_a": 1e-4, "load_f": 1e-15, "codes": list(range(lo.PLACES)),
            "bits": [[0] * 5] * lo.PLACES, "predicted_ghz": {}, "start": {}, "conditions": {}, "crossings": {}}
    path = tmp_path / "qrxo.plan.json"
    path.write_text(json.dumps(plan))
    for setting in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(setting, raising=False)

    assert quad.main(["--plan", str(path)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
