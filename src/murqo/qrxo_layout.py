"""Layout of the QRXO"""

import itertools

import pya

from murqo import lef
from murqo.blocks import BAND_BITS, FINE_BITS, Qrxo
from murqo.drawing import VIA_SPACE, Mos, Ring, snap
from murqo.kits import ihp_sg13g2 as kit

CORE_GAP = 4.0
BANK_GAP = 1.0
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
STRAP = 1.0
STRAP_PITCH = 15.0
LAG_CLEARANCE = 0.6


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
    # under its core unless the two would meet
    lag_width, _ = qrxo.lag.drawn_size()
    gap = CORE_GAP + 2 * (lag_width + 2 * LAG_CLEARANCE)
    core_axis = gap / 2 + core_box.width() / 2
    bank_axis = max(core_axis, bank_box.width() / 2 + BANK_GAP / 2)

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
    """Metal1 straps from each subcell's own ring out to the guard ring, on its outer side where the two do not meet.

    A strap that would cross a lag resistor is left out, because it would load that resistor alone.
    """
    for part in parts:
        box = part.outline
        if box.center().x < 0 and box.left > ring.inner.left + 1e-6:
            x1, x2 = ring.inner.left, box.left + Ring.width / 2
        elif box.center().x > 0 and box.right < ring.inner.right - 1e-6:
            x1, x2 = box.right - Ring.width / 2, ring.inner.right
        else:
            continue
        count = max(2, int(box.height() // STRAP_PITCH) + 1)
        for index in range(count):
            y = box.bottom + Ring.width / 2 + index * (box.height() - Ring.width) / (count - 1)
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


class Wire:
    """One coupling wire: a Metal5 stub from the driving core's line to a TopMetal1 track, the track across,
    and Metal5 from the track to the far head of a lag resistor, bent at a height that evens out the length."""

    def __init__(self, name, out, column, lag, line_half):
        self.name = name
        self.out = out
        self.column = column
        self.lag = lag
        self.pad = (lag.column, lag.far.center().y)
        self.line_half = line_half
        self.track = None
        self.bend = None

    def base(self, track):
        """Least Metal5 length with the track at this height."""
        return abs(track - self.out[1]) + abs(self.column - self.pad[0]) + abs(track - self.pad[1])

    def metal5(self):
        return (abs(self.track - self.out[1]) + abs(self.bend - self.pad[1]) + abs(self.column - self.pad[0])
                + abs(self.track - self.bend))

    def topmetal(self):
        return abs(self.out[0] - self.column)

    def boxes(self):
        """The wire's Metal5, pads included."""
        half = WIRE / 2
        (x, y), (px, py) = self.out, self.pad
        return [pya.DBox(x - half, y - self.line_half, x + half, y + self.line_half),
                pya.DBox(x - half, min(y, self.track) - half, x + half, max(y, self.track) + half),
                pya.DBox(px - half, min(py, self.bend) - half, px + half, max(py, self.bend) + half),
                pya.DBox(min(px, self.column) - half, self.bend - half, max(px, self.column) + half, self.bend + half),
                pya.DBox(self.column - half, min(self.bend, self.track) - half, self.column + half, max(self.bend, self.track) + half)]

    def footprint(self):
        """The wire's Metal5 and the far head's, which may be wider than the wire."""
        return self.boxes() + [self.lag.far]

    def draw(self, drawing):
        x, y = self.out
        drawing.via("Metal4", pya.DBox(x - WIRE / 2, y - self.line_half, x + WIRE / 2, y + self.line_half))
        for box in self.boxes():
            drawing.rect("Metal5", box.left, box.bottom, box.right, box.top)
        ends = sorted((x, self.column))
        drawing.rect("TopMetal1", ends[0] - TRACK / 2, self.track - TRACK / 2, ends[1] + TRACK / 2, self.track + TRACK / 2)
        for end in ends:
            # TopMetal1's wide enclosure of TopVia1 is met by the track, Metal5 needs only its own
            pad = pya.DBox(end - WIRE / 2, self.track - WIRE / 2, end + WIRE / 2, self.track + WIRE / 2)
            drawing.cuts("TopVia1", pad, kit.RULES["TopVia1.size"], kit.RULES["TopVia1.space"], kit.RULES["TopVia1.in_metal5"])


def apart(first, second, space=METAL5_SPACE):
    return (first.left >= second.right + space - 1e-6 or second.left >= first.right + space - 1e-6
            or first.bottom >= second.top + space - 1e-6 or second.bottom >= first.top + space - 1e-6)


def coupling(drawing, core_i, core_q, resistors, ring):
    """The four coupling wires, equal in Metal5 and in TopMetal1 length, and the four outputs up to the top edge.

    Every core is tapped on its crossing lines near its axis, the I core on the side of each output's own drain
    and the Q core on the side where the other line runs. The riser down to each lag resistor stands at the
    mirror image of its tap, moved toward the driving core to midway between the receiving core's tap there and
    its output riser. The riser then crosses the lines clear of that tap, and every track spans the distance
    between the core axes less that move. Each resistor hangs below its gate's pad, and its wire reaches the far
    head without passing the lead.
    """
    line = core_i.box("OP", "Metal4")
    line_half = line.height() / 2
    tap = snap(line.width() / 2 - 0.5)
    shift = snap((tap + WIRE / 2 - PORT_OFFSET - PORT_WIDTH / 2) / 2)
    if tap - shift - WIRE / 2 < PORT_OFFSET + PORT_WIDTH / 2 + METAL5_SPACE - 1e-6:
        raise ValueError("no room for a lag resistor's riser between a core's tap and its output riser")
    heights = {net: core_i.box(net, "Metal4").center().y for net in ("OP", "ON")}
    lags = {output: resistor for (_, output, _), resistor in zip(Qrxo.lags, resistors)}
    left, right = core_i.axis, core_q.axis

    # the Q core is mirrored, so its P side lies to the right of its axis
    wires = [
        Wire("QP", (right - tap, heights["OP"]), left - tap + shift, lags["QP"], line_half),
        Wire("QN", (right + tap, heights["ON"]), left + tap + shift, lags["QN"], line_half),
        Wire("IN", (left + tap, heights["ON"]), right + tap - shift, lags["IN"], line_half),
        Wire("IP", (left - tap, heights["OP"]), right - tap - shift, lags["IP"], line_half),
    ]
    risers = output_paths(core_i, core_q, heights, line_half, ring)

    # keep clear of the cores' own upper metals and of the gate side of each resistor
    metal5 = [box for core in (core_i, core_q) for box in core.shapes("Metal5")]
    topmetal = [box for core in (core_i, core_q) for box in core.shapes("TopMetal1")]
    gate_side = [box for resistor in resistors for box in (resistor.near, resistor.lead)]
    obstacles = metal5 + gate_side + [box for _, boxes in risers.values() for box in boxes]

    # Keep the tracks off the gate side as well. The tracks cross over the inner resistors only, and a track
    # over an inner lead put half a femtofarad more on that gate than on its outer twin.
    place_tracks(wires, obstacles, topmetal + gate_side, ring.inner.top)
    for wire in wires:
        wire.draw(drawing)
        print(f"qrxo layout: coupling wire from {wire.name}: Metal5 {wire.metal5():.3f} um, TopMetal1 {wire.topmetal():.3f} um "
              f"to {wire.lag.name}, then Metal5 {wire.lag.length():.3f} um to {wire.lag.gate}")

    # outputs to the top edge
    ports = {}
    for net, (tap_box, boxes) in risers.items():
        drawing.via("Metal4", tap_box)
        for box in boxes:
            drawing.rect("Metal5", box.left, box.bottom, box.right, box.top)
        top = boxes[-1]
        ports[net] = ("Metal5", pya.DBox(top.left, top.top - 1.0, top.right, top.top))
    return ports


def place_tracks(wires, obstacles, keep_off, ceiling):
    """Pick the four track heights and the bends that give every wire the same, least Metal5 length."""
    lowest = min(min(wire.out[1], wire.pad[1]) for wire in wires) - 4 * TRACK_PITCH
    highest = ceiling - TRACK / 2 - 0.5
    best = None
    for order in itertools.permutations(range(len(wires))):
        start = lowest
        while start + 3 * TRACK_PITCH <= highest:
            tracks = [snap(start + order.index(index) * TRACK_PITCH) for index in range(len(wires))]
            found = bends(wires, tracks, obstacles) if clear_of(wires, tracks, keep_off) else None
            if found and (best is None or found[0] < best[0]):
                best = (found[0], tracks, found[1])
            start += 10 * kit.GRID
    if best is None:
        raise ValueError("no track heights keep the coupling wires apart")
    _, tracks, chosen = best
    for wire, track, bend in zip(wires, tracks, chosen):
        wire.track, wire.bend = track, bend


def clear_of(wires, tracks, keep_off):
    """Whether the TopMetal1 tracks keep a track's spacing from every box to keep off, such as the cores' own TopMetal1."""
    for wire, track in zip(wires, tracks):
        ends = sorted((wire.out[0], wire.column))
        box = pya.DBox(ends[0] - TRACK / 2, track - TRACK / 2, ends[1] + TRACK / 2, track + TRACK / 2)
        if not all(apart(box, other, TRACK_PITCH - TRACK) for other in keep_off):
            return False
    return True


def bends(wires, tracks, obstacles):
    """(common Metal5 length in nm, [bend height]) for the given tracks, or None where no bend keeps the wires apart.

    A bend below or above both of its ends adds twice its overshoot, so every extra length must be a whole
    number of 10 nm for the bend to stay on the 5 nm grid.
    """
    nm = [round(wire.base(track) / kit.DBU) for wire, track in zip(wires, tracks)]
    step = round(2 * kit.GRID / kit.DBU)
    if len({value % step for value in nm}) > 1:
        return None
    length = max(nm)
    chosen, done = [], []
    for wire, track, base in zip(wires, tracks, nm):
        wire.track = track
        overshoot = (length - base) * kit.DBU / 2
        low, high = sorted((wire.pad[1], track))
        for bend in (snap(low - overshoot), snap(high + overshoot)):
            wire.bend = bend
            mine = wire.footprint()
            if all(apart(box, other) for box in mine for other in obstacles + [box for done_wire in done for box in done_wire]):
                chosen.append(bend)
                done.append(mine)
                break
        else:
            return None
    return length, chosen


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
