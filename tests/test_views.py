"""Netlist against layout tests"""

import collections
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from murqo import blocks
from murqo.kits import ihp_sg13g2 as kit

PCELLS = Path(__file__).with_name("pcells.py")
SIZES = {"sg13_lv_nmos": ("w", "l", "ng"), "rppd": ("w", "l", "b", "ps"), "cap_cmim": ("w", "l")}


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
    environment = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ.get("PDK_ROOT", "/opt/pdk"), kit.NAME, "libs.tech", "klayout")))
    result = subprocess.run(["klayout", "-zz", "-r", str(PCELLS), "-rd", f"gds={gds}"], env=environment,
                            capture_output=True, text=True, check=True)
    instances = json.loads(result.stdout.strip().splitlines()[-1])
    return [(item["pcell"], item["parameters"]) for item in instances if "pcell" in item]


def test_netlist_ports_follow_the_block(built):
    print("checking: netlist ports", flush=True)
    ports, _ = netlist_devices(built / "cells" / "rxo_core.spice")
    assert ports == list(blocks.RelaxationCore.ports)


def test_netlist_has_no_multiplier(built):
    text = (built / "cells" / "rxo_core.spice").read_text()
    assert not re.search(r"(?i)\bm\s*=", text)


def test_layout_pcells_have_the_netlist_sizes(built):
    print("checking: PCell parameters against the netlist", flush=True)
    _, wanted = netlist_devices(built / "cells" / "rxo_core.spice")
    drawn = layout_devices(built / "gds" / "rxo_core.gds")
    drawn = [(pcell, tuple((name, parameters[name]) for name in SIZES[model])) for pcell, parameters in drawn
             for model in SIZES if kit.PCELLS[model] == pcell]
    assert collections.Counter(drawn) == collections.Counter(wanted)


def test_a_resized_device_reaches_both_views(built, tmp_path):
    print("checking: a wider switch in the netlist and the layout", flush=True)
    block = blocks.read(built / "rxo_core.sizes.json")
    record = blocks.to_record(block)
    record["switch"]["w"] = block.switch.w + 2 * block.switch.finger
    record["switch"]["ng"] = block.switch.ng + 2
    sizes = tmp_path / "rxo_core.sizes.json"
    sizes.write_text(json.dumps(record))
    resized = blocks.from_record(record)

    from murqo import cli, netlist
    netlist.write(resized, tmp_path / "cells")
    cli.draw(sizes, tmp_path / "rxo_core.gds", tmp_path / "rxo_core.lef")
    _, wanted = netlist_devices(tmp_path / "cells" / "rxo_core.spice")
    drawn = [(pcell, parameters) for pcell, parameters in layout_devices(tmp_path / "rxo_core.gds") if pcell == "nmos"]
    switch = ("nmos", (("w", f"{resized.switch.w:g}u"), ("l", f"{resized.switch.l:g}u"), ("ng", str(resized.switch.ng))))
    assert wanted.count(switch) == 2
    assert sum(1 for pcell, parameters in drawn
               if (pcell, tuple((name, parameters[name]) for name in ("w", "l", "ng"))) == switch) == 2


@pytest.mark.parametrize("port", blocks.RelaxationCore.ports)
def test_lef_has_every_port(built, port):
    text = (built / "lef" / "rxo_core.lef").read_text()
    assert re.search(rf"(?m)^\s*PIN {port}\s*$", text), f"no PIN {port}"
