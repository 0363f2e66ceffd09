"""sg13_lv_nmos characterisation table"""

import dataclasses
import json
import math
import re
from pathlib import Path

import pytest

from murqo import characterise, ngspice
from murqo.characterise import NmosTable, Settings, TableError
from murqo.spec import Corner

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "build" / "characterisation" / "sg13_lv_nmos.json"
CASES = ROOT / "tests" / "cases" / "characterise"
TINY = Settings(processes=("tt",), temperatures=(27.0,), lengths=(0.13,), vds=(0.1, 1.0), vsb=(0.0, 0.3))


@pytest.fixture(scope="session")
def table():
    return characterise.ensure(TABLE)


def direct_op(folder, process, temp, l, w, ng, vgs, vds, vsb, step=1e-3):
    """Drain current from two op runs of one device, at vgs and at vgs + step."""
    deck = "\n".join([
        "sg13_lv_nmos direct operating point",
        f".lib {characterise.corner_library()} mos_{process}",
        f".temp {temp:g}",
        f"Vs s 0 dc {vsb!r}",
        f"Vg g s dc {vgs!r}",
        f"Vd d s dc {vds!r}",
        f"XM d g s 0 sg13_lv_nmos w={w:g}u l={l:g}u ng={ng}",
        ".control",
        "set num_threads=1",
        "op",
        "print i(vd)",
        f"alter vg dc = {vgs + step!r}",
        "op",
        "print i(vd)",
        ".endc",
        ".end",
        ""])
    output = characterise.run_ngspice(deck, folder)
    values = [-float(value) for value in re.findall(r"^i\(vd\) = (\S+)", output, re.MULTILINE)]
    assert len(values) == 2, f"expected two op results in:\n{output}"
    return values


# against a second simulation

def test_off_grid_point_matches_direct_op(table, tmp_path):
    bias = dict(vgs=0.553, vds=0.37, vsb=0.21)
    low, high = direct_op(tmp_path, "ff", 125, 0.13, 40, 8, **bias)
    current = table.current("ff", 125, 0.13, 40, **bias)
    gm = table.gm("ff", 125, 0.13, 40, current, bias["vds"], bias["vsb"])
    slope = (high - low) / 1e-3
    print(f"current {current:.4e} A, direct {low:.4e} A; gm {gm:.4e} S, finite difference {slope:.4e} S")
    assert current == pytest.approx(low, rel=0.03)
    assert gm == pytest.approx(slope, rel=0.05)


# consistency and sense

@pytest.mark.parametrize("process, temp, l, vgs, vds, vsb", [
    ("tt", 27, 0.13, 0.553, 0.37, 0.21),
    ("ss", -40, 0.5, 0.71, 1.1, 0.0),
    ("ff", 125, 0.5, 0.42, 0.15, 0.55),
    ("tt", 125, 0.13, 1.305, 0.8, 0.6),
])
def test_vgs_inverts_current(table, process, temp, l, vgs, vds, vsb):
    current = table.current(process, temp, l, 7.5, vgs, vds, vsb)
    assert table.vgs(process, temp, l, 7.5, current, vds, vsb) == pytest.approx(vgs, abs=1e-3)


@pytest.mark.parametrize("l", [0.13, 0.5])
def test_slow_corner_needs_more_vgs(table, l):
    slow = table.vgs("ss", 27, l, 10, 100e-6, 0.6, 0.0)
    fast = table.vgs("ff", 27, l, 10, 100e-6, 0.6, 0.0)
    assert slow > fast


@pytest.mark.parametrize("l", [0.13, 0.5])
def test_vgs_rises_with_vsb(table, l):
    assert table.vgs("tt", 27, l, 10, 100e-6, 0.6, 0.3) > table.vgs("tt", 27, l, 10, 100e-6, 0.6, 0.0)


@pytest.mark.parametrize("l", [0.13, 0.5])
def test_vdsat_smaller_at_smaller_current(table, l):
    small = table.vdsat("tt", 27, l, 10, 20e-6)
    large = table.vdsat("tt", 27, l, 10, 500e-6)
    print(f"L = {l} um: vdsat {small:.3f} V at 20 uA, {large:.3f} V at 500 uA")
    assert small < large


def test_vdsat_knee_rises_with_current(table):
    knee = table.vdsat("tt", 27, 0.5, 40, 1e-3)
    lower = table.vdsat("tt", 27, 0.5, 40, 0.5e-3)
    higher = table.vdsat("tt", 27, 0.5, 40, 2e-3)
    print(f"knee {lower:.4f} V at 0.5 mA, {knee:.4f} V at 1 mA, {higher:.4f} V at 2 mA")
    assert 0.05 < knee < 0.5
    assert lower < knee
    assert higher > knee


def test_vdsat_knee_near_square_law_overdrive(table):
    knee = table.vdsat("tt", 27, 0.5, 40, 1e-3)
    gm = table.gm("tt", 27, 0.5, 40, 1e-3, Settings().vdsat_vds)
    overdrive = 2 * 1e-3 / gm
    print(f"knee {knee:.4f} V, 2 Id / gm {overdrive:.4f} V with gm {gm:.4e} S")
    assert 0.5 < overdrive / knee < 2


def test_vdsat_knee_lies_on_the_curve(table):
    knee = table.vdsat("tt", 27, 0.5, 40, 1e-3)
    vgs = table.vgs("tt", 27, 0.5, 40, 1e-3, 1.0)
    low = table.current("tt", 27, 0.5, 40, vgs, 0.6)
    high = table.current("tt", 27, 0.5, 40, vgs, 1.0)
    line = high + (high - low) / 0.4 * (knee - 1.0)
    assert table.current("tt", 27, 0.5, 40, vgs, knee) == pytest.approx(0.95 * line, rel=1e-6)


def test_current_scales_with_width(table):
    narrow = table.current("tt", 27, 0.13, 10, 0.6, 0.5, 0.0)
    assert table.current("tt", 27, 0.13, 25, 0.6, 0.5, 0.0) == pytest.approx(2.5 * narrow, rel=1e-12)


def test_gate_capacitance_scales_with_width(table):
    narrow = table.gate_capacitance("tt", 27, 0.5, 10)
    assert narrow > 0
    assert table.gate_capacitance("tt", 27, 0.5, 40) == pytest.approx(4 * narrow, rel=1e-12)


def test_drain_capacitance_on_and_off(table):
    on = table.drain_capacitance("tt", 27, 0.13, 10, on=True)
    off = table.drain_capacitance("tt", 27, 0.13, 10, on=False)
    assert on > 0 and off > 0 and on != off


def test_longer_gate_has_more_capacitance(table):
    assert table.gate_capacitance("tt", 27, 0.5, 10) > table.gate_capacitance("tt", 27, 0.13, 10)


def test_grid_edges_are_accepted(table):
    assert table.current("tt", 27, 0.13, 10, 1.32, 1.32, 0.6) > 0
    assert table.current("tt", 27, 0.13, 10, 0.0, 0.05, 0.0) < 1e-6


# rejected questions

@pytest.mark.parametrize("change, word", [
    (dict(process="nokit"), "process"),
    (dict(temp=26.0), "temperature"),
    (dict(l=0.2), "length"),
    (dict(w=0.0), "width"),
    (dict(vgs=1.3201), "vgs"),
    (dict(vgs=-0.0001), "vgs"),
    (dict(vsb=0.6001), "vsb"),
    (dict(vsb=-0.0001), "vsb"),
    (dict(vds=1.3201), "vds"),
    (dict(vds=0.0499), "vds"),
])
def test_current_rejects(table, change, word):
    question = dict(process="tt", temp=27.0, l=0.13, w=10.0, vgs=0.6, vds=0.5, vsb=0.0) | change
    with pytest.raises(TableError, match=word):
        table.current(**question)


def test_unknown_process_is_rejected_everywhere(table):
    for ask in (lambda: table.vgs("nokit", 27, 0.13, 10, 1e-4, 0.5),
                lambda: table.gm("nokit", 27, 0.13, 10, 1e-4, 0.5),
                lambda: table.vdsat("nokit", 27, 0.13, 10, 1e-4),
                lambda: table.gate_capacitance("nokit", 27, 0.13, 10),
                lambda: table.drain_capacitance("nokit", 27, 0.13, 10, True)):
        with pytest.raises(TableError, match="nokit"):
            ask()


def test_current_beyond_the_grid_is_rejected(table):
    top = table.current("tt", 27, 0.13, 10, 1.32, 0.5, 0.0)
    assert table.vgs("tt", 27, 0.13, 10, top, 0.5, 0.0) == pytest.approx(1.32, abs=1e-9)
    with pytest.raises(TableError, match="exceeds"):
        table.vgs("tt", 27, 0.13, 10, top * 1.001, 0.5, 0.0)
    with pytest.raises(TableError, match="exceeds"):
        table.gm("tt", 27, 0.13, 10, top * 1.001, 0.5, 0.0)
    with pytest.raises(TableError, match="current"):
        table.vgs("tt", 27, 0.13, 10, -1e-6, 0.5, 0.0)


# files

def test_missing_file(tmp_path):
    path = tmp_path / "absent.json"
    with pytest.raises(TableError, match="absent.json"):
        NmosTable.load(path)


def test_garbled_json():
    with pytest.raises(TableError, match="truncated_table.json"):
        NmosTable.load(CASES / "truncated_table.json")


def test_garbled_corner(table, tmp_path):
    document = json.loads(TABLE.read_text())
    document["corners"][3]["current"][0].pop()
    path = tmp_path / "short_corner.json"
    path.write_text(json.dumps(document))
    with pytest.raises(TableError, match="short_corner.json"):
        NmosTable.load(path)


def test_other_version_is_stale(table, tmp_path):
    document = json.loads(TABLE.read_text())
    document["version"] = "0"
    path = tmp_path / "old_version.json"
    path.write_text(json.dumps(document))
    with pytest.raises(characterise.StaleTableError, match="old_version.json"):
        NmosTable.load(path)


def test_other_settings_are_stale_and_rebuilt(tmp_path):
    path = tmp_path / "tiny.json"
    characterise.build(path, TINY)
    tiny = NmosTable.load(path, TINY)
    assert tiny.current("tt", 27, 0.13, 10, 0.8, 0.5, 0.1) > 0
    with pytest.raises(characterise.StaleTableError, match="tiny.json"):
        NmosTable.load(path)

    rebuilt = characterise.ensure(path)
    assert rebuilt.settings == Settings()
    assert rebuilt.current("ff", 125, 0.5, 10, 0.8, 0.5, 0.45) > 0


def test_reader_settings_do_not_make_a_table_stale(table, tmp_path):
    document = json.loads(TABLE.read_text())
    document["settings"].update(vdsat_vds=1.0, vdsat_fraction=0.95)
    path = tmp_path / "older_reader.json"
    path.write_text(json.dumps(document))
    assert NmosTable.load(path).vdsat("tt", 27, 0.5, 40, 1e-3) == table.vdsat("tt", 27, 0.5, 40, 1e-3)

    looser = NmosTable.load(TABLE, dataclasses.replace(Settings(), vdsat_fraction=0.9))
    assert looser.vdsat("tt", 27, 0.5, 40, 1e-3) < table.vdsat("tt", 27, 0.5, 40, 1e-3)


def test_ensure_keeps_a_current_table(tmp_path):
    path = tmp_path / "kept.json"
    characterise.build(path, TINY)
    stamp = path.stat().st_mtime_ns
    characterise.ensure(path, TINY)
    assert path.stat().st_mtime_ns == stamp


# build failures

def test_ngspice_error_fails_the_build(tmp_path, monkeypatch):
    deck = characterise.corner_deck
    monkeypatch.setattr(characterise, "corner_deck",
                        lambda *arguments: deck(*arguments).replace(".endc", "alter vd dc = nosuchvector\n.endc"))
    path = tmp_path / "failed.json"
    with pytest.raises(RuntimeError, match="ngspice failed"):
        characterise.build(path, TINY)
    assert not path.exists()


def test_missing_kit_fails_the_build(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    path = tmp_path / "failed.json"
    with pytest.raises(RuntimeError, match="nokit"):
        characterise.build(path, TINY)
    assert not path.exists()


@pytest.mark.parametrize("name, word", [
    ("short_row.txt", "4 values"),
    ("nan_row.txt", "non-finite"),
    ("unparsed_row.txt", "unparsed"),
    ("absent.txt", "absent.txt"),
])
def test_bad_sweep_output_is_rejected(name, word):
    with pytest.raises(RuntimeError, match=word):
        characterise.read_columns(CASES / name, 5)


def test_bad_settings_are_rejected(tmp_path):
    with pytest.raises(ValueError, match="vds"):
        characterise.build(tmp_path / "t.json", dataclasses.replace(TINY, vds=(1.0, 0.1)))
    with pytest.raises(ValueError, match="length"):
        characterise.build(tmp_path / "t.json", dataclasses.replace(TINY, lengths=(0.1,)))
    with pytest.raises(ValueError, match="vdsat_fit_low"):
        characterise.build(tmp_path / "t.json", dataclasses.replace(TINY, vdsat_fit_low=1.0))


def test_command_needs_a_path():
    assert characterise.main([]) == 2


def test_gate_drain_capacitance_against_a_second_run(table, tmp_path):
    print("running: one AC point of sg13_lv_nmos at the capacitance bias", flush=True)
    settings = Settings()
    omega = 2 * math.pi * settings.capacitance_frequency
    body = "\n".join([
        f"vs s 0 dc {settings.capacitance_vsb:g}",
        f"vg g s dc {settings.capacitance_vgs:g} ac 1",
        f"vd d s dc {settings.capacitance_vds:g} ac 0",
        "xm d g s 0 sg13_lv_nmos w=20u l=0.13u ng=4",
        ".control",
        f"ac lin 1 {settings.capacitance_frequency:g} {settings.capacitance_frequency:g}",
        f"let cgd = imag(i(vd)) / {omega!r}",
        "print cgd",
        ".endc",
    ])
    corner = Corner("tt", "tt", 1.2, 27.0)
    printed = ngspice.values(ngspice.simulate(corner, body, tmp_path, name="cgd"))
    assert printed["cgd"] > 0
    assert table.gate_drain_capacitance("tt", 27.0, 0.13, 20.0) == pytest.approx(printed["cgd"], rel=0.05)
    assert table.gate_drain_capacitance("tt", 27.0, 0.13, 20.0) < table.gate_capacitance("tt", 27.0, 0.13, 20.0)
