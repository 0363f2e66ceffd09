"""Own layout rules"""

import argparse
import math
import sys
from pathlib import Path

try:
    import pya
except ImportError:
    import klayout.db as pya

from murqo.kits import ihp_sg13g2 as kit

# A ring counts as contacted where no part of it lies farther than this from a contact on it, in x or in y.
CONTACT_REACH = 1.0
# Vertices of the disk by which the ties are grown; it lies inside the true circle, by 1.5 nm at most at 20 um, so
# the grown ties reach a little less far and the check errs towards a larger far area.
DISK_VERTICES = 256
VIA_PAIRS = [(lower, kit.VIAS[lower], upper) for lower, upper in zip(kit.METALS, kit.METALS[1:])]


class RuleError(RuntimeError):
    """A cell that the rules cannot judge."""


class Cell:
    """The merged shapes of one cell's GDS, flattened, and the labels of its top cell."""

    def __init__(self, gds, name=None):
        path = Path(gds)
        if not path.is_file():
            raise RuleError(f"no GDS at {path}")
        self.layout = pya.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"{path} is no readable GDS: {error}") from None
        tops = self.layout.top_cells()
        if name is None:
            if len(tops) != 1:
                raise RuleError(f"{path} holds {len(tops)} top cells; name the one to judge")
            self.top = tops[0]
        else:
            found = [cell for cell in tops if cell.name == name]
            if not found:
                raise RuleError(f"{path} has no top cell {name}")
            self.top = found[0]
        self._set(self.top)

    @classmethod
    def of(cls, top):
        """The same view of a cell that is open in a layout, such as one being drawn."""
        cell = cls.__new__(cls)
        cell.layout = top.layout()
        cell.top = top
        cell._set(top)
        return cell

    def _set(self, top):
        self.name = top.name
        self.dbu = self.layout.dbu
        self.extent = pya.Region(top.bbox())

    def region(self, layer):
        number = kit.LAYERS.get(layer) or kit.RULE_LAYERS[layer]
        index = self.layout.find_layer(*number)
        if index is None:
            return pya.Region()
        return pya.Region(self.top.begin_shapes_rec(index)).merged()

    def labels(self, net):
        """(metal, point) of each label of the net in the top cell alone, the level whose labels are ports."""
        found = []
        for metal in kit.METALS:
            index = self.layout.find_layer(*kit.LAYERS[f"{metal}.label"])
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text() and shape.text_string == net:
                    found.append((metal, shape.text.trans.disp.to_p()))
        return found

    def um(self, value):
        return round(value / self.dbu)


def pwell(cell):
    """Substrate outside the NWell and the PWell block, as the kit's deck derives it."""
    return cell.extent - cell.region("NWell") - cell.region("PWell.block")


def ties(cell):
    """pSD Activ in PWell: the kit's ptap."""
    return cell.region("Activ") & cell.region("pSD") & pwell(cell)


def nplus(cell):
    """N+ Activ in PWell: the kit's nact_fet."""
    nactiv = cell.region("Activ") - (cell.region("pSD") + cell.region("nSD.block"))
    return nactiv & pwell(cell)


def gates(cell):
    """GatPoly over Activ, one polygon for each finger."""
    return cell.region("GatPoly") & cell.region("Activ")


def joined_metal1(cell, net):
    """Metal1 joined to the top cell's labels of a net through the metals and vias."""
    metals = {metal: cell.region(metal) for metal in kit.METALS}
    cuts = {via: cell.region(via) for _, via, _ in VIA_PAIRS}
    reached = {metal: pya.Region() for metal in kit.METALS}
    for metal, point in cell.labels(net):
        seed = metals[metal].interacting(pya.Region(pya.Box(point, point).enlarged(1)))
        if seed.is_empty():
            raise RuleError(f"{cell.name}: the {net} label at ({point.x * cell.dbu:g}, {point.y * cell.dbu:g}) "
                            f"lies on no {metal}")
        reached[metal] += seed

    # grow through the vias, a layer pair at a time, until no metal is added
    while True:
        before = sum(region.count() for region in reached.values())
        for lower, via, upper in VIA_PAIRS:
            down = cuts[via].interacting(reached[lower]).interacting(metals[upper])
            up = cuts[via].interacting(reached[upper]).interacting(metals[lower])
            reached[upper] = (reached[upper] + metals[upper].interacting(down)).merged()
            reached[lower] = (reached[lower] + metals[lower].interacting(up)).merged()
        if sum(region.count() for region in reached.values()) == before:
            return reached["Metal1"]


def rings(cell, net="VSS"):
    """(ring, holes) for each closed ring of ptap and Metal1 that is contacted along its whole length and joined to
    the net on metal, and the reason why each other closed ring was passed over."""
    contacts = cell.region("Cont")
    tied = joined_metal1(cell, net)
    reach = cell.um(CONTACT_REACH)
    found, passed = [], []
    for polygon in (ties(cell) & cell.region("Metal1")).merged().each():
        if polygon.holes() == 0:
            continue
        ring = pya.Region(polygon)
        where = f"ring around ({polygon.bbox().center().x * cell.dbu:g}, {polygon.bbox().center().y * cell.dbu:g})"
        bare = ring - (contacts & ring).sized(reach)
        if not bare.is_empty():
            passed.append(f"{where}: {bare.area() * cell.dbu ** 2:.3g} um2 of it lies over {CONTACT_REACH:g} um "
                          f"from a contact")
        elif (ring & tied).is_empty():
            passed.append(f"{where}: not joined to {net} on metal")
        else:
            holes = pya.Region()
            for index in range(polygon.holes()):
                holes.insert(pya.Polygon(list(polygon.each_point_hole(index))))
            found.append((ring, holes.merged()))
    return found, passed


def open_devices(cell):
    """Gates that lie wholly inside the hole of no closed ring tied to VSS, with the rings' report."""
    found, passed = rings(cell)
    enclosed = pya.Region()
    for _, holes in found:
        enclosed += holes
    outside = gates(cell).not_inside(enclosed.merged())
    return outside, len(found), passed


def disk(radius):
    """A regular polygon inside the circle of the radius, with vertices on both axes."""
    points = [pya.Point(round(radius * math.cos(2 * math.pi * index / DISK_VERTICES)),
                        round(radius * math.sin(2 * math.pi * index / DISK_VERTICES))) for index in range(DISK_VERTICES)]
    return pya.Polygon(points)


def grown(region, radius):
    """The region grown by a disk: each polygon, a band along each of its edges and a disk on each vertex.

    This is the Minkowski sum with the disk. Region.minkowski_sum gave the same area to the square nanometre on the
    qrxo's ties but took 12 s there against 0.05 s.
    """
    shape = disk(radius)
    pieces = pya.Region()
    for polygon in region.each():
        for edge in polygon.each_edge():
            dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
            length = math.hypot(dx, dy)
            nx, ny = round(-dy / length * radius), round(dx / length * radius)
            pieces.insert(pya.Polygon([pya.Point(edge.p1.x + nx, edge.p1.y + ny), pya.Point(edge.p2.x + nx, edge.p2.y + ny),
                                       pya.Point(edge.p2.x - nx, edge.p2.y - ny), pya.Point(edge.p1.x - nx, edge.p1.y - ny)]))
            pieces.insert(shape.moved(edge.p1.x, edge.p1.y))
    return (region + pieces).merged()


def far_nplus(cell, distance=None):
    """N+ Activ in PWell that lies farther than the tie distance from every ptap tie, every part of it."""
    distance = kit.RULES["latchup.tie_distance"] if distance is None else distance
    return nplus(cell) - grown(ties(cell), cell.um(distance))


def netlist_devices(path, cell):
    """Transistors of the cell's subcircuit in a netlist, a card each, with its continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no netlist at {path}")
    cards = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    inside, count = False, 0
    for card in cards:
        words = card.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, count = True, 0
        elif keyword == ".ends" and inside:
            return count
        elif inside and keyword[0] in "xm" and (kit.NMOS_MODEL in words or kit.PMOS_MODEL in words):
            count += 1
    if inside:
        raise RuleError(f"{path}: the subcircuit {cell} has no .ends")
    raise RuleError(f"{path} holds no subcircuit {cell}")


def where(region, dbu, count=3):
    return ", ".join(f"({box.left * dbu:g}, {box.bottom * dbu:g}) to ({box.right * dbu:g}, {box.top * dbu:g})"
                     for box in (polygon.bbox() for polygon in list(region.each())[:count]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="murqo.rules", description="The project's own layout rules on a cell's GDS.")
    parser.add_argument("--cell", required=True, help="the cell, drawn at build/gds/CELL.gds unless --gds names it")
    parser.add_argument("--gds", help="the GDS to read")
    parser.add_argument("--ring", action="store_true", help="count the transistors outside every closed VSS ring too")
    parser.add_argument("--netlist", help="the cell's extracted netlist, whose transistors the GDS must hold")
    arguments = parser.parse_args(argv)
    gds = arguments.gds or f"build/gds/{arguments.cell}.gds"
    try:
        cell = Cell(gds, arguments.cell)

        # the GDS must be the layout that the netlist was extracted from
        if arguments.netlist is not None:
            drawn, extracted = gates(cell).count(), netlist_devices(arguments.netlist, cell.name)
            if drawn != extracted:
                raise RuleError(f"{gds} holds {drawn} transistors and {arguments.netlist} {extracted}, so the GDS is "
                                f"not the layout of the extracted netlist")
            print(f"rules: {cell.name}: {drawn} transistors in the GDS and in the extracted netlist")

        # the guard ring
        if arguments.ring:
            outside, closed, passed = open_devices(cell)
            for reason in passed:
                print(f"rules: {cell.name}: passed over the {reason}")
            print(f"rules: {cell.name}: {closed} closed rings tied to VSS, {gates(cell).count()} gates, "
                  f"{outside.count()} outside every ring")
            if not outside.is_empty():
                print(f"rules: {cell.name}: gates outside every ring at {where(outside, cell.dbu)}")
            print(f"open_devices = {outside.count()}")

        # every part of LU.b
        far = far_nplus(cell)
        area = far.area() * cell.dbu ** 2
        print(f"rules: {cell.name}: {nplus(cell).area() * cell.dbu ** 2:.2f} um2 of N+ Activ in PWell, "
              f"{area:.4g} um2 of it farther than {kit.RULES['latchup.tie_distance']:g} um from every tie")
        if not far.is_empty():
            print(f"rules: {cell.name}: far N+ at {where(far, cell.dbu)}")
        print(f"far_nplus_um2 = {area:.6g}")
    except RuleError as error:
        print(f"murqo.rules: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
