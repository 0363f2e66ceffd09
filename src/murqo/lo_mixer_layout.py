"""Layout of the qrxo and mixer"""

import pya

from murqo.blocks import MIXER_PHASES
from murqo.drawing import snap
from murqo.kits import ihp_sg13g2 as kit
from murqo.qrxo_layout import Placed, outline

GAP = 14.0
WIRE = 0.8
PAD = 2.0
STUB = 3.3
LEG = 5.0
JOG = 9.0
SUPPLY = (1.2, 2.8)
SHIELD = 2.0
SHIELD_STRIP = 1.2
TIE_X = (4.0, 6.0)
TIE_Y = (3.4, 5.4)
# lateral clearance of the Metal1 joins across the gap from the LO routes above them, and their least width
ROUTE_CLEARANCE = 2.0
JOIN_WIDTH = 1.0
EDGE_CLEARANCE = 0.6
PORT = 1.0


def texts(cell, layer, names, trans):
    """(name, point) of the cell's own labels on a layer, moved by a trans."""
    layout = cell.layout()
    index = layout.find_layer(*kit.LAYERS[layer])
    if index is None:
        return []
    found = []
    for shape in cell.shapes(index).each():
        if shape.is_text() and shape.text_string in names:
            found.append((shape.text_string, trans * shape.dtext.trans.disp.to_p()))
    return found


def wire(drawing, points, metal="Metal5", width=WIRE):
    """A Manhattan wire along a centre line, and its length."""
    half = width / 2
    length = 0.0
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        drawing.rect(metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
        length += abs(x2 - x1) + abs(y2 - y1)
    return length


def free_spans(left, right, taken, clearance):
    """The stretches of left to right that lie clearance away from every taken (x1, x2), from left to right."""
    free, x = [], left
    for x1, x2 in sorted(taken):
        if x2 < x1:
            raise ValueError(f"lo_mixer: a route from x = {x1:g} back to {x2:g}")
        if x1 - clearance > x:
            free.append((x, snap(x1 - clearance)))
        x = max(x, snap(x2 + clearance))
    if x < right:
        free.append((x, right))
    return free


def draw(drawing, block, subcell):
    qrxo_cell = subcell(block.qrxo)
    mixer_cell = subcell(block.mixer)
    qrxo_box, mixer_box = outline(qrxo_cell), outline(mixer_cell)

    # place the mixer at the bottom and the qrxo above it, mirrored so that its outputs face the mixer
    mixer = Placed(drawing, mixer_cell, pya.DTrans(snap(-mixer_box.width() / 2), 0.0))
    bottom = mixer.outline.top
    top = snap(bottom + GAP)
    qrxo = Placed(drawing, qrxo_cell, pya.DTrans(pya.DTrans.M0, snap(-qrxo_box.width() / 2), snap(top + qrxo_box.height())))
    left, right = min(qrxo.outline.left, mixer.outline.left), max(qrxo.outline.right, mixer.outline.right)
    ports = {}

    # check that each output lies on the mixer's side of the qrxo and in the half of its LO port
    for output, lo_port, _, _ in MIXER_PHASES:
        start, end = qrxo.box(output, "Metal5"), mixer.box(lo_port, "TopMetal1")
        if abs(start.bottom - top) > 1e-6 or abs(end.top - bottom) > 1e-6:
            raise ValueError(f"lo_mixer: {output} or {lo_port} does not face the gap between the cells")
        if (start.center().x < 0) != (end.center().x < 0):
            raise ValueError(f"lo_mixer: {output} and {lo_port} lie in different halves")

    # find the longest run across, which every route is made to match
    runs = {output: abs(qrxo.box(output).center().x - mixer.box(lo_port).center().x)
            for output, lo_port, _, _ in MIXER_PHASES}
    longest = max(runs.values())

    lengths, spans = {}, []
    for output, lo_port, _, _ in MIXER_PHASES:
        start, end = qrxo.box(output, "Metal5").center().x, mixer.box(lo_port, "TopMetal1").center().x
        pad_y = snap(bottom + STUB - PAD / 2 - 0.5)
        leg_y = snap(bottom + LEG)

        # Add the missing length as a jog away from the LO port and back, because a straight run between
        # the nearer pair would leave it shorter than the others.
        extra = longest - runs[output]
        jog = snap(extra / 2)
        if abs(2 * jog - extra) > 1e-6:
            raise ValueError(f"lo_mixer: the route from {output} cannot be matched on the grid")
        away = -1 if end > start else +1
        points = [(start, top + 0.5), (start, snap(bottom + JOG)), (start + away * jog, snap(bottom + JOG)),
                  (start + away * jog, leg_y), (end, leg_y), (end, pad_y)]
        lengths[output] = wire(drawing, points) - 0.5

        # land on a TopMetal1 stub carried up from the LO port
        pad = drawing.rect("Metal5", end - PAD / 2, pad_y - PAD / 2, end + PAD / 2, pad_y + PAD / 2)
        drawing.cuts("TopVia1", pad, kit.RULES["TopVia1.size"], kit.RULES["TopVia1.space"], kit.RULES["TopVia1.in_metal5"])
        lo = mixer.box(lo_port, "TopMetal1")
        drawing.rect("TopMetal1", lo.left, lo.top - 0.5, lo.right, bottom + STUB)
        xs = [x for x, _ in points]
        spans.append((min(min(xs) - WIRE / 2, end - PAD / 2, lo.left), max(max(xs) + WIRE / 2, end + PAD / 2, lo.right)))
        lengths[output] += pad_y - bottom

        # name the output as a pin just outside the qrxo
        ports[output] = ("Metal5", pya.DBox(start - WIRE / 2, top - PORT, start + WIRE / 2, top))

    for output, length in lengths.items():
        print(f"lo_mixer layout: LO route from {output}: {length:.3f} um, of which TopMetal1 "
              f"{STUB - PAD / 2 - 0.5:.3f} um")
    if max(lengths.values()) - min(lengths.values()) > 1e-6:
        raise ValueError("lo_mixer: the four LO routes differ in length")

    # lead the supply out to the left edge and the bias to the right edge
    vdd = qrxo.box("VDD", "Metal2")
    band = (snap(top - SUPPLY[1]), snap(top - SUPPLY[0]))
    drawing.rect("Metal2", vdd.left, band[0], vdd.right, top + 0.5)
    drawing.rect("Metal2", left, band[0], vdd.right, band[1])
    ports["VDD"] = ("Metal2", pya.DBox(left, band[0], left + PORT, band[1]))
    bias = qrxo.box("IBIAS", "Metal4")
    drawing.rect("Metal4", bias.left, band[0], bias.right, top + 0.5)
    drawing.rect("Metal3", bias.left, band[0], right, band[1])
    drawing.via("Metal3", pya.DBox(bias.left, band[0], bias.right, band[1]))
    ports["IBIAS"] = ("Metal3", pya.DBox(right - PORT, band[0], right, band[1]))

    # Run the VSS shield up the axis between the I and the Q routes, on from the mixer's own, and tie it to the
    # qrxo's ring off the axis, because the supply and bias leave the qrxo on it. Only its Metal5 strip passes over
    # them to the qrxo's edge.
    tie = (snap(top - TIE_Y[1]), snap(top - TIE_Y[0]))
    drawing.rect("TopMetal1", -SHIELD / 2, bottom - 0.5, SHIELD / 2, tie[1])
    drawing.rect("Metal5", -SHIELD_STRIP / 2, bottom - 0.5, SHIELD_STRIP / 2, top - EDGE_CLEARANCE)
    drawing.rect("TopMetal1", -TIE_X[1], tie[0], TIE_X[1], tie[1])
    drawing.rect("Metal5", -TIE_X[1], tie[0], TIE_X[1], tie[1])
    for sign in (-1, +1):
        x1, x2 = sorted((sign * TIE_X[0], sign * TIE_X[1]))
        drawing.stack("Metal1", "TopMetal1", x1, tie[0], x2, tie[1])
        drawing.rect("Metal1", x1, tie[0], x2, top + 0.3)

    # Join the two rings on Metal1 across the gap, in wide pieces beside the LO routes. The qrxo's ground returns to
    # the port on the mixer's ring through them; with two 1 um straps at the mixer's corners the qrxo's swing at slow,
    # 125 C and 1.08 V was 4 % lower, once the PWell block had taken the substrate between the cells out of the
    # extraction (doc/ground.rst).
    for x1, x2 in free_spans(mixer.outline.left, mixer.outline.right, spans, ROUTE_CLEARANCE):
        if x2 - x1 >= JOIN_WIDTH:
            drawing.rect("Metal1", x1, bottom - 0.3, x2, top + 0.3)

    # label the mixer's gates in the top cell, without pins
    labels = texts(mixer_cell, "Metal5.label", set(block.mixer.gates), mixer.trans)
    missing = set(block.mixer.gates) - {name for name, _ in labels}
    if missing:
        raise ValueError(f"lo_mixer: the qmixer has no Metal5 label for {sorted(missing)}")
    for name, point in labels:
        drawing.cell.shapes(drawing.layers["Metal5.label"]).insert(pya.DText(name, pya.DTrans(point.x, point.y)))

    # carry the remaining ports of both cells to the outer edge
    for part, names in ((qrxo, block.qrxo.ports), (mixer, block.mixer.ports)):
        for net in names:
            if net in ports or net.startswith("LO") or net == "VSS":
                continue
            metal, box = part.pin(net)
            if not (abs(box.bottom - mixer.outline.bottom) < 1e-6 or abs(box.top - qrxo.outline.top) < 1e-6):
                raise ValueError(f"lo_mixer: the pin {net} does not lie on the outer edge")
            ports[net] = (metal, box)
    ports["VSS"] = mixer.pin("VSS", "Metal1")

    for net in block.ports:
        metal, box = ports[net]
        drawing.pin(net, metal, box)
    boundary = pya.DBox(left, mixer.outline.bottom, right, qrxo.outline.top)
    drawing.rect("prBoundary", boundary.left, boundary.bottom, boundary.right, boundary.top)
    print(f"lo_mixer layout: {boundary.width():.2f} x {boundary.height():.2f} um, {boundary.area():.0f} um2")
    return boundary
