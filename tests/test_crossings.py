"""Crossing bench tests"""

import json
from pathlib import Path

import pytest

from murqo import bench, crossings, spec as specification

SPEC = specification.load(Path(__file__).parent.parent / "specs" / "qrxo.toml")


def test_bench_crossing_is_slow_transistors_with_fast_passives_when_hot_and_low():
    point = crossings.BENCH_CROSSING
    assert (point.process, point.res, point.cap, point.vdd, point.temp) == ("ss", "bcs", "bcs", 1.08, 125.0)


def test_bench_crossing_is_listed():
    assert any(bench.Condition(*[getattr(point, part) for part in ("name", *bench.PARTS, "vdd", "temp")])
               .same(crossings.BENCH_CROSSING) for point in SPEC.crossing_grid())


def test_listed_crossings_pair_the_transistors_with_the_other_passives():
    assert [(point.process, point.res, point.cap) for point in SPEC.crossings] == [("ss", "bcs", "bcs"),
                                                                                   ("ff", "wcs", "wcs")]
    assert len(SPEC.crossing_grid()) == 18


def test_a_crossing_with_the_content_of_a_condition_fails(tmp_path):
    from test_bench import plan_with
    plan = plan_with([("slow_1.08V_125C", "ss", "bcs", "bcs", 1.08, 125.0)])
    with pytest.raises(bench.BenchError, match="not of a crossing"):
        crossings.run(crossings.BENCH_CROSSING, plan, tmp_path / "cells.spice", tmp_path, 1, tmp_path / "m.spice")


def test_bench_without_settings_fails(tmp_path, monkeypatch, capsys):
    from test_lo import mixer_plan
    plan = tmp_path / "plan.json"
    plan.write_text(json.dumps(mixer_plan()))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert crossings.signoff_bench(["--plan", str(plan)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_bench_with_a_missing_plan_fails(tmp_path, capsys):
    assert crossings.signoff_bench(["--plan", str(tmp_path / "none.json")]) == 1
    assert "no such file" in capsys.readouterr().err
