"""Shared drawing helpers for KLayout"""

try:
    import pya
except ImportError:
    import klayout.db as pya

from murqo.kits import ihp_sg13g2 as kit

VIA_SPACE = 0.29
WIDE_SPACE = 0.6
GATE_PAD = 1.6
GATE_PAD_HEIGHT = 0.9
LINE_WIDTH = 0.9


def snap(value):
    return round(round(value / kit.GRID) * kit.GRID, 4)


class Drawing:
    """Rectangles, vias, PCells and pins in one cell, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {name: layout.layer(*number) for name, number in kit.LAYERS.items()}
        self.variants = {}

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layers[layer]).insert(box)
        return box

    def cuts(self, layer, box, size, space, margin, margin_y=None):
        """Fill a box with square cuts, each at least margin inside it (margin_y above and below, if given)."""
        margin_y = margin if margin_y is None else margin_y
        inner = (box.left + margin, box.bottom + margin_y, box.right - margin, box.top - margin_y)
        width, height = inner[2] - inner[0], inner[3] - inner[1]
        if width < size - 1e-6 or height < size - 1e-6:
            raise ValueError(f"no room for {layer} in {box}")
        columns = max(1, int((width + space + 1e-6) // (size + space)))
        rows = max(1, int((height + space + 1e-6) // (size + space)))
        x0 = snap((box.left + box.right) / 2 - (columns * size + (columns - 1) * space) / 2)
        y0 = snap((box.bottom + box.top) / 2 - (rows * size + (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * (size + space)
                y = y0 + row * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    def via(self, lower, box):
        """Cuts between a metal and the one above it, over a box that both metals cover."""
        cut = kit.VIAS[lower]
        if cut == "TopVia1":
            self.cuts(cut, box, kit.RULES["TopVia1.size"], kit.RULES["TopVia1.space"], kit.RULES["TopVia1.in_topmetal1"])
        else:
            self.cuts(cut, box, kit.RULES["Via.size"], VIA_SPACE, kit.RULES["Via.in_metal_end"])

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Metal on every layer from bottom to top over a box, with vias between."""
        metals = kit.METALS[kit.METALS.index(bottom):kit.METALS.index(top) + 1]
        for metal in metals:
            box = self.rect(metal, x1, y1, x2, y2)
        for metal in metals[:-1]:
            self.via(metal, box)
        return box

    def pin(self, net, metal, box):
        box = pya.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
        self.cell.shapes(self.layers[f"{metal}.pin"]).insert(box)
        centre = box.center()
        self.cell.shapes(self.layers[f"{metal}.label"]).insert(pya.DText(net, pya.DTrans(centre.x, centre.y)))

    def place(self, device, x=0.0, y=0.0, transform=None):
        """A kit PCell at x, y, or under a transform that may rotate or mirror it."""
        name, parameters = device.pcell()
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.variants:
            variant = self.layout.create_cell(name, kit.PCELL_LIBRARY, parameters)
            if variant is None:
                raise RuntimeError(f"the kit's library has no PCell {name}")
            self.variants[key] = variant
        transform = pya.DTrans(snap(x), snap(y)) if transform is None else transform
        self.cell.insert(pya.DCellInstArray(self.variants[key].cell_index(), transform))


class Mos:
    """An nmos PCell with its gate fingers joined and contacted, and M2 bars over its source and drain strips.

    Even strips are sources and odd strips drains, so an even finger count puts sources at both ends.
    """

    def __init__(self, drawing, device, x, y, gate_side):
        self.device, self.x, self.y = device, x, y
        self.width, _ = device.drawn_size()
        self.height = device.finger
        drawing.place(device, x, y)
        self.gate = self._gate(drawing, gate_side)
        self.source_strips = [x + strip for strip in device.strips()[0::2]]
        self.drain_strips = [x + strip for strip in device.strips()[1::2]]

    def _gate(self, drawing, side):
        gates = self.device.gates()
        left, right = self.x + gates[0] - 0.1, self.x + gates[-1] + self.device.l + 0.1
        edge = self.y + self.height + 0.18 if side > 0 else self.y - 0.18
        poly = sorted((edge, edge + side * 0.36))
        drawing.rect("GatPoly", left, poly[0], right, poly[1])
        middle = (poly[0] + poly[1]) / 2
        for gate in gates:
            centre = self.x + gate + self.device.l / 2
            drawing.rect("Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
        first = self.x + gates[0] + self.device.l / 2
        last = self.x + gates[-1] + self.device.l / 2
        # widen the strip away from the device to lower its resistance along the fingers
        strip = sorted((middle - side * 0.15, middle + side * 0.45))
        return drawing.rect("Metal1", first - 0.13, strip[0], last + 0.13, strip[1])

    def bar(self, drawing, strips, y1, y2, x1=None, x2=None):
        """M2 across the device from y1 to y2, with Via1 on the given strips.

        A bar that misses the fingers, or overlaps them by less than a Metal1 width, has each strip's Metal1
        carried on to the middle of the fingers.
        """
        reach = kit.RULES["Metal1.width"]
        middle = self.y + self.height / 2
        carry = None
        if y2 < self.y + reach:
            carry = (y2, middle)
        elif y1 > self.y + self.height - reach:
            carry = (middle, y1)
        for strip in strips:
            centre = strip + 0.08
            patch = drawing.rect("Metal1", centre - 0.105, y1, centre + 0.105, y2)
            drawing.cuts("Via1", patch, kit.RULES["Via.size"], VIA_SPACE, kit.RULES["Via.in_metal"], kit.RULES["Via.in_metal_end"])
            if carry:
                drawing.rect("Metal1", centre - 0.105, carry[0], centre + 0.105, carry[1])
        return drawing.rect("Metal2", self.x if x1 is None else x1, y1, self.x + self.width if x2 is None else x2, y2)

    def halves(self):
        """y ranges of the lower and upper bar."""
        middle = self.y + self.height / 2
        return (self.y + 0.25, middle - 0.15), (middle + 0.15, self.y + self.height - 0.25)


class Ring:
    """A closed ptap ring tied to VSS on Metal1."""

    width = 0.6

    def __init__(self, drawing, x1, y1, x2, y2):
        self.inner = pya.DBox(x1, y1, x2, y2)
        width = self.width
        sides = [(x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width),
                 (x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2)]
        for side in sides:
            drawing.rect("Activ", *side)
            drawing.rect("Metal1", *side)
        for side in (sides[0], sides[1]):
            self._contacts(drawing, side, horizontal=True)
        for side in (sides[2], sides[3]):
            self._contacts(drawing, side, horizontal=False)
        drawing.rect("pSD", x1 - width - 0.03, y1 - width - 0.03, x2 + width + 0.03, y1 + 0.03)
        drawing.rect("pSD", x1 - width - 0.03, y2 - 0.03, x2 + width + 0.03, y2 + width + 0.03)
        drawing.rect("pSD", x1 - width - 0.03, y1 - width - 0.03, x1 + 0.03, y2 + width + 0.03)
        drawing.rect("pSD", x2 - 0.03, y1 - width - 0.03, x2 + width + 0.03, y2 + width + 0.03)
        self.outer = pya.DBox(x1 - width, y1 - width, x2 + width, y2 + width)

    @staticmethod
    def _contacts(drawing, side, horizontal):
        x1, y1, x2, y2 = side
        length = (x2 - x1) if horizontal else (y2 - y1)
        count = int((length - 0.4) // 0.36)
        start = (length - (count * 0.36 - 0.2)) / 2
        for index in range(count):
            along = start + index * 0.36
            if horizontal:
                cx, cy = x1 + along + 0.08, (y1 + y2) / 2
            else:
                cx, cy = (x1 + x2) / 2, y1 + along + 0.08

            # snap the centre first, because a centre between grid points rounds its two edges apart
            cx, cy = snap(cx), snap(cy)
            drawing.rect("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


def side(sign, distance, width=0.0):
    """x of the left edge of a shape that starts at a distance from the axis, on the side of the sign."""
    return distance if sign > 0 else -distance - width
