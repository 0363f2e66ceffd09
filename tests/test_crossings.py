"""Crossing bench tests"""

import json

from murqo import crossings


def test_bench_crossing_is_slow_transistors_with_fast_passives_when_hot_and_low():
    point = crossings.BENCH_CROSSING
    assert (point.process, point.res, point.cap, point.vdd, point.temp) == ("ss", "bcs", "bcs", 1.08, 125.0)


def test_gate_levels_come_from_the_same_transistors():
    slow, fast = (crossing.at(1.2, -40.0) for crossing in crossings.CROSSINGS)
    assert crossings.gate_condition(slow) == "slow_1.2V_-40C"
    assert crossings.gate_condition(fast) == "fast_1.2V_-40C"


def test_bench_without_settings_fails(tmp_path, monkeypatch, capsys):
    from test_lo import mixer_plan
    plan = tmp_path / "plan.json"
    plan.write_text(json.dumps(mixer_plan()))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert crossings.bench(["--plan", str(plan)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_bench_with_a_missing_plan_fails(tmp_path, capsys):
    assert crossings.bench(["--plan", str(tmp_path / "none.json")]) == 1
    assert "no such file" in capsys.readouterr().err
