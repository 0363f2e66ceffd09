"""Tests of the PWell block over the substrate that no transistor's path to a tie crosses"""

import math

import pytest

from murqo import rules, substrate
from murqo.drawing import Drawing
from murqo.kits import ihp_sg13g2 as kit

try:
    import pya
except ImportError:
    import klayout.db as pya

GRID = kit.GRID


def um(value):
    return round(value / kit.DBU)


def box(x1, y1, x2, y2):
    return pya.Region(pya.Box(um(x1), um(y1), um(x2), um(y2)))


def kept(region, x, y):
    """Whether a point (um) lies in the region or on its edge."""
    point = pya.Region(pya.Box(um(x) - 1, um(y) - 1, um(x) + 1, um(y) + 1))
    return not region.interacting(point).is_empty()


# an N+ box from x = 0 to 1 and a tie from x = 11 to 12, both from y = 0 to 1; at x beyond the tie a point lies
# x - 1 from the N+ box and x - 12 from the tie, so that with a reach of 20 um and a step of 1 um the corridors end
# at x = 17, where 16 um from the N+ box leaves 20 - 16 + 1 = 5 um to the tie
NPLUS, TIE = box(0, 0, 1, 1), box(11, 0, 12, 1)


def corridors(reach=20.0, step=1.0):
    return substrate.corridors(NPLUS, TIE, um(reach), um(step))


def test_corridors_end_one_step_past_the_reach():
    keep = corridors()
    assert kept(keep, 6, 0.5)
    assert kept(keep, 17, 0.5)
    assert not kept(keep, 17 + GRID, 0.5)
    # on the other side a point lies -x from the N+ box and 11 - x from the tie: at x = -5 the step of 5 um leaves
    # 20 - 5 + 1 = 16 um to the tie, as far as it is, and one grid step further needs the next step, which leaves 15
    assert kept(keep, -5, 0.5)
    assert not kept(keep, -5 - GRID, 0.5)


def test_corridors_hold_every_straight_path_within_the_reach():
    keep = corridors()
    missed = []
    for x in range(-10, 25):
        for y in range(-12, 13):
            near = math.hypot(max(0 - x, 0, x - 1), max(0 - y, 0, y - 1))
            far = math.hypot(max(11 - x, 0, x - 12), max(0 - y, 0, y - 1))
            if near + far <= 20.0 and not kept(keep, x, y):
                missed.append((x, y))
    assert missed == []


def test_a_coarser_step_keeps_more():
    assert (corridors(step=1.0) - corridors(step=2.0)).is_empty()
    assert not (corridors(step=2.0) - corridors(step=1.0)).is_empty()


@pytest.mark.parametrize("reach, step", [(0.0, 1.0), (20.0, 0.0), (-1.0, 1.0)])
def test_corridors_need_a_positive_reach_and_step(reach, step):
    with pytest.raises(ValueError):
        corridors(reach, step)


class Sketch:
    """A small cell drawn at test time, judged in memory."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = kit.DBU
        self.cell = self.layout.create_cell("sketch")
        self.drawing = Drawing(self.layout, self.cell)

    def tie(self, *corners):
        self.drawing.rect("Activ", *corners)
        x1, y1, x2, y2 = corners
        self.drawing.rect("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)

    def block(self, outline=(0, 0, 60, 40), inner=()):
        return substrate.draw(self.drawing, pya.DBox(*outline), [pya.DBox(*corners) for corners in inner])

    def area(self, region):
        return region.area() * kit.DBU ** 2


def test_a_lone_tie_leaves_the_rest_blocked():
    # no N+ area, so no corridor: the block is the outline less the tie grown by 1 um in squares
    sketch = Sketch()
    sketch.tie(5, 5, 7, 7)
    block = sketch.block()
    assert sketch.area(block) == pytest.approx(60 * 40 - 4 * 4, abs=1e-6)
    assert sketch.area(pya.Region(sketch.cell.shapes(sketch.drawing.layers["PWell.block"]))) == pytest.approx(2384)


def test_block_keeps_clear_of_activ_poly_mim_and_the_subcells():
    sketch = Sketch()
    sketch.tie(1, 1, 59, 2)
    sketch.drawing.rect("Activ", 10, 30, 12, 31)
    sketch.drawing.rect("GatPoly", 40, 10, 41, 20)
    sketch.drawing.rect("MIM", 20, 10, 30, 20)
    block = sketch.block(inner=[(45, 25, 55, 35)])
    cell = rules.Cell.of(sketch.cell)
    for layer, clearance in substrate.CLEARANCE.items():
        grown = cell.region(layer).sized(um(clearance) - 1, um(clearance) - 1, 2)
        assert (block & grown).is_empty(), layer
    assert (block & box(45, 25, 55, 35)).is_empty()
    assert (block - box(0, 0, 60, 40)).is_empty()
    # the N+ area at 28 um from the tie has no corridor, so the block comes up to its clearance
    assert kept(block, 11, 28.5)


def test_block_keeps_the_path_from_n_plus_to_its_tie():
    sketch = Sketch()
    sketch.tie(1, 1, 59, 2)
    sketch.drawing.rect("Activ", 10, 15, 12, 16)
    block = sketch.block()
    assert not kept(block, 11, 8)
    assert kept(block, 40, 30)


def test_block_has_the_least_width_and_space():
    # two poly lines 1.5 um apart leave a slot of 0.5 um between their clearances, narrower than PWB.a
    sketch = Sketch()
    sketch.drawing.rect("GatPoly", 20, 5, 21, 35)
    sketch.drawing.rect("GatPoly", 22.5, 5, 23.5, 35)
    block = sketch.block()
    least = um(substrate.MIN_WIDTH)
    assert block.width_check(least).is_empty()
    assert block.space_check(least).is_empty()
    assert not kept(block, 21.75, 20)
