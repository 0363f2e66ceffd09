"""Layout of sized blocks

Run inside KLayout: klayout -zz -r src/murqo/layout.py -rd sizes=build/rxo_core.sizes.json -rd gds_out=build/gds/rxo_core.gds -rd lef_out=build/lef/rxo_core.lef
"""

import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from murqo import blocks, lef, substrate  # noqa: E402
from murqo.drawing import Drawing, snap  # noqa: E402
from murqo.kits import ihp_sg13g2 as kit  # noqa: E402


# Cells that draw the PWell block over their unused substrate (murqo.substrate). The cap_bank draws none: there the
# block lay between the rows of switches, gave each switch's body a terminal of its own, and raised the VSS resistors
# of the cap_bank from 135 to 337 and of lo_mixer by about 70 (doc/ground.rst).
BLOCKED = ("rxo_core", "qrxo", "qmixer", "lo_mixer")


def drawer(cell):
    """The drawing function of a cell, imported when it is first needed."""
    if cell == "rxo_core":
        from murqo import core_layout as module
    elif cell == "cap_bank":
        from murqo import bank_layout as module
    elif cell == "qrxo":
        from murqo import qrxo_layout as module
    elif cell == "qmixer":
        from murqo import qmixer_layout as module
    elif cell == "lo_mixer":
        from murqo import lo_mixer_layout as module
    else:
        raise ValueError(f"no layout for {cell}")
    return module.draw


class Cells:
    """Drawn cells of one layout, each drawn once, with its outline's lower left corner at the origin."""

    def __init__(self, layout):
        self.layout = layout
        self.drawn = {}

    def __call__(self, block):
        if block.cell in self.drawn:
            cell, drawn_block = self.drawn[block.cell]
            if drawn_block != block:
                raise ValueError(f"two different blocks for the cell {block.cell}")
            return cell
        cell = self.layout.create_cell(block.cell)
        drawing = Drawing(self.layout, cell)
        outline = drawer(block.cell)(drawing, block, self)
        if block.cell in BLOCKED:
            substrate.draw(drawing, outline, self.inner(cell))
        cell.transform(pya.DTrans(-snap(outline.left), -snap(outline.bottom)))
        self.drawn[block.cell] = (cell, block)
        return cell

    def inner(self, cell):
        """Outlines of the drawn subcells placed in a cell, in its coordinates (um); the kit's PCells have none."""
        boundary = self.layout.find_layer(*kit.LAYERS["prBoundary"])
        boxes = []
        for instance in cell.each_inst() if boundary is not None else []:
            box = instance.cell.dbbox_per_layer(boundary)
            if not box.empty():
                boxes.append(box.transformed(instance.dcplx_trans))
        return boxes


def build(sizes, gds, lef_path=None):
    block = blocks.read(sizes)
    layout = pya.Layout()
    layout.dbu = kit.DBU
    layout.technology_name = kit.TECHNOLOGY
    cell = Cells(layout)(block)

    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    print(f"layout: wrote {gds}")
    if lef_path:
        lef.write(cell, block.ports, lef_path)
        print(f"layout: wrote {lef_path}")


if __name__ == "__main__":
    build(sizes, gds_out, globals().get("lef_out"))  # noqa: F821
