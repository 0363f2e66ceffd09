"""Murqo command line"""

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

from murqo import band, blocks, netlist, ngspice, sizing, spec as specification
from murqo.devices import um
from murqo.kits import ihp_sg13g2 as kit

LAYOUT = Path(__file__).resolve().with_name("layout.py")


class ViewError(RuntimeError):
    """A view that could not be written."""


def size(arguments):
    spec = specification.load(arguments.spec)
    table = sizing.load_table(arguments.table)
    result = sizing.size_core(spec, table)
    build = Path(arguments.build)
    build.mkdir(parents=True, exist_ok=True)

    bank = band.size_bank(spec)
    qrxo = blocks.Qrxo(core=result.core, bank=bank, diode=result.diode)
    for block in (result.core, bank, qrxo):
        blocks.write(block, build / f"{block.cell}.sizes.json")
    figures = dict(result.figures, reference_ua=result.reference * 1e6, diode=_device(result.diode),
                   timing_ff=result.timing * 1e15)
    (build / f"{result.core.cell}.figures.json").write_text(json.dumps(figures, indent=2) + "\n")

    print(f"murqo size: I0 {result.i0 * 1e3:.2f} mA, switch {result.core.switch.w:g}u x {result.core.switch.l:g}u "
          f"ng {result.core.switch.ng}, load {figures['load_ohm']:.1f} ohm, timing {figures['timing_ff']:.0f} fF")
    for miss in result.figures["misses"]:
        print(f"murqo size: miss: {miss}")
    return 0


def _device(device):
    return {"w": device.w, "l": device.l, "ng": device.ng}


def bias_netlist(cell, figures, generator="murqo.cli views"):
    """The bench's reference: its current and the mirror's diode, which sits outside the core."""
    diode = figures["diode"]
    return "\n".join([
        f"* {cell} bench bias, written by {generator} from the sizing; do not edit",
        f".param ibias={figures['reference_ua'] * 1e-6:.6g}",
        f".subckt {cell}_bias NB VSS",
        f"XMB NB NB VSS VSS {kit.NMOS_MODEL} w={um(diode['w'])} l={um(diode['l'])} ng={diode['ng']}",
        f".ends {cell}_bias",
        "",
    ])


CELLS = ("rxo_core", "cap_bank", "qrxo")


def views(arguments):
    build = Path(arguments.build)
    figures_path = build / "rxo_core.figures.json"
    needed = [build / f"{cell}.sizes.json" for cell in CELLS] + [figures_path]
    for path in needed:
        if not path.is_file():
            raise ViewError(f"{path} is missing; run 'murqo size' first")
    figures = json.loads(figures_path.read_text())

    for cell in CELLS:
        sizes = build / f"{cell}.sizes.json"
        block = blocks.read(sizes)

        # netlist
        path = netlist.write(block, build / "cells")
        print(f"murqo views: wrote {path}")

        # layout and LEF in KLayout
        gds = build / "gds" / f"{cell}.gds"
        lef_path = build / "lef" / f"{cell}.lef"
        lef_path.parent.mkdir(parents=True, exist_ok=True)
        draw(sizes, gds, lef_path)

    bench = build / "cells" / "rxo_core.bench.spice"
    bench.write_text(bias_netlist("rxo_core", figures))
    print(f"murqo views: wrote {bench}")
    return 0


def draw(sizes, gds, lef_path):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    environment = dict(os.environ, KLAYOUT_PATH=str(Path(pdk_root, kit.NAME, "libs.tech", "klayout")))
    command = ["klayout", "-zz", "-r", str(LAYOUT), "-rd", f"sizes={sizes}", "-rd", f"gds_out={gds}",
               "-rd", f"lef_out={lef_path}"]
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0 or not Path(gds).is_file() or not Path(lef_path).is_file():
        sys.stderr.write(result.stderr)
        raise ViewError(f"klayout failed drawing {sizes} (exit code {result.returncode})")


def study(arguments):
    from murqo import study as studies
    return studies.main(arguments)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="murqo", description="Size, draw and study Murqo's blocks.")
    parser.add_argument("--spec", default="specs/qrxo.toml", help="design specification (default specs/qrxo.toml)")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    parser.add_argument("--table", default=sizing.TABLE, help=f"characterisation table (default {sizing.TABLE})")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("size", help="size the relaxation core from the specification")
    commands.add_parser("views", help="write the netlists, GDS and LEF of the sized core")
    studied = commands.add_parser("study", help="compare the hand equations with ngspice runs of the schematic core")
    studied.add_argument("--out", default="doc/results", help="folder of the study's CSV (default doc/results)")
    studied.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time, one thread each (default 2)")
    arguments = parser.parse_args(argv)

    handlers = {"size": size, "views": views, "study": study}
    try:
        return handlers[arguments.command](arguments)
    except (specification.SpecError, sizing.SizingError, blocks.BlockError, ViewError, ngspice.NgspiceError, ValueError, OSError) as error:
        print(f"murqo {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
