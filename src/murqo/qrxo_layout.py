"""Layout of the QRXO"""

import pya

from murqo import lef
from murqo.blocks import BAND_BITS, FINE_BITS, Qrxo
from murqo.drawing import VIA_SPACE, Mos, Ring, snap
from murqo.kits import ihp_sg13g2 as kit

CORE_GAP = 4.0
JOIN_MARGIN = 0.3
WIRE = 0.8
TRACK = 1.64
TRACK_PITCH = TRACK + 1.64
METAL5_SPACE = 0.3
PORT_OFFSET = 0.6
PORT_WIDTH = 0.8
BIT_WIDTH = 0.5
BIT_PITCH = 1.0
RISER = 0.8
BITS = FINE_BITS + BAND_BITS
STRAP = 2.0
LAG_CLEARANCE = 0.6
SHIELD_TIE = 1.5


class Placed:
    """A subcell instance with its outline and pin boxes in the top cell's coordinates."""

    def __init__(self, drawing, cell, trans):
        drawing.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
        self.cell, self.trans = cell, trans
        self.outline = outline(cell).transformed(trans)
        self.pins = {net: [(metal, box.transformed(trans)) for metal, box in shapes] for net, shapes in lef.pins(cell).items()}

    def pin(self, net, *metals):
        boxes = [(metal, box) for metal, box in self.pins.get(net, []) if not metals or metal in metals]
        if not boxes:
            raise ValueError(f"no {'/'.join(metals) or ''} pin {net} in a placed subcell")
        return boxes[0]

    def box(self, net, *metals):
        return self.pin(net, *metals)[1]

    def shapes(self, metal):
        """Bounding boxes of the subcell's merged shapes on a metal."""
        layout = self.cell.layout()
        index = layout.find_layer(*kit.LAYERS[metal])
        if index is None:
            return []
        region = pya.Region(self.cell.begin_shapes_rec(index)).merged()
        return [polygon.bbox().to_dtype(layout.dbu).transformed(self.trans) for polygon in region.each()]

    @property
    def axis(self):
        return (self.outline.left + self.outline.right) / 2


def outline(cell):
    layout = cell.layout()
    boundary = layout.find_layer(*kit.LAYERS["prBoundary"])
    box = cell.dbbox_per_layer(boundary) if boundary is not None else pya.DBox()
    return cell.dbbox() if box.empty() else box


def mirrored(right, bottom):
    """The trans that mirrors a cell about the vertical axis with its right edge at x = right."""
    return pya.DTrans(pya.DTrans.M90, snap(right), snap(bottom))


def draw(drawing, qrxo, subcell):
    core_cell = subcell(qrxo.core)
    bank_cell = subcell(qrxo.bank)
    core_box, bank_box = outline(core_cell), outline(bank_cell)
    bank_pins = lef.pins(bank_cell)

    # columns: cores about the axis with a lag resistor beside each inner edge, each bank centred
    # under its core unless the two banks would come closer than the cores: the banks' timing nodes
    # face each other across the axis, and 1 um between them gave 1.1 fF from ISN to QSN
    lag_width, _ = qrxo.lag.drawn_size()
    gap = CORE_GAP + 2 * (lag_width + 2 * LAG_CLEARANCE)
    core_axis = gap / 2 + core_box.width() / 2
    bank_axis = max(core_axis, bank_box.width() / 2 + gap / 2)

    # rows from the bottom: bit channel, banks, the timing node joins, cores
    channel = BIT_PITCH * (len(BITS) + 1)
    bank_y = snap(channel)
    join = join_height(core_cell, bank_pins, core_box, bank_box, core_axis, bank_axis)
    core_y = snap(bank_y + bank_box.height() + join)

    cores = {
        "I": Placed(drawing, core_cell, pya.DTrans(snap(-core_axis - core_box.width() / 2), core_y)),
        "Q": Placed(drawing, core_cell, mirrored(core_axis + core_box.width() / 2, core_y)),
    }
    banks = {
        "I": Placed(drawing, bank_cell, pya.DTrans(snap(-bank_axis - bank_box.width() / 2), bank_y)),
        "Q": Placed(drawing, bank_cell, mirrored(bank_axis + bank_box.width() / 2, bank_y)),
    }

    # guard ring against the outer sides and the tops of the cores
    parts = list(cores.values()) + list(banks.values())
    right = max(part.outline.right for part in parts)
    top = max(part.outline.top for part in cores.values())
    ring = Ring(drawing, -right, 0.0, right, top)

    # place the lag resistors beside the coupling gates, then the straps that miss them
    resistors = [Lag(drawing, qrxo.lag, name, gate, cores[gate[0]]) for name, _, gate in Qrxo.lags]
    tie_to_ring(drawing, parts, ring, [resistor.outline for resistor in resistors])
    ports = {"VSS": ("Metal1", pya.DBox(-right + 1.0, top, -right + 3.0, top + Ring.width))}

    # timing nodes: each core's SP and SN down to its bank
    for name in cores:
        for net in ("SP", "SN"):
            join_node(drawing, cores[name], banks[name], net, f"{name}{net}")

    ports.update(coupling(drawing, cores["I"], cores["Q"], resistors, ring))
    ports.update(supply_and_bias(drawing, qrxo, cores["I"], cores["Q"], ring))
    ports.update(bits(drawing, banks["I"], banks["Q"], ring))

    for net, (metal, box) in ports.items():
        drawing.pin(net, metal, box)
    drawing.rect("prBoundary", ring.outer.left, ring.outer.bottom, ring.outer.right, ring.outer.top)
    return ring.outer


def bank_pin(pins, net):
    found = [(metal, box) for metal, box in pins.get(net, []) if metal in ("Metal3", "Metal4")]
    if not found:
        raise ValueError(f"the cap_bank has no Metal3 or Metal4 pin {net}")
    return max(found, key=lambda pin: pin[1].top)


def join_height(core_cell, bank_pins, core_box, bank_box, core_axis, bank_axis):
    """The gap between a core and its bank: none where each bank pin lies on Metal3 under its core pin,
    else room for a jog or a change of metal."""
    core_pins = lef.pins(core_cell)
    offset = (bank_axis - bank_box.width() / 2) - (core_axis - core_box.width() / 2)
    for net in ("SP", "SN"):
        _, upper = core_pins[net][0]
        metal, lower = bank_pin(bank_pins, net)
        lower = lower.moved(pya.DVector(offset, 0))
        inside = lower.left <= upper.left + 1e-6 and upper.right <= lower.right + 1e-6
        if metal != "Metal3" or not inside:
            return upper.width() + 2 * JOIN_MARGIN
    return 0.0


def join_node(drawing, core, bank, net, name):
    """A wide path from the core's timing node down to the bank's, and the node's name on it."""
    upper = core.box(net, "Metal3")
    metal, lower = bank_pin(bank.pins, net)
    width = upper.width()
    into = min(lower.height(), 0.5)
    if core.outline.bottom - bank.outline.top < 1e-6:
        drawing.rect("Metal3", upper.left, lower.top - into, upper.right, upper.top)
    else:
        # jog in the gap between the rings, changing to the bank's metal there
        middle = (core.outline.bottom + bank.outline.top) / 2
        leg = pya.DBox(min(upper.left, lower.left), middle - width / 2, max(upper.right, lower.right), middle + width / 2)
        drawing.rect("Metal3", upper.left, leg.bottom, upper.right, upper.top)
        drawing.rect(metal, leg.left, leg.bottom, leg.right, leg.top)
        if metal == "Metal4":
            drawing.rect("Metal3", leg.left, leg.bottom, leg.right, leg.top)
            drawing.via("Metal3", leg)
        drawing.rect(metal, lower.left, lower.top - into, lower.right, leg.top)
    centre = upper.center()
    drawing.cell.shapes(drawing.layers["Metal3.label"]).insert(pya.DText(name, pya.DTrans(centre.x, centre.y)))


def tie_to_ring(drawing, parts, ring, keep_out=()):
    """One wide Metal1 strap from each subcell's own ring out to the guard ring, at the middle of its outer side where
    the two do not meet.

    Each core's ring meets the guard ring along its top side, so the strap adds a second path, and each more strap
    closed one more loop of the ground net, which the extraction writes as more resistors (``doc/ground.rst``). A strap
    that would cross a lag resistor is left out, because it would load that resistor alone.
    """
    for part in parts:
        box = part.outline
        if box.center().x < 0 and box.left > ring.inner.left + 1e-6:
            x1, x2 = ring.inner.left, box.left + Ring.width / 2
        elif box.center().x > 0 and box.right < ring.inner.right - 1e-6:
            x1, x2 = box.right - Ring.width / 2, ring.inner.right
        else:
            continue
        y = snap(box.center().y)
        strap = pya.DBox(x1, y - STRAP / 2, x2, y + STRAP / 2)
        if any(strap.overlaps(other.enlarged(LAG_CLEARANCE, LAG_CLEARANCE)) for other in keep_out):
            continue
        drawing.rect("Metal1", x1, y - STRAP / 2, x2, y + STRAP / 2)


class Lag:
    """A lag rppd stood upright just outside its core, beside the coupling gate that it feeds.

    The upper (near) head is level with the gate's pad and led across to it on Metal5. The lower
    (far) head takes the coupling wire. Both heads are raised to Metal5.
    """

    def __init__(self, drawing, device, name, gate, core):
        self.name, self.gate = f"R{name}", gate
        self.pad = core.box(f"C{gate[-1]}", "Metal5")
        width, height = device.drawn_size()
        margin = (width - device.w) / 2

        # stand beside the core on its pad's side, the upper head level with the pad
        if self.pad.center().x < core.axis:
            x = snap(core.outline.left - LAG_CLEARANCE - width + margin)
        else:
            x = snap(core.outline.right + LAG_CLEARANCE + margin)
        middle = self.pad.center().y
        y = snap(middle - device.l - 0.28)
        self.outline = pya.DBox(x - margin, y + (device.l - height) / 2, x + device.w + margin, y + (device.l + height) / 2)
        if self.outline.bottom < core.box("NB", "Metal2").top + LAG_CLEARANCE:
            raise ValueError(f"qrxo: a lag rppd {device.l:g} um long reaches down to the bias line")
        drawing.place(device, x, y)

        # raise both heads to Metal5
        self.far = drawing.stack("Metal1", "Metal5", x + 0.1, y - 0.43, x + device.w - 0.1, y - 0.13)
        self.near = drawing.stack("Metal1", "Metal5", x + 0.1, y + device.l + 0.13, x + device.w - 0.1, y + device.l + 0.43)
        self.column = snap(x + device.w / 2)

        # lead the near head across to the pad and name the gate's net there
        ends = sorted((self.column, self.pad.center().x))
        self.lead = drawing.rect("Metal5", ends[0] - WIRE / 2, middle - WIRE / 2, ends[1] + WIRE / 2, middle + WIRE / 2)
        drawing.cell.shapes(drawing.layers["Metal5.label"]).insert(pya.DText(gate, pya.DTrans(self.column, middle)))

    def length(self):
        """Metal5 from the near head to the gate's pad, along the lead's centre line."""
        return abs(self.pad.center().x - self.column)


class Route:
    """One coupling wire as a centre line from a core's output line to the far head of a lag resistor: points joined
    by Metal5 or TopMetal1 segments, with TopVia1 wherever the metal changes."""

    def __init__(self, name, lag, start, line_half):
        self.name, self.lag, self.line_half = name, lag, line_half
        self.points, self.metals = [(snap(start[0]), snap(start[1]))], []

    def to(self, metal, x=None, y=None):
        last = self.points[-1]
        point = (snap(last[0] if x is None else x), snap(last[1] if y is None else y))
        if point != last:
            self.points.append(point)
            self.metals.append(metal)
        return self

    def meander(self, extra, side, top):
        """Two loops of Metal5 beside the way down, from the height top, that add this length (a whole number of 10 nm)."""
        if extra < 1e-9:
            return self
        half = round(extra / kit.DBU) // 2
        first = half // 10 * 5
        widths = (first * kit.DBU, (half - first) * kit.DBU)
        x, pitch = self.points[-1][0], WIRE + METAL5_SPACE
        self.to("Metal5", y=top)
        for index, width in enumerate(widths):
            self.to("Metal5", x=x + side * width).to("Metal5", y=top - (2 * index + 1) * pitch)
            self.to("Metal5", x=x).to("Metal5", y=top - (2 * index + 2) * pitch)
        return self

    def segments(self):
        return zip(self.points, self.points[1:], self.metals)

    def length(self, metal):
        return sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b, used in self.segments() if used == metal)

    def vias(self):
        """Points where the wire changes metal."""
        return [point for point, before, after in zip(self.points[1:], self.metals, self.metals[1:]) if before != after]

    def boxes(self, metal):
        half = WIRE / 2 if metal == "Metal5" else TRACK / 2
        found = [pya.DBox(min(a[0], b[0]) - half, min(a[1], b[1]) - half, max(a[0], b[0]) + half, max(a[1], b[1]) + half)
                 for a, b, used in self.segments() if used == metal]
        if metal == "Metal5":
            x, y = self.points[0]
            found.append(pya.DBox(x - WIRE / 2, y - self.line_half, x + WIRE / 2, y + self.line_half))
            found += [pya.DBox(x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2) for x, y in self.vias()]
            found.append(self.lag.far)
        return found

    def draw(self, drawing):
        x, y = self.points[0]
        drawing.via("Metal4", pya.DBox(x - WIRE / 2, y - self.line_half, x + WIRE / 2, y + self.line_half))
        for metal in ("Metal5", "TopMetal1"):
            for box in self.boxes(metal):
                drawing.rect(metal, box.left, box.bottom, box.right, box.top)
        for x, y in self.vias():
            # TopMetal1's wide enclosure of TopVia1 is met by the track, Metal5 needs only its own
            pad = pya.DBox(x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
            drawing.cuts("TopVia1", pad, kit.RULES["TopVia1.size"], kit.RULES["TopVia1.space"], kit.RULES["TopVia1.in_metal5"])


def apart(first, second, space=METAL5_SPACE):
    return (first.left >= second.right + space - 1e-6 or second.left >= first.right + space - 1e-6
            or first.bottom >= second.top + space - 1e-6 or second.bottom >= first.top + space - 1e-6)


def coupling(drawing, core_i, core_q, resistors, ring):
    """The four coupling wires, equal in Metal5 and in TopMetal1 length, a VSS shield between the I and the Q wires,
    and the four outputs up to the top edge.

    The I wires run in an upper channel and the Q wires in a lower one, with a TopMetal1 VSS track across the whole
    cell between them, so that no I wire runs beside a Q wire. Where a wire of one phase must pass the other phase's
    channel it crosses on Metal5 under both of that channel's wires, so that its coupling to the P wire and to the
    N wire cancel. Each core is tapped on its crossing lines near its axis. The wires that reach the
    near lag resistors take a TopMetal1 hairpin over their own core to match the TopMetal1 of the wires that reach
    the outer resistors; those trade the last part of their run for Metal5, and the I wires take Metal5 loops over
    their own core, so that every wire holds the same length of each metal.
    """
    line = core_i.box("OP", "Metal4")
    line_half = line.height() / 2
    tap = snap(line.width() / 2 - 0.5)
    heights = {net: core_i.box(net, "Metal4").center().y for net in ("OP", "ON")}
    lags = {output: resistor for (_, output, _), resistor in zip(Qrxo.lags, resistors)}
    left, right = core_i.axis, core_q.axis
    risers = output_paths(core_i, core_q, heights, line_half, ring)

    # five TopMetal1 slots from the least height that clears the cores' own TopMetal1: Q wires, the shield, I wires
    topmetal = [box for core in (core_i, core_q) for box in core.shapes("TopMetal1")]
    space = TRACK_PITCH - TRACK
    low = snap(max(box.top for box in topmetal) + space + TRACK / 2)
    q_low, q_high, shield, i_low, i_high = (snap(low + index * TRACK_PITCH) for index in range(5))
    heads = {net: (lags[net].column, lags[net].far.center().y) for net in lags}
    # QN rises to its head through both I slots; a head inside the upper one leaves that crossing partial
    if i_low + TRACK / 2 > min(y for _, y in heads.values()) - WIRE / 2 - 1e-6:
        raise ValueError("qrxo: no room for the coupling channels under the lag resistors")
    top = snap(heights["OP"] - line_half - METAL5_SPACE - WIRE / 2)
    starts = {"IP": (left - tap, heights["OP"]), "IN": (left + tap, heights["ON"]),
              "QP": (right - tap, heights["OP"]), "QN": (right + tap, heights["ON"])}

    def whole(length, step=2 * kit.GRID):
        return round(length / kit.DBU) % round(step / kit.DBU) == 0

    def build(trade, dogleg):
        """The four routes for a trade of TopMetal1 for Metal5 at the outer ends and a Metal5 dogleg on QN's
        near end, or None where a hairpin or a loop would leave the 5 nm grid."""
        # QP and IN reach the outer resistors; their TopMetal1 sets the length of every wire
        qp = Route("QP", lags["QP"], starts["QP"], line_half)
        qp.to("Metal5", y=q_high).to("TopMetal1", x=heads["QP"][0] + trade).to("Metal5", x=heads["QP"][0])
        qp.to("Metal5", y=heads["QP"][1])
        total = qp.length("TopMetal1")
        # QN: a hairpin over its own core, out on the upper Q slot and back on the lower one
        hairpin = total + starts["QN"][0] + heads["QN"][0] + dogleg - (q_high - q_low)
        if not whole(hairpin):
            return None
        qn = Route("QN", lags["QN"], starts["QN"], line_half)
        qn.to("Metal5", y=q_high).to("TopMetal1", x=hairpin / 2).to("TopMetal1", y=q_low)
        qn.to("TopMetal1", x=heads["QN"][0] + dogleg).to("Metal5", x=heads["QN"][0]).to("Metal5", y=heads["QN"][1])
        metal5 = qn.length("Metal5")
        # IP: Metal5 loops, then a hairpin over its own core, out on the lower I slot and back on the upper one
        hairpin = starts["IP"][0] + heads["IP"][0] + (i_high - i_low) - total
        loops = metal5 - (starts["IP"][1] - i_low) - abs(heads["IP"][1] - i_high)
        if not whole(hairpin) or not whole(loops) or loops < 0:
            return None
        ip = Route("IP", lags["IP"], starts["IP"], line_half)
        ip.meander(loops, +1, top).to("Metal5", y=i_low).to("TopMetal1", x=hairpin / 2).to("TopMetal1", y=i_high)
        ip.to("TopMetal1", x=heads["IP"][0]).to("Metal5", y=heads["IP"][1])
        # IN: Metal5 loops, the lower I slot across, and the outer end traded for Metal5
        loops = metal5 - (starts["IN"][1] - i_low) - trade - (heads["IN"][1] - i_low)
        if not whole(loops) or loops < 0:
            return None
        into = Route("IN", lags["IN"], starts["IN"], line_half)
        into.meander(loops, +1, top).to("Metal5", y=i_low).to("TopMetal1", x=heads["IN"][0] - trade)
        into.to("Metal5", x=heads["IN"][0]).to("Metal5", y=heads["IN"][1])
        return {route.name: route for route in (qp, qn, ip, into)}

    # trade as much of the outer runs for Metal5 as QP lacks against QN, stepping QN's dogleg until all is on the grid
    need = (starts["QN"][1] - q_high) + (heads["QN"][1] - q_low) - (starts["QP"][1] - q_high) - (heads["QP"][1] - q_high)
    routes = None
    for step in range(40):
        dogleg = step * kit.GRID
        if need + dogleg < 0:
            continue
        routes = build(snap(need + dogleg), dogleg)
        if routes and all(len({round(route.length(metal) / kit.DBU) for route in routes.values()}) == 1
                          for metal in ("Metal5", "TopMetal1")):
            break
        routes = None
    if routes is None:
        raise ValueError("qrxo: no trade and dogleg give the four coupling wires equal lengths")

    # the shield across the whole cell, and a strip on the lower Q slot from the left edge to short of QN's return,
    # which keeps QP's run off the I core's timing plate as QN's return keeps it off the Q core's; both are VSS,
    # tied to the guard ring at their left ends only, since a tie at each end closed a loop of the ground net through
    # the ring
    shields = [pya.DBox(ring.inner.left - Ring.width, shield - TRACK / 2, ring.inner.right + Ring.width, shield + TRACK / 2)]
    end = min(box.left for box in routes["QN"].boxes("TopMetal1") if box.bottom < q_low < box.top) - space
    shields.append(pya.DBox(ring.inner.left - Ring.width, q_low - TRACK / 2, end, q_low + TRACK / 2))
    check(list(routes.values()), core_i, core_q, resistors, risers, topmetal + shields)
    for box in shields:
        drawing.rect("TopMetal1", box.left, box.bottom, box.right, box.top)
        middle = box.center().y
        drawing.stack("Metal1", "TopMetal1", box.left, middle - SHIELD_TIE / 2, box.left + SHIELD_TIE, middle + SHIELD_TIE / 2)

    for route in routes.values():
        route.draw(drawing)
        print(f"qrxo layout: coupling wire from {route.name}: Metal5 {route.length('Metal5'):.3f} um, "
              f"TopMetal1 {route.length('TopMetal1'):.3f} um to {route.lag.name}, "
              f"then Metal5 {route.lag.length():.3f} um to {route.lag.gate}")

    # outputs to the top edge
    ports = {}
    for net, (tap_box, boxes) in risers.items():
        drawing.via("Metal4", tap_box)
        for box in boxes:
            drawing.rect("Metal5", box.left, box.bottom, box.right, box.top)
        top_box = boxes[-1]
        ports[net] = ("Metal5", pya.DBox(top_box.left, top_box.top - 1.0, top_box.right, top_box.top))
    return ports


def check(routes, core_i, core_q, resistors, risers, topmetal):
    """Fail where a coupling wire comes nearer than its metal's spacing to another net's shape."""
    metal5 = [box for core in (core_i, core_q) for box in core.shapes("Metal5")]
    metal5 += [box for resistor in resistors for box in (resistor.near, resistor.lead)]
    metal5 += [box for _, boxes in risers.values() for box in boxes]
    for index, route in enumerate(routes):
        others = routes[index + 1:]
        foreign = [resistor.far for resistor in resistors if resistor is not route.lag]
        for metal, fixed, space in (("Metal5", metal5 + foreign, METAL5_SPACE), ("TopMetal1", topmetal, TRACK_PITCH - TRACK)):
            near = fixed + [box for other in others for box in other.boxes(metal)]
            for box in route.boxes(metal):
                if not all(apart(box, other, space) for other in near):
                    raise ValueError(f"qrxo: the coupling wire from {route.name} comes too near another net on {metal}")


def output_paths(core_i, core_q, heights, line_half, ring):
    """{port: (tap box, Metal5 boxes from the line up to the top edge)}.

    Each output rises near its core's axis. An N output starts on the upper line, so it takes a jog
    as long as the rise between the lines to match the load of its P output.
    """
    top = ring.outer.top
    jog = ring.inner.top - PORT_WIDTH / 2
    lift = heights["ON"] - heights["OP"]
    half = PORT_WIDTH / 2
    paths = {}
    for prefix, core, outward in (("I", core_i, -1), ("Q", core_q, +1)):
        for net, side in (("OP", outward), ("ON", -outward)):
            x, y = core.axis + side * PORT_OFFSET, heights[net]
            tap = pya.DBox(x - half, y - line_half, x + half, y + line_half)
            boxes = [tap]
            if net == "ON":
                end = x + side * lift
                boxes += [pya.DBox(x - half, y, x + half, jog + half),
                          pya.DBox(min(x, end) - half, jog - half, max(x, end) + half, jog + half)]
                x, y = end, jog
            boxes.append(pya.DBox(x - half, y, x + half, top))
            paths[f"{prefix}{net[1]}"] = (tap, boxes)
    return paths


def supply_and_bias(drawing, qrxo, core_i, core_q, ring):
    """The bias diode between the cores, NB and VDD joined across the gap, and both risen to the top edge.

    The diode and both risers keep to a strip of CORE_GAP in the middle of the gap, clear of the lag resistors.
    """
    gap_left, gap_right = core_i.outline.right, core_q.outline.left
    middle = (gap_left + gap_right) / 2
    strip_left, strip_right = middle - CORE_GAP / 2, middle + CORE_GAP / 2
    top = ring.outer.top

    # tail gates and the diode's gate and drain
    nb = core_i.box("NB", "Metal2")
    width, _ = qrxo.diode.drawn_size()
    x = snap(middle - width / 2)
    y = snap(nb.center().y - qrxo.diode.finger / 2)
    diode = Mos(drawing, qrxo.diode, x, y, gate_side=+1)
    diode.bar(drawing, diode.drain_strips, nb.bottom, nb.top, gap_left, gap_right)
    drain = diode.drain_strips[-1]
    drawing.rect("Metal1", diode.gate.left, diode.gate.bottom, drain + 0.16, diode.gate.top)
    drawing.rect("Metal1", drain, y + qrxo.diode.finger - 0.5, drain + 0.16, diode.gate.top)

    # diode source to the I core's ring
    source = diode.source_strips[0]
    drawing.rect("Metal1", gap_left - Ring.width / 2, y + 0.3, source + 0.16, y + qrxo.diode.finger - 0.3)

    # bias riser on Metal4 at the right of the strip
    riser = snap(strip_right - 0.6 - RISER)
    drawing.stack("Metal2", "Metal4", riser, nb.bottom, riser + RISER, nb.top)
    drawing.rect("Metal4", riser, nb.bottom, riser + RISER, top)

    # supply joined across the gap and risen on Metal2 at the left of the strip
    rail = core_i.box("VDD", "Metal2")
    drawing.rect("Metal2", gap_left, rail.bottom, gap_right, rail.top)
    supply = snap(strip_left + 0.6)
    drawing.rect("Metal2", supply, rail.bottom, supply + 2 * RISER, top)

    return {"IBIAS": ("Metal4", pya.DBox(riser, top - 1.0, riser + RISER, top)),
            "VDD": ("Metal2", pya.DBox(supply, top - 1.0, supply + 2 * RISER, top))}


def bits(drawing, bank_i, bank_q, ring):
    """The banks' bit lines joined on Metal3 tracks under the banks and led down to the bottom edge under the I bank.

    Each drop keeps the width of its pin, since the bank's pins may sit at their least spacing.
    """
    bottom = ring.outer.bottom
    ports = {}
    for rank, net in enumerate(BITS):
        y = snap(ring.inner.bottom + BIT_PITCH * (rank + 1))
        crossing = (y - BIT_WIDTH / 2, y + BIT_WIDTH / 2)
        columns = []
        for bank in (bank_i, bank_q):
            pin = bank.box(net, "Metal2")
            low = bottom if bank is bank_i else crossing[0]
            drawing.rect("Metal2", pin.left, low, pin.right, bank.outline.bottom + min(pin.height(), 0.5))
            drawing.cuts("Via2", pya.DBox(pin.left, crossing[0], pin.right, crossing[1]), kit.RULES["Via.size"],
                         VIA_SPACE, kit.RULES["Via.in_metal"], kit.RULES["Via.in_metal_end"])
            columns.append(pin)
        first, last = sorted(columns, key=lambda pin: pin.left)
        end = kit.RULES["Via.in_metal_end"]
        drawing.rect("Metal3", first.left - end, crossing[0], last.right + end, crossing[1])
        pin = columns[0]
        ports[net] = ("Metal2", pya.DBox(pin.left, bottom, pin.right, bottom + 1.0))
    return ports
