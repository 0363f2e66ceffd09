"""PWell block over the substrate that no transistor's path to a tie crosses

Magic extracts the p-well and the bare substrate as part of the VSS net, a sheet of 3 kohm per square, and each
transistor's body is a node on it. Within a cell that sheet joins the bodies, the ties and the rings into one mesh,
which the resistance extraction writes as thousands of resistors of VSS (``doc/ground.rst``). The kit's PWell block
(46/21) takes the p-well implant away, and Magic takes blocked substrate out of the sheet. The cells that
``murqo.layout`` names in BLOCKED draw it over the substrate that lies inside their outline and outside their
subcells, on no straight path of at most the latch-up tie distance from one of their N+ areas to one of their ties,
and clear of their diffusion, poly and MIM.
"""

try:
    import pya
except ImportError:
    import klayout.db as pya

from murqo import rules
from murqo.kits import ihp_sg13g2 as kit

# growth between the steps of the corridors; each step keeps one step more than it needs, so a coarse step keeps more
STEP = 1.0
# clearance of the block from the shapes that must keep their p-well under them: every Activ (PWB.e asks 0.31 um
# from N+ and PWB.f 0.24 um from P+), the poly of the gates and of the rppd resistors, and the MIM, under which the
# block would make a cap_cmim a cap_rfcmim
CLEARANCE = {"Activ": 1.0, "GatPoly": 0.5, "MIM": 1.0}
# PWB.a and PWB.b: least width and space of the block
MIN_WIDTH = 0.62


def corridors(nplus, ties, reach, step):
    """Every point of a straight path no longer than reach (in dbu) from the N+ areas to the ties, and more.

    A point at a distance s from the N+ end of such a path, with s in ((k - 1) step, k step], lies within k step of
    the N+ area and within reach - (k - 1) step of the tie. Growing in squares keeps the disks and more.
    """
    if reach <= 0 or step <= 0:
        raise ValueError("the corridors need a positive reach and step")
    keep = pya.Region()
    count = -(-reach // step)
    for index in range(count + 1):
        near = min(index * step, reach)
        far = min(reach, reach - near + step)
        keep += nplus.sized(near, near, 2) & ties.sized(far, far, 2)
    return keep.merged()


def field(cell, outline, inner=(), reach=None, step=None):
    """The block of a rules.Cell inside outline (a pya.Box in dbu) and outside the inner boxes, as a merged region."""
    reach = cell.um(kit.RULES["latchup.tie_distance"] if reach is None else reach)
    step = cell.um(STEP if step is None else step)
    area = pya.Region(outline)
    for box in inner:
        area -= pya.Region(box)
    area -= corridors(rules.nplus(cell), rules.ties(cell), reach, step)
    for layer, clearance in CLEARANCE.items():
        area -= cell.region(layer).sized(cell.um(clearance), cell.um(clearance), 2)
    half = cell.um(MIN_WIDTH / 2)
    # take off what is narrower than the least width, then join what lies closer than the least space
    area = area.sized(-half).sized(half)
    return area.merged()


def draw(drawing, outline, inner=()):
    """Draw the block in the drawing's cell, over its outline and outside the subcells' outlines (pya.DBox in um)."""
    cell = rules.Cell.of(drawing.cell)
    dbu = drawing.layout.dbu
    block = field(cell, outline.to_itype(dbu), [box.to_itype(dbu) for box in inner])
    drawing.cell.shapes(drawing.layers["PWell.block"]).insert(block)
    return block
