"""Layout of the quadrature mixer"""

import pya

from murqo.blocks import MIXER_PHASES
from murqo.drawing import GATE_PAD, GATE_PAD_HEIGHT, Mos, Ring, snap
from murqo.kits import ihp_sg13g2 as kit

STRIP = 1.2
SWITCH_GAP = 1.6
DUMMY_GAP = 0.3
RISER = 1.0
STRAP = 1.0
RF_LINE = (0.8, 1.8)
ILO_JOG = (2.4, 2.9)
ILO_OFFSET = 1.6
WIRE = 0.8
ROW_Y = 4.0
STRIP_CLEARANCE = 0.9
RESISTOR_CLEARANCE = 0.5
LINE = 0.5
PLATE_GAP = 2.0
AXIS_CLEARANCE = 3.5
EDGE_CLEARANCE = 1.0
SHIELD = 2.0
LO_WIDTH = 4.0
PORT = 1.0


def span(sign, near, far):
    """x range of a shape from near to far from the axis, on the side of the sign."""
    return tuple(sorted((snap(sign * near), snap(sign * far))))


class Phase:
    """One switch's place: its half (sign) and its side of the half's centre, toward the axis or away from it.

    The P switch of each half lies on the outer side and the N switch on the inner side.
    """

    def __init__(self, name, lo_port, gate, if_port, centre):
        self.name, self.lo_port, self.gate, self.if_port = name, lo_port, gate, if_port
        self.sign = -1 if name[0] == "I" else +1
        self.toward = +1 if name[1] == "N" else -1
        self.centre = centre

    def distance(self, offset):
        """Distance from the axis of a point offset from the half's centre, on this phase's side."""
        return self.centre - self.toward * offset

    def span(self, near, far):
        """x range of a shape from near to far from the half's centre, on this phase's side."""
        return span(self.sign, self.distance(near), self.distance(far))

    def x(self, offset):
        return snap(self.sign * self.distance(offset))


def strip(drawing, x1, y1, x2, y2):
    """A ptap strip on Metal1, its ends merging with the ring."""
    box = drawing.rect("Activ", x1, y1, x2, y2)
    drawing.rect("Metal1", x1, y1, x2, y2)
    drawing.rect("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    drawing.cuts("Cont", box, kit.RULES["Cont.size"], 0.2, 0.12, 0.22)
    return box


def separation(point, box):
    dx = max(box.left - point.x, 0.0, point.x - box.right)
    dy = max(box.bottom - point.y, 0.0, point.y - box.top)
    return (dx * dx + dy * dy) ** 0.5


def check_ties(actives, ties):
    """Fail where a point of an nmos active lies farther from every substrate tie than the kit allows."""
    limit = kit.RULES["latchup.tie_distance"]
    for name, box in actives:
        columns = max(2, int(box.width() / 0.5) + 1)
        rows = max(2, int(box.height() / 0.5) + 1)
        for column in range(columns):
            for row in range(rows):
                point = pya.DPoint(box.left + column * box.width() / (columns - 1),
                                   box.bottom + row * box.height() / (rows - 1))
                nearest = min(separation(point, tie) for tie in ties)
                if nearest > limit:
                    raise ValueError(f"qmixer: {name} lies {nearest:.2f} um from its nearest substrate tie, "
                                     f"over the {limit:g} um that the kit allows")


def draw(drawing, mixer, subcell=None):
    """The I half on the left mirrored into the Q half on the right, each half a pair of switches mirrored
    about its own centre, with the replica and a VSS strip and shield on the axis."""
    switch, dummy, coupling, bias, replica = mixer.switch, mixer.dummy, mixer.coupling, mixer.bias, mixer.replica
    if bias.b:
        raise ValueError("qmixer: the bias rppd must be straight")
    if switch.finger < 1.4:
        raise ValueError("qmixer: fingers under 1.4 um leave no room for the source and drain bars")
    switch_width, _ = switch.drawn_size()
    dummy_width, _ = dummy.drawn_size()
    replica_width, _ = replica.drawn_size()
    plate_width, plate_height = coupling.drawn_size()
    finger = switch.finger

    # set the columns as offsets from each half's centre
    switch_near = SWITCH_GAP / 2
    switch_middle = switch_near + switch_width / 2
    dummy_near = switch_near + switch_width + DUMMY_GAP
    row_half = dummy_near + dummy_width
    resistor_near = switch_middle + GATE_PAD / 2 + RESISTOR_CLEARANCE
    resistor_far = resistor_near + bias.w
    plate_near = PLATE_GAP / 2
    plate_far = plate_near + plate_width
    centre = snap(max(AXIS_CLEARANCE + plate_far, row_half + replica_width / 2 + 2.0,
                      resistor_far + 0.2 + STRIP / 2 + 1.0))
    outer = snap(2 * centre)
    inner = snap(outer + STRIP / 2)

    # stack the rows from the bottom up
    row_y = ROW_Y
    gate_bottom = row_y + finger + 0.21
    gate_top = row_y + finger + 0.81
    resistor_y = snap(gate_top + 0.64)
    line = (snap(resistor_y + bias.l + 0.03), snap(resistor_y + bias.l + 0.03 + LINE))
    plate_y = snap(line[1] + 1.0)
    top = snap(plate_y + plate_height + EDGE_CLEARANCE)
    phases = [Phase(*names, centre) for names in MIXER_PHASES]

    ring = Ring(drawing, -inner, 0.0, inner, top)
    edge_top = ring.outer.top
    edge_bottom = ring.outer.bottom

    # draw the VSS strip on the axis, broken for the replica, and its mirror images against the ring's sides
    lower_strip = strip(drawing, -STRIP / 2, 0.0, STRIP / 2, row_y - STRIP_CLEARANCE)
    upper_strip = strip(drawing, -STRIP / 2, row_y + finger + 1.2, STRIP / 2, top)
    side_strips = [strip(drawing, sign * outer - STRIP / 2, 0.0, sign * outer + STRIP / 2, top) for sign in (-1, +1)]
    ports = {}
    actives = []

    # place the replica on the axis, its sources down to the strip and its gate and drains up to the bias line
    left = snap(-replica_width / 2)
    diode = Mos(drawing, replica, left, row_y, gate_side=+1)
    actives.append(("MR", pya.DBox(left, row_y, left + replica_width, row_y + finger)))
    lower, upper = diode.halves()
    diode.bar(drawing, diode.drain_strips, *upper)
    drawing.rect("Metal1", left, lower_strip.top - 0.1, left + replica_width, row_y - 0.2)
    for source in diode.source_strips:
        drawing.rect("Metal1", source, row_y - 0.3, source + 0.16, row_y + 0.1)
    drawing.rect("Metal2", -WIRE / 2, ILO_JOG[0], WIRE / 2, line[1])
    drawing.via("Metal1", drawing.rect("Metal1", -WIRE / 2, diode.gate.bottom, WIRE / 2, diode.gate.top))

    # lead the bias out to the bottom edge beside the RF feed
    drawing.rect("Metal2", -WIRE / 2, ILO_JOG[0], ILO_OFFSET + WIRE / 2, ILO_JOG[1])
    drawing.rect("Metal2", ILO_OFFSET - WIRE / 2, edge_bottom, ILO_OFFSET + WIRE / 2, ILO_JOG[1])
    ports["ILO"] = ("Metal2", pya.DBox(ILO_OFFSET - WIRE / 2, edge_bottom, ILO_OFFSET + WIRE / 2, edge_bottom + PORT))

    # run the RF line across both halves, fed from the middle of the bottom edge
    drawing.rect("Metal3", -outer, RF_LINE[0], outer, RF_LINE[1])
    drawing.rect("Metal3", -STRAP / 2, edge_bottom, STRAP / 2, RF_LINE[1])
    ports["RF"] = ("Metal3", pya.DBox(-STRAP / 2, edge_bottom, STRAP / 2, edge_bottom + PORT))

    # join each half's drain bars across its pair and drop a riser down its centre to the line
    for sign in (-1, +1):
        x1, x2 = span(sign, centre - switch_near - switch_width, centre + switch_near + switch_width)
        bar_low, bar_high = row_y + finger / 2 + 0.15, row_y + finger - 0.25
        drawing.rect("Metal2", x1, bar_low, x2, bar_high)
        x = snap(sign * centre)
        drawing.rect("Metal3", x - RISER / 2, RF_LINE[0], x + RISER / 2, bar_high)
        drawing.via("Metal2", pya.DBox(x - RISER / 2, bar_low, x + RISER / 2, bar_high))

    for phase in phases:
        # place the switch with its sources on the lower bar and its drains on the upper
        x1, _ = phase.span(switch_near, switch_near + switch_width)
        device = Mos(drawing, switch, x1, row_y, gate_side=+1)
        actives.append((f"M{phase.name}", pya.DBox(x1, row_y, x1 + switch_width, row_y + finger)))
        lower, upper = device.halves()
        device.bar(drawing, device.source_strips, *lower)
        device.bar(drawing, device.drain_strips, *upper)

        # drop the IF strap from the source bar to the bottom edge
        middle = phase.x(switch_middle)
        drawing.rect("Metal2", middle - STRAP / 2, edge_bottom, middle + STRAP / 2, lower[1])
        ports[phase.if_port] = ("Metal2", pya.DBox(middle - STRAP / 2, edge_bottom, middle + STRAP / 2, edge_bottom + PORT))

        # end the row with a dummy, all of it tied below its fingers to the side strip or the replica's sources
        x1, _ = phase.span(dummy_near, row_half)
        spare = Mos(drawing, dummy, x1, row_y, gate_side=-1)
        actives.append((f"dummy beside M{phase.name}", pya.DBox(x1, row_y, x1 + dummy_width, row_y + finger)))
        drawing.rect("Metal1", x1, row_y - 0.51, x1 + dummy_width, row_y + 0.01)
        for position in dummy.strips():
            drawing.rect("Metal1", x1 + position, row_y - 0.51, x1 + position + 0.16, row_y + 0.5)
        if phase.toward > 0:
            end = phase.sign * (replica_width / 2 - 0.2)
        else:
            end = phase.sign * outer
        tie = sorted((x1 + dummy_width / 2, end))
        drawing.rect("Metal1", tie[0], row_y - 0.51, tie[1], row_y - 0.21)

        # raise the gate pad to Metal5
        pad = pya.DBox(middle - GATE_PAD / 2, gate_bottom, middle + GATE_PAD / 2, gate_bottom + GATE_PAD_HEIGHT)
        drawing.stack("Metal1", "Metal5", pad.left, pad.bottom, pad.right, pad.top)

        # stand the bias rppd beside the pad, its lower head on the gate strip and its upper head on the bias line
        x1, x2 = phase.span(resistor_near, resistor_far)
        drawing.place(bias, x1, resistor_y)
        drawing.rect("Metal1", x1 + 0.02, gate_top - 0.1, x2 - 0.02, resistor_y - 0.3)
        gate = device.gate
        drawing.rect("Metal1", min(gate.left, x1 + 0.02), gate.bottom, max(gate.right, x2 - 0.02), gate.top)
        drawing.via("Metal1", pya.DBox(x1 + 0.02, resistor_y + bias.l + 0.13, x2 - 0.02, resistor_y + bias.l + 0.43))

        # lead the gate up into the capacitor's Metal5 plate, with a jog where the plate does not lie above the pad
        plate = phase.span(plate_near, plate_far)
        target = min(max(middle, plate[0] + GATE_PAD / 2 + 0.5), plate[1] - GATE_PAD / 2 - 0.5)
        turn = snap(plate_y - 0.5)
        drawing.rect("Metal5", middle - GATE_PAD / 2, pad.bottom, middle + GATE_PAD / 2, turn + GATE_PAD / 2)
        drawing.rect("Metal5", min(middle, target) - GATE_PAD / 2, turn - GATE_PAD / 2,
                     max(middle, target) + GATE_PAD / 2, turn + GATE_PAD / 2)
        drawing.rect("Metal5", target - GATE_PAD / 2, turn - GATE_PAD / 2, target + GATE_PAD / 2, plate_y + 1.0)
        label = (pad.top + plate_y) / 2
        drawing.cell.shapes(drawing.layers["Metal5.label"]).insert(pya.DText(phase.gate, pya.DTrans(middle, label)))

        # place the coupling capacitor and carry its TopMetal1 plate up over the ring to the top edge
        drawing.place(coupling, plate[0] + 0.6, plate_y + 0.6)
        width = min(LO_WIDTH, coupling.w)
        lo_x = snap((plate[0] + plate[1]) / 2)
        drawing.rect("TopMetal1", lo_x - width / 2, plate_y + 0.6 + coupling.l - 1.0, lo_x + width / 2, edge_top)
        ports[phase.lo_port] = ("TopMetal1", pya.DBox(lo_x - width / 2, edge_top - PORT, lo_x + width / 2, edge_top))

    # join every upper head and the replica's trunk on the bias line
    drawing.rect("Metal2", -outer, line[0], outer, line[1])

    # Draw the VSS shield that parts the I and the Q gates and plates on the axis, and its mirror images over the
    # side strips, because each plate must see the same shield for P and N to carry the same load.
    for x in (-outer, 0.0, outer):
        for metal in ("Metal3", "Metal4", "Metal5"):
            drawing.rect(metal, x - STRIP / 2, upper_strip.bottom, x + STRIP / 2, edge_top)
        drawing.rect("Metal2", x - STRIP / 2, line[1] + 0.5, x + STRIP / 2, edge_top)
        drawing.rect("TopMetal1", x - SHIELD / 2, plate_y, x + SHIELD / 2, edge_top)
        drawing.stack("Metal1", "Metal5", x - STRIP / 2, line[1] + 0.5, x + STRIP / 2, line[1] + 1.5)
        drawing.stack("Metal1", "TopMetal1", x - SHIELD / 2, top - 1.4, x + SHIELD / 2, edge_top)

    # check that every nmos lies within the kit's distance of a substrate tie
    ties = [pya.DBox(-inner, -Ring.width, inner, 0.0), pya.DBox(-inner, top, inner, top + Ring.width),
            lower_strip, upper_strip] + side_strips
    check_ties(actives, ties)

    # label the pins and close the outline
    ports["VSS"] = ("Metal1", pya.DBox(-outer, -Ring.width, -outer + 2.0, 0.0))
    for net in mixer.ports:
        metal, box = ports[net]
        drawing.pin(net, metal, box)
    drawing.rect("prBoundary", ring.outer.left, ring.outer.bottom, ring.outer.right, ring.outer.top)
    print(f"qmixer layout: {ring.outer.width():.2f} x {ring.outer.height():.2f} um, half centres at "
          f"+-{centre:g} um")
    return ring.outer
