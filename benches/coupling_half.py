"""Coupling at half width"""

import dataclasses
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))

from murqo import blocks  # noqa: E402
from murqo.kits import ihp_sg13g2 as kit  # noqa: E402


def halved(coupling):
    finger = round(coupling.w / 2 / coupling.ng / kit.GRID) * kit.GRID
    return dataclasses.replace(coupling, w=round(finger * coupling.ng, 4))


# halve the coupling devices of the sized core and of the qrxo in a build folder, fingers kept
build = Path(sys.argv[1])
for name in ("rxo_core", "qrxo"):
    path = build / f"{name}.sizes.json"
    block = blocks.read(path)
    if isinstance(block, blocks.RelaxationCore):
        block = dataclasses.replace(block, coupling=halved(block.coupling))
        core = block
    else:
        core = dataclasses.replace(block.core, coupling=halved(block.core.coupling))
        block = dataclasses.replace(block, core=core)
    blocks.write(block, path)
    print(f"coupling_half: {path}: coupling {core.coupling.w:g} um in {core.coupling.ng} fingers")
