"""Tests of what the command benches share: the band plan's condition for a sign-off corner, by its content"""

import ast
import json
from pathlib import Path

import pytest

from murqo import band, bench, lo, spec as specification
from murqo.bench import BenchError, Condition
from murqo.lo import Run

ROOT = Path(__file__).parent.parent
SPEC = specification.load(ROOT / "specs" / "qrxo.toml")
MODELS = "/pdk/ihp-sg13g2/libs.tech/ngspice/models"


def header_text(process, res, cap, mismatch=False, models=MODELS):
    """A header laid out as signoff writes one for the kit (its .lib lines, seed, temperature and supply)."""
    end = "_mismatch" if mismatch else ""
    diode = process if process in ("ss", "ff") else "tt"
    return "\n".join([f".lib {models}/cornerMOSlv.lib mos_{process}{end}",
                      f".lib {models}/cornerMOShv.lib mos_{process}{end}",
                      f".lib {models}/cornerRES.lib res_{res}{end}",
                      f".lib {models}/cornerCAP.lib cap_{cap}{end}",
                      f".lib {models}/cornerHBT.lib hbt_typ{end}",
                      f".lib {models}/cornerDIO.lib dio_{diode}",
                      f".include {models}/sg13g2_bondpad.lib",
                      ".option seed=7", ".temp 27", ".param vdd=1.2", ""])


def environment(tmp_path, text, name="tt", vdd="1.2", temp="27", process=None):
    header = tmp_path / f"header_{len(list(tmp_path.iterdir()))}.spice"
    header.write_text(text)
    found = {"SIGNOFF_HEADER": str(header), "SIGNOFF_CORNER": name, "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": temp}
    if process is not None:
        found["SIGNOFF_PROCESS"] = process
    return found


def plan_with(conditions, crossings=()):
    """A plan's conditions and crossings from (name, process, res, cap, vdd, temp) tuples, in the order given."""
    def table(entries):
        return {name: {"process": process, "res": res, "cap": cap, "vdd": vdd, "temp": temp}
                for name, process, res, cap, vdd, temp in entries}
    return {"conditions": table(conditions), "crossings": table(crossings)}


def real_plan():
    """The conditions and crossings that murqo size writes for the specification."""
    return {"conditions": {point.name: band.content(point) for point in SPEC.grid("frequency")},
            "crossings": {point.name: band.content(point) for point in SPEC.crossing_grid()}}


# a sign-off corner

def test_a_corner_that_matches(tmp_path):
    found = bench.condition(real_plan(), environment(tmp_path, header_text("ss", "wcs", "wcs"), "slow", "1.08", "125",
                                                     "ss"))
    assert found.name == "slow_1.08V_125C" and not found.crossing


def test_the_same_corner_under_another_name(tmp_path):
    for name in ("slow", "renamed", ""):
        found = bench.condition(real_plan(), environment(tmp_path, header_text("ss", "wcs", "wcs"), name, "1.08", "125"))
        assert found.name == "slow_1.08V_125C" and not found.crossing


@pytest.mark.parametrize("corner", [corner.name for corner in SPEC.corners])
def test_mismatch_header_at_each_corner(tmp_path, corner):
    point = SPEC.corner(corner)
    text = header_text(point.process, point.res, point.cap, mismatch=True)
    assert "_mismatch" in text
    found = bench.condition(real_plan(), environment(tmp_path, text, corner, f"{point.vdd:g}", f"{point.temp:g}",
                                                     point.process))
    print(corner, found)
    expected = {"tt": "tt_1.2V_27C", "slow": "slow_1.08V_125C", "fast": "fast_1.32V_-40C",
                "fast_hot": "fast_1.08V_125C"}[corner]
    assert found.name == expected and not found.crossing


def test_a_listed_crossing(tmp_path):
    found = bench.condition(real_plan(), environment(tmp_path, header_text("ss", "bcs", "bcs"), "odd", "1.08", "125"))
    assert found.name == "ss_bcs_1.08V_125C" and found.crossing
    found = bench.condition(real_plan(), environment(tmp_path, header_text("ff", "wcs", "wcs", True), "x", "1.2", "-40"))
    assert found.name == "ff_wcs_1.2V_-40C" and found.crossing


def test_a_condition_comes_before_a_crossing_of_the_same_content():
    plan = plan_with([("a", "ss", "bcs", "bcs", 1.08, 125.0)], [("b", "ss", "bcs", "bcs", 1.08, 125.0)])
    found = bench.plan_condition(plan, Condition("", "ss", "bcs", "bcs", 1.08, 125.0))
    assert found.name == "a" and not found.crossing


@pytest.mark.parametrize("models, vdd, temp", [
    (("tt", "bcs", "bcs"), "1.2", "27"),
    (("ss", "wcs", "bcs"), "1.08", "125"),
    (("ss", "bcs", "bcs"), "1.1", "125"),
    (("ss", "wcs", "wcs"), "1.08", "124"),
], ids=["tt with bcs", "mixed passives", "crossing off the grid", "slow one degree off"])
def test_an_unlisted_corner_fails(tmp_path, models, vdd, temp):
    with pytest.raises(BenchError, match="matches no condition") as caught:
        bench.condition(real_plan(), environment(tmp_path, header_text(*models), "tt", vdd, temp))
    print(caught.value)


@pytest.mark.parametrize("old, new", [
    ("mos_tt", "mos_xx"), ("res_typ", "res_typ_stat"), ("cap_typ", "cap_low"), ("mos_tt", "res_typ"),
    ("res_typ", "res_typ_mismatch_mismatch"),
], ids=["transistors", "stat", "capacitors", "prefix", "twice"])
def test_an_unknown_section_fails(tmp_path, old, new):
    text = header_text("tt", "typ", "typ").replace(f"cornerMOSlv.lib {old}" if old.startswith("mos")
                                                   else f"lib {old}", f"cornerMOSlv.lib {new}" if old.startswith("mos")
                                                   else f"lib {new}", 1)
    assert text != header_text("tt", "typ", "typ")
    with pytest.raises(BenchError, match="not one of"):
        bench.condition(real_plan(), environment(tmp_path, text))


@pytest.mark.parametrize("dropped", ["cornerRES", "cornerCAP", "cornerMOSlv"])
def test_a_header_without_a_model_line_fails(tmp_path, dropped):
    text = "\n".join(line for line in header_text("tt", "typ", "typ").splitlines() if dropped not in line)
    with pytest.raises(BenchError, match="no .lib line sets"):
        bench.condition(real_plan(), environment(tmp_path, text))


@pytest.mark.parametrize("text", [
    header_text("tt", "typ", "typ").replace("cornerRES.lib res_typ", "cornerRES.lib"),
    header_text("tt", "typ", "typ").replace("cornerCAP.lib cap_typ", "cornerCAP.lib cap_typ extra"),
    header_text("tt", "typ", "typ") + f".lib {MODELS}/cornerRES.lib res_bcs\n",
    "\x00\x01 not a header",
    "",
], ids=["no section", "extra word", "two resistor corners", "binary", "empty"])
def test_a_garbled_header_fails(tmp_path, text):
    with pytest.raises(BenchError):
        bench.condition(real_plan(), environment(tmp_path, text))


def test_an_undecodable_or_missing_header_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_bytes(b"\xff\xfe\xfa")
    settings = {"SIGNOFF_HEADER": str(path), "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}
    with pytest.raises(BenchError, match="cannot be read"):
        bench.condition(real_plan(), settings)
    with pytest.raises(BenchError, match="no such header"):
        bench.condition(real_plan(), dict(settings, SIGNOFF_HEADER=str(tmp_path / "none.spice")))


@pytest.mark.parametrize("change", [
    {"SIGNOFF_VDD": None}, {"SIGNOFF_TEMP": None}, {"SIGNOFF_HEADER": None}, {"SIGNOFF_VDD": "high"},
    {"SIGNOFF_TEMP": "nan"}, {"SIGNOFF_PROCESS": "ff"}, {"SIGNOFF_PROCESS": "nokit"},
], ids=["no supply", "no temperature", "no header", "supply not a number", "temperature not finite",
        "process of other transistors", "process of no kit"])
def test_a_missing_or_garbled_setting_fails(tmp_path, change):
    settings = environment(tmp_path, header_text("tt", "typ", "typ"), process="tt")
    assert bench.condition(real_plan(), settings).name == "tt_1.2V_27C"
    for key, value in change.items():
        if value is None:
            settings.pop(key)
        else:
            settings[key] = value
    with pytest.raises(BenchError):
        bench.condition(real_plan(), settings)


# the plan's conditions

TT = ("tt_1.2V_27C", "tt", "typ", "typ", 1.2, 27.0)
SLOW = ("slow_1.08V_125C", "ss", "wcs", "wcs", 1.08, 125.0)


@pytest.mark.parametrize("order", [(TT, SLOW), (SLOW, TT)], ids=["tt first", "slow first"])
def test_two_plan_conditions_in_both_orders(order):
    plan = plan_with(order)
    assert bench.plan_condition(plan, Condition("x", *TT[1:])).name == "tt_1.2V_27C"
    assert bench.plan_condition(plan, Condition("x", *SLOW[1:])).name == "slow_1.08V_125C"


@pytest.mark.parametrize("order", [(SLOW, ("copy",) + SLOW[1:]), (("copy",) + SLOW[1:], SLOW)],
                         ids=["copy last", "copy first"])
def test_two_conditions_of_the_same_content_fail_in_both_orders(order):
    with pytest.raises(BenchError, match="same content"):
        bench.plan_condition(plan_with(order), Condition("x", *SLOW[1:]))


def test_two_crossings_of_the_same_content_fail():
    crossing = ("a", "ss", "bcs", "bcs", 1.08, 125.0)
    with pytest.raises(BenchError, match="same content"):
        bench.plan_condition(plan_with([TT], [crossing, ("b",) + crossing[1:]]), Condition("x", *crossing[1:]))


@pytest.mark.parametrize("plan", [
    {"conditions": {"tt": {"process": "tt", "res": "typ", "cap": "typ", "vdd": "1.2", "temp": 27.0}}, "crossings": {}},
    {"conditions": {"tt": {"process": "tt", "vdd": 1.2, "temp": 27.0}}, "crossings": {}},
    {"conditions": {"tt": {"process": "tt", "res": "typ", "cap": "typ", "vdd": True, "temp": 27.0}}, "crossings": {}},
    {"conditions": {"tt": ["tt", "typ", "typ", 1.2, 27.0]}, "crossings": {}},
    {"conditions": list(plan_with([TT])["conditions"]), "crossings": {}},
    plan_with([TT])["conditions"],
    {"crossings": {}},
    {"conditions": plan_with([TT])["conditions"], "crossings": {"a": {"process": "ss"}}},
    {"conditions": plan_with([TT])["conditions"], "crossings": None},
], ids=["supply as text", "no passives", "supply as a truth value", "list condition", "list of names",
        "no crossings key", "no conditions", "garbled crossing", "crossings not a table"])
def test_a_garbled_plan_fails(plan):
    with pytest.raises(BenchError):
        bench.plan_condition(plan, Condition("x", "ss", "bcs", "bcs", 1.08, 125.0))


def test_read_plan_needs_conditions_and_crossings(tmp_path):
    from test_lo import mixer_plan
    for key in ("conditions", "crossings"):
        plan = mixer_plan()
        plan.pop(key)
        path = tmp_path / "plan.json"
        path.write_text(json.dumps(plan))
        with pytest.raises(BenchError, match="not a band plan"):
            bench.read_plan(path)


# the code for a corner

def test_a_listed_crossing_searches(monkeypatch):
    plan = {"band_ghz": [2.4, 2.48], "predicted_ghz": {"a": [2.7 - 0.02 * place for place in range(32)],
                                                        "b": [2.6 - 0.02 * place for place in range(32)]}}
    simulated = []

    def simulator(plan_given, header, cells, folder, log, cell, name):
        assert name == "ss_bcs_1.08V_125C" and cell == "lo_mixer"

        def simulate(place):
            simulated.append(place)
            # the cores run 2 % above the mean prediction
            return Run(place, True, 1.02 * (2.65 - 0.02 * place), 800.0, 9.0, "steady")
        return simulate

    monkeypatch.setattr(lo, "simulator", simulator)
    crossing = Condition("ss_bcs_1.08V_125C", "ss", "bcs", "bcs", 1.08, 125.0, crossing=True)
    place, f_ghz = lo.code(plan, crossing, "h", "c", "f", print)
    print(simulated, place, f_ghz)
    assert simulated and simulated[-1] == place and f_ghz == pytest.approx(1.02 * (2.65 - 0.02 * place))
    assert lo.inside(1.02 * (2.65 - 0.02 * place), (2.4, 2.48))


def test_a_plan_condition_takes_its_code_without_a_run(monkeypatch):
    plan = {"band_ghz": [2.4, 2.48], "predicted_ghz": {"a": [2.7 - 0.02 * place for place in range(32)]}}
    monkeypatch.setattr(lo, "simulator", lambda *arguments: pytest.fail("a plan condition must not search"))
    place, f_ghz = lo.code(plan, Condition("a", "tt", "typ", "typ", 1.2, 27.0), "h", "c", "f", print)
    assert place == lo.best_place(plan, "a") == 13 and f_ghz == plan["predicted_ghz"]["a"][13]


# the benches form no import circle

def imports(path):
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module == "murqo":
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("murqo."):
            found.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            found |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("murqo.")}
    return found


def circles(graph):
    """Every module that reaches itself through the imports of graph {module: {module}}."""
    found = []
    for start in graph:
        seen, stack = set(), list(graph[start])
        while stack:
            module = stack.pop()
            if module == start:
                found.append(start)
                break
            if module in seen or module not in graph:
                continue
            seen.add(module)
            stack.extend(graph[module])
    return found


def test_no_module_of_the_package_imports_itself_round_a_circle():
    modules = {path.stem: path for path in (ROOT / "src" / "murqo").glob("*.py")}
    graph = {name: imports(path) & set(modules) for name, path in modules.items()}
    assert {"lo", "qmixer"} <= set(graph) and "qmixer" in graph["lo"]
    assert circles(graph) == []


def test_the_circle_check_finds_a_circle():
    assert circles({"lo": {"qmixer"}, "qmixer": {"bench", "lo"}, "bench": set()}) == ["lo", "qmixer"]
    assert circles({"lo": {"qmixer"}, "qmixer": {"bench"}, "bench": set()}) == []


# a study's setting

def test_a_study_without_its_netlist_fails(tmp_path):
    import argparse
    from test_lo import mixer_plan
    (tmp_path / "qrxo.plan.json").write_text(json.dumps(dict(mixer_plan(), **real_plan())))
    arguments = argparse.Namespace(spec=str(ROOT / "specs" / "qrxo.toml"), build=str(tmp_path),
                                   netlist=str(tmp_path / "none.spice"))
    with pytest.raises(BenchError, match="no extracted lo_mixer"):
        bench.study_setting(arguments)
    (tmp_path / "cells.spice").write_text("* a netlist\n")
    arguments.netlist = str(tmp_path / "cells.spice")
    *_, condition, source = bench.study_setting(arguments)
    assert condition.name == "tt_1.2V_27C" and source == tmp_path / "cells.spice"
