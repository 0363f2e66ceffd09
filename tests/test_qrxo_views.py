"""QRXO netlist against layout tests"""

import collections
import json
import re
from pathlib import Path

import pytest

from murqo import blocks, cli
from murqo.devices import um
from murqo.kits import ihp_sg13g2 as kit

SIZES = {"sg13_lv_nmos": ("w", "l", "ng"), "rppd": ("w", "l", "b", "ps"), "cap_cmim": ("w", "l")}
GATES = tuple(gate for _, _, gate in blocks.Qrxo.lags)
LABELLED = ("ISP", "ISN", "QSP", "QSN", "IP", "IN", "QP", "QN") + GATES
LABEL_LAYERS = {kit.LAYERS[f"{metal}.label"] for metal in kit.METALS}

# Lists every PCell placement below the top cell, and the top cell's own instances, PCells and texts.
HIERARCHY = '''
import json
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
found = {"pcells": [], "children": [], "placed": [], "texts": []}

def sizes(cell):
    parameters = cell.pcell_parameters_by_name()
    return {name: str(parameters[name]) for name in ("w", "l", "ng", "b", "ps") if name in parameters}

def walk(cell, count):
    for instance in cell.each_inst():
        child = instance.cell
        if child.is_pcell_variant():
            found["pcells"].append({"pcell": child.pcell_declaration().name(), "count": count * instance.size(),
                                    "parameters": sizes(child)})
        else:
            walk(child, count * instance.size())

walk(top, 1)
for instance in top.each_inst():
    if instance.cell.is_pcell_variant():
        trans = instance.dcplx_trans
        found["placed"].append({"pcell": instance.cell.pcell_declaration().name(), "parameters": sizes(instance.cell),
                                "angle": trans.angle, "mirror": trans.is_mirror(), "x": trans.disp.x, "y": trans.disp.y})
found["children"] = [instance.cell.name for instance in top.each_inst()]
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each(pya.Shapes.STexts):
        found["texts"].append({"text": shape.text_string, "layer": [info.layer, info.datatype]})
print(json.dumps(found))
'''


def subcircuits(folder):
    """{cell: (ports, [(name, nets, model or cell, sizes)])} of every netlist in a folder."""
    found = {}
    for path in Path(folder).glob("*.spice"):
        cell, ports, lines = None, [], []
        for line in path.read_text().splitlines():
            fields = line.split()
            if not fields or line.startswith("*"):
                continue
            if fields[0].lower() == ".subckt":
                cell, ports = fields[1], fields[2:]
            elif fields[0][0] in "Xx":
                model = next((field for field in fields if field in SIZES), None)
                values = dict(field.split("=", 1) for field in fields if "=" in field)
                if model:
                    lines.append((model, tuple((name, values[name]) for name in SIZES[model])))
                else:
                    lines.append((fields[-1], None))
        if cell:
            found[cell] = (ports, lines)
    return found


def flattened(netlists, cell):
    """(PCell, sizes) of every device below a cell, subcircuits opened."""
    devices = []
    for master, sizes in netlists[cell][1]:
        if sizes is None:
            devices += flattened(netlists, master)
        else:
            devices.append((kit.PCELLS[master], sizes))
    return devices


def hierarchy(gds):
    script = Path(gds).with_suffix(".hierarchy.py")
    script.write_text(HIERARCHY)
    result = cli.klayout(["-zz", "-r", str(script), "-rd", f"gds={gds}"])
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout.strip().splitlines()[-1])


@pytest.fixture(scope="module")
def drawn(built, tmp_path_factory):
    print("reading: the qrxo's hierarchy", flush=True)
    folder = tmp_path_factory.mktemp("qrxo")
    gds = folder / "qrxo.gds"
    gds.write_bytes((built / "gds" / "qrxo.gds").read_bytes())
    return hierarchy(gds)


def test_netlist_ports_follow_the_block(built):
    print("checking: qrxo netlist ports", flush=True)
    netlists = subcircuits(built / "cells")
    assert netlists["qrxo"][0] == list(blocks.Qrxo.ports)


def test_flat_layout_has_the_flat_netlist_devices(built, drawn):
    print("checking: PCells of the flattened qrxo against the flattened netlist", flush=True)
    wanted = flattened(subcircuits(built / "cells"), "qrxo")
    drawn_devices = collections.Counter()
    for item in drawn["pcells"]:
        model = next(model for model in SIZES if kit.PCELLS[model] == item["pcell"])
        drawn_devices[(item["pcell"], tuple((name, item["parameters"][name]) for name in SIZES[model]))] += item["count"]
    assert drawn_devices == collections.Counter(wanted)


def test_flat_netlist_holds_both_cores_both_banks_the_diode_and_the_lags(built):
    print("checking: the qrxo netlist's instances", flush=True)
    block = blocks.read(built / "qrxo.sizes.json")
    netlists = subcircuits(built / "cells")
    masters = collections.Counter(master for master, _ in netlists["qrxo"][1])
    assert masters == {"rxo_core": 2, "cap_bank": 2, "sg13_lv_nmos": 1, "rppd": len(blocks.Qrxo.lags)}
    expected = len(block.core.instances()) * 2 + len(block.bank.instances()) * 2 + 1 + len(blocks.Qrxo.lags)
    assert len(flattened(netlists, "qrxo")) == expected


def test_top_cell_places_the_four_lags_alike_with_the_block_sizes(built, drawn):
    print("checking: the lag rppd in the qrxo's top cell", flush=True)
    lag = blocks.read(built / "qrxo.sizes.json").lag
    wanted = {"w": um(lag.w), "l": um(lag.l), "b": str(lag.b), "ps": um(lag.ps)}
    placed = [item for item in drawn["placed"] if item["pcell"] == kit.PCELLS["rppd"]]
    assert len(placed) == len(blocks.Qrxo.lags)
    assert all(item["parameters"] == wanted for item in placed), placed
    assert len({(item["angle"], item["mirror"]) for item in placed}) == 1, placed
    assert len({round(item["y"], 3) for item in placed}) == 1, placed

    # mirror pairs about the cell's axis
    centres = sorted(round(item["x"] + lag.w / 2, 3) for item in placed)
    middle = (centres[0] + centres[-1]) / 2
    assert [round(middle - centre, 3) for centre in centres] == [round(centre - middle, 3) for centre in reversed(centres)]


def test_gds_holds_the_core_and_the_bank_as_subcells(drawn):
    print("checking: rxo_core and cap_bank are subcells of qrxo", flush=True)
    children = collections.Counter(drawn["children"])
    assert children["rxo_core"] == 2
    assert children["cap_bank"] == 2


@pytest.mark.parametrize("port", blocks.Qrxo.ports)
def test_lef_has_every_port(built, port):
    text = (built / "lef" / "qrxo.lef").read_text()
    assert re.search(rf"(?m)^\s*PIN {port}\s*$", text), f"no PIN {port}"


def test_lef_has_no_pin_for_the_timing_nodes(built):
    print("checking: the timing nodes are not LEF pins", flush=True)
    pins = re.findall(r"(?m)^\s*PIN (\S+)\s*$", (built / "lef" / "qrxo.lef").read_text())
    assert sorted(pins) == sorted(blocks.Qrxo.ports)


@pytest.mark.parametrize("net", LABELLED)
def test_top_cell_labels_the_net(drawn, net):
    labels = [text for text in drawn["texts"] if text["text"] == net and tuple(text["layer"]) in LABEL_LAYERS]
    assert labels, f"no label {net} in the qrxo's top cell"


def test_timing_node_labels_are_on_metal3(drawn):
    print("checking: the timing nodes are labelled on Metal3", flush=True)
    for net in blocks.Qrxo.timing_nodes:
        layers = {tuple(text["layer"]) for text in drawn["texts"] if text["text"] == net}
        assert layers == {kit.LAYERS["Metal3.label"]}, f"{net} is labelled on {layers}"


def test_coupling_wires_are_equal_in_each_metal(built, tmp_path, capfd):
    print("checking: the four coupling wires in each metal, on both sides of their lags", flush=True)
    cli.draw(built / "qrxo.sizes.json", tmp_path / "qrxo.gds", tmp_path / "qrxo.lef")
    printed = capfd.readouterr().out
    fields = ("output", "metal5", "topmetal", "resistor", "lead", "gate")
    wires = [dict(zip(fields, found)) for found in re.findall(r"coupling wire from (\w+): Metal5 ([\d.]+) um, "
                                                                r"TopMetal1 ([\d.]+) um to (\w+), then Metal5 ([\d.]+) um to (\w+)", printed)]
    assert sorted((wire["output"], wire["resistor"], wire["gate"]) for wire in wires) == \
        sorted((output, f"R{name}", gate) for name, output, gate in blocks.Qrxo.lags)
    for field in ("metal5", "topmetal", "lead"):
        assert len({wire[field] for wire in wires}) == 1, wires
