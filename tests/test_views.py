"""Netlist against layout tests"""

import collections
import json
import re
from pathlib import Path

import pytest

from murqo import blocks, cli
from murqo.devices import um
from murqo.kits import ihp_sg13g2 as kit

PCELLS = Path(__file__).with_name("pcells.py")
SIZES = {"sg13_lv_nmos": ("w", "l", "ng"), "rppd": ("w", "l", "b", "ps"), "cap_cmim": ("w", "l")}
CELLS = {"rxo_core": blocks.RelaxationCore, "cap_bank": blocks.CapBank, "qmixer": blocks.QuadMixer}

# the switch that each resize test widens, and by how many fingers
RESIZED = {"rxo_core": ("switch", 2), "cap_bank": ("band_switch", 1), "qmixer": ("switch", 2)}

# each I port of the mixer and the Q port that mirrors it about the cell's axis
MIRRORED = (("IFIP", "IFQP"), ("IFIN", "IFQN"), ("LOIP", "LOQP"), ("LOIN", "LOQN"))

# Lists the texts of a GDS's top cell and the boxes on its pin layers.
TEXTS = '''
import json
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
found = {"texts": [], "pins": []}
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each():
        if shape.is_text():
            found["texts"].append({"text": shape.text_string, "layer": [info.layer, info.datatype],
                                   "x": shape.dtext.x, "y": shape.dtext.y})
        elif info.datatype == 2:
            box = shape.dbbox()
            found["pins"].append([box.left, box.bottom, box.right, box.top])
print(json.dumps(found))
'''


def netlist_devices(path):
    """Ports and (PCell, sizes) of every instance of the one subcircuit in a netlist."""
    ports, devices = None, []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            ports = fields[2:]
        elif fields[0][0] in "Xx":
            model = next(field for field in fields if field in SIZES)
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            devices.append((kit.PCELLS[model], tuple((name, values[name]) for name in SIZES[model])))
    return ports, devices


def layout_devices(gds):
    result = cli.klayout(["-zz", "-r", str(PCELLS), "-rd", f"gds={gds}"])
    assert result.returncode == 0, result.stderr
    instances = json.loads(result.stdout.strip().splitlines()[-1])
    return [(item["pcell"], item["parameters"]) for item in instances if "pcell" in item]


def sized(drawn):
    """(PCell, sizes) of drawn instances, in the netlist's parameter order."""
    return [(pcell, tuple((name, parameters[name]) for name in SIZES[model])) for pcell, parameters in drawn
            for model in SIZES if kit.PCELLS[model] == pcell]


def lef_pins(path):
    """Width, height and {pin: [(layer, (x1, y1, x2, y2))]} of the one macro in a LEF file."""
    text = Path(path).read_text()
    width, height = map(float, re.search(r"SIZE (\S+) BY (\S+) ;", text).groups())
    pins = {}
    for name, body in re.findall(r"(?ms)^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", text):
        layer = None
        for line in body.splitlines():
            fields = line.split()
            if fields[:1] == ["LAYER"]:
                layer = fields[1]
            elif fields[:1] == ["RECT"]:
                pins.setdefault(name, []).append((layer, tuple(map(float, fields[1:5]))))
    return width, height, pins


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_ports_follow_the_block(built, cell):
    print(f"checking: {cell} netlist ports", flush=True)
    ports, _ = netlist_devices(built / "cells" / f"{cell}.spice")
    assert ports == list(CELLS[cell].ports)


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_has_no_multiplier(built, cell):
    text = (built / "cells" / f"{cell}.spice").read_text()
    assert not re.search(r"(?i)\bm\s*=", text)


@pytest.mark.parametrize("cell", CELLS)
def test_layout_pcells_have_the_netlist_sizes(built, cell):
    print(f"checking: {cell} PCell parameters against the netlist", flush=True)
    _, wanted = netlist_devices(built / "cells" / f"{cell}.spice")
    drawn = sized(layout_devices(built / "gds" / f"{cell}.gds"))
    assert collections.Counter(drawn) == collections.Counter(wanted)


@pytest.mark.parametrize("cell", CELLS)
def test_a_resized_device_reaches_both_views(built, tmp_path, cell):
    field, extra = RESIZED[cell]
    print(f"checking: a wider {field} in the {cell} netlist and layout", flush=True)
    block = blocks.read(built / f"{cell}.sizes.json")
    device = getattr(block, field)
    record = blocks.to_record(block)
    record[field]["w"] = round(device.w + extra * device.finger, 3)
    record[field]["ng"] = device.ng + extra
    sizes = tmp_path / f"{cell}.sizes.json"
    sizes.write_text(json.dumps(record))
    resized = blocks.from_record(record)

    from murqo import cli, netlist
    netlist.write(resized, tmp_path / "cells")
    cli.draw(sizes, tmp_path / f"{cell}.gds", tmp_path / f"{cell}.lef")
    _, wanted = netlist_devices(tmp_path / "cells" / f"{cell}.spice")
    drawn = sized(layout_devices(tmp_path / f"{cell}.gds"))
    switch = getattr(resized, field)
    shape = ("nmos", (("w", um(switch.w)), ("l", um(switch.l)), ("ng", str(switch.ng))))
    count = sum(1 for instance in resized.instances() if instance.device is switch)
    assert wanted.count(shape) == count
    assert drawn.count(shape) == count
    assert collections.Counter(drawn) == collections.Counter(wanted)


@pytest.mark.parametrize("cell, port", [(cell, port) for cell, kind in CELLS.items() for port in kind.ports])
def test_lef_has_every_port(built, cell, port):
    text = (built / "lef" / f"{cell}.lef").read_text()
    assert re.search(rf"(?m)^\s*PIN {port}\s*$", text), f"no PIN {port}"


@pytest.mark.parametrize("port", blocks.CapBank.ports)
def test_cap_bank_pin_reaches_its_edge(built, port):
    print(f"checking: cap_bank pin {port} at its edge", flush=True)
    _, height, pins = lef_pins(built / "lef" / "cap_bank.lef")
    shapes = pins[port]
    if port in ("SP", "SN"):
        assert any(layer in ("Metal3", "Metal4") and abs(box[3] - height) < 1e-6 for layer, box in shapes)
    elif port == "VSS":
        assert any(layer == "Metal1" for layer, _ in shapes)
    else:
        assert any(layer == "Metal2" and abs(box[1]) < 1e-6 for layer, box in shapes)


def test_cap_bank_timing_pins_mirror_each_other(built):
    print("checking: cap_bank SP and SN pins mirrored about the cell's axis", flush=True)
    width, _, pins = lef_pins(built / "lef" / "cap_bank.lef")
    mirrored = sorted((layer, (round(width - x2, 3), y1, round(width - x1, 3), y2)) for layer, (x1, y1, x2, y2) in pins["SP"])
    assert mirrored == sorted(pins["SN"])


def klayout_run(script, tmp_path, **values):
    """The JSON that a script prints on its last line when KLayout runs it with the given values."""
    path = tmp_path / "script.py"
    path.write_text(script)
    command = ["-zz", "-r", str(path)] + [part for name, value in values.items() for part in ("-rd", f"{name}={value}")]
    result = cli.klayout(command)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout.strip().splitlines()[-1])


@pytest.mark.parametrize("port", blocks.QuadMixer.ports)
def test_qmixer_pin_reaches_its_edge(built, port):
    print(f"checking: qmixer pin {port} at its edge", flush=True)
    width, height, pins = lef_pins(built / "lef" / "qmixer.lef")
    shapes = pins[port]
    if port.startswith("LO"):
        assert all(layer == "TopMetal1" and abs(box[3] - height) < 1e-6 for layer, box in shapes)
        half = [(box[0] + box[2]) / 2 < width / 2 for _, box in shapes]
        assert half == [port[2] == "I"] * len(shapes), f"{port} lies in the wrong half"
    elif port == "VSS":
        assert any(layer == "Metal1" for layer, _ in shapes)
    else:
        assert all(layer in ("Metal2", "Metal3") and abs(box[1]) < 1e-6 for layer, box in shapes)


def test_qmixer_rf_pin_lies_on_the_axis(built):
    print("checking: qmixer RF pin in the middle of the bottom edge", flush=True)
    width, _, pins = lef_pins(built / "lef" / "qmixer.lef")
    _, box = pins["RF"][0]
    assert abs((box[0] + box[2]) / 2 - width / 2) < 1e-6


@pytest.mark.parametrize("i_port, q_port", MIRRORED)
def test_qmixer_q_pins_mirror_the_i_pins(built, i_port, q_port):
    print(f"checking: qmixer {q_port} mirrors {i_port}", flush=True)
    width, _, pins = lef_pins(built / "lef" / "qmixer.lef")
    mirrored = sorted((layer, (round(width - x2, 3), y1, round(width - x1, 3), y2)) for layer, (x1, y1, x2, y2) in pins[i_port])
    assert mirrored == sorted(pins[q_port])


def test_qmixer_labels_the_gates_without_pins(built, tmp_path):
    print("checking: qmixer gate nets labelled in the top cell, without pin shapes", flush=True)
    found = klayout_run(TEXTS, tmp_path, gds=built / "gds" / "qmixer.gds")
    label_layers = {kit.LAYERS[f"{metal}.label"] for metal in kit.METALS}
    for gate in blocks.QuadMixer.gates:
        labels = [text for text in found["texts"] if text["text"] == gate and tuple(text["layer"]) in label_layers]
        assert len(labels) == 1, f"{gate} is labelled {len(labels)} times"
        x, y = labels[0]["x"], labels[0]["y"]
        assert not any(x1 <= x <= x2 and y1 <= y <= y2 for x1, y1, x2, y2 in found["pins"]), f"{gate} has a pin shape"
    pins = re.findall(r"(?m)^\s*PIN (\S+)\s*$", (built / "lef" / "qmixer.lef").read_text())
    assert sorted(pins) == sorted(blocks.QuadMixer.ports)


# Draws a guard ring whose sides hold contact rows that start between grid points, and lists its contacts.
RING = '''
import json
import sys
import pya

sys.path.insert(0, source)
from murqo.drawing import Drawing, Ring

layout = pya.Layout()
layout.dbu = 0.001
cell = layout.create_cell("ring")
Ring(Drawing(layout, cell), 0.0, 0.0, float(width), float(height))
contacts = layout.find_layer(6, 0)
print(json.dumps([[box.left, box.bottom, box.right, box.top] for box in
                  (shape.dbbox() for shape in cell.shapes(contacts).each())]))
'''


@pytest.mark.parametrize("width, height", [(10.0, 10.0), (10.005, 31.235), (20.005, 7.005)])
def test_ring_contacts_are_square(tmp_path, width, height):
    print(f"views: a {width:g} by {height:g} um ring", flush=True)
    boxes = klayout_run(RING, tmp_path, source=Path(__file__).resolve().parents[1] / "src", width=width, height=height)
    assert boxes
    sizes = {(round(right - left, 4), round(top - bottom, 4)) for left, bottom, right, top in boxes}
    assert sizes == {(0.16, 0.16)}


# Lists every PCell under a GDS's top cell, once for each time the hierarchy places it.
DEVICES = '''
import json
import pya

layout = pya.Layout()
layout.read(gds)
found = []


def walk(cell, count):
    for instance in cell.each_inst():
        child = instance.cell
        times = count * instance.size()
        if child.is_pcell_variant():
            parameters = child.pcell_parameters_by_name()
            found.extend([{"pcell": child.pcell_declaration().name(), "parameters": {name: str(parameters[name])
                           for name in ("w", "l", "ng", "b", "ps") if name in parameters}}] * times)
        else:
            walk(child, times)


walk(layout.top_cell(), 1)
print(json.dumps(found))
'''


def flattened_devices(folder, cell):
    """(PCell, sizes) of every device under a cell, through the subcircuits of the netlists in a folder."""
    bodies = {}
    for path in Path(folder).glob("*.spice"):
        name = None
        for line in path.read_text().splitlines():
            fields = line.split()
            if fields and fields[0].lower() == ".subckt":
                name = fields[1]
                bodies[name] = []
            elif fields and fields[0][0] in "Xx" and name:
                bodies[name].append(fields)
    found = []
    for fields in bodies[cell]:
        model = next((field for field in fields if field in SIZES), None)
        if model is None:
            found += flattened_devices(folder, fields[-1])
        else:
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            found.append((kit.PCELLS[model], tuple((name, values[name]) for name in SIZES[model])))
    return found


def test_lo_mixer_layout_has_the_netlist_devices(built, tmp_path):
    print("checking: lo_mixer PCells under both cells against the netlists", flush=True)
    text = (built / "cells" / "lo_mixer.spice").read_text()
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == list(blocks.LoMixer.ports)
    assert not re.search(r"(?i)\bm\s*=", text)
    wanted = flattened_devices(built / "cells", "lo_mixer")
    drawn = sized((item["pcell"], item["parameters"]) for item in klayout_run(DEVICES, tmp_path, gds=built / "gds" / "lo_mixer.gds"))
    print(f"checking: {len(wanted)} devices in the netlists, {len(drawn)} in the layout", flush=True)
    assert collections.Counter(drawn) == collections.Counter(wanted)


@pytest.mark.parametrize("port", blocks.LoMixer.ports)
def test_lo_mixer_pin(built, port):
    print(f"checking: lo_mixer pin {port}", flush=True)
    width, height, pins = lef_pins(built / "lef" / "lo_mixer.lef")
    assert sorted(pins) == sorted(blocks.LoMixer.ports)
    shapes = pins[port]
    if port in ("IP", "IN", "QP", "QN"):
        half = [(box[0] + box[2]) / 2 < width / 2 for _, box in shapes]
        assert all(layer == "Metal5" for layer, _ in shapes)
        assert half == [port[0] == "I"] * len(shapes), f"{port} lies in the wrong half"
        return
    if port == "VSS":
        assert any(layer == "Metal1" for layer, _ in shapes)
    edge = [box[0] < 1e-6 or box[1] < 1e-6 or abs(box[2] - width) < 1e-6 or abs(box[3] - height) < 1e-6 for _, box in shapes]
    assert all(edge), f"{port} does not reach the outer edge"


def test_lo_mixer_labels_the_gates_without_pins(built, tmp_path):
    print("checking: lo_mixer gate nets labelled in the top cell, without pin shapes", flush=True)
    found = klayout_run(TEXTS, tmp_path, gds=built / "gds" / "lo_mixer.gds")
    for gate in blocks.QuadMixer.gates:
        labels = [text for text in found["texts"] if text["text"] == gate and tuple(text["layer"]) == kit.LAYERS["Metal5.label"]]
        assert len(labels) == 1, f"{gate} is labelled {len(labels)} times"
        x, y = labels[0]["x"], labels[0]["y"]
        assert not any(x1 <= x <= x2 and y1 <= y <= y2 for x1, y1, x2, y2 in found["pins"]), f"{gate} has a pin shape"
