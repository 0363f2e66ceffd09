"""Layout of the capacitor bank"""

import pya

from murqo.blocks import BAND_BITS, FINE_BITS
from murqo.drawing import VIA_SPACE, Ring, side, snap
from murqo.kits import ihp_sg13g2 as kit

RUNG = Ring.width
STACK_WIDTH = 1.5
COMB_LENGTH = 1.0
BIT_PITCH = 0.5
BIT_WIDTH = 0.25
FAN_OUT = 2
FOOT_WIDTH = 0.3
FAN_LEVELS = (0.35, 0.9)
PLATE_GAP = 1.0
LANDING = 2.2


def span(sign, near, far):
    """x range of a shape from near to far from the axis, on the side of the sign."""
    return tuple(sorted((sign * near, sign * far)))


def rung(drawing, x1, x2, y):
    """A ptap strip across the bank, its ends merging with the ring's sides."""
    box = drawing.rect("Activ", x1, y, x2, y + RUNG)
    drawing.rect("Metal1", x1, y, x2, y + RUNG)
    drawing.rect("pSD", x1, y - 0.03, x2, y + RUNG + 0.03)
    drawing.cuts("Cont", box, kit.RULES["Cont.size"], 0.2, 0.12, 0.22)


class Switch:
    """An nmos turned a quarter, centred on the axis, its fingers running across.

    Odd strips go to a comb on the left and even strips to one on the right, or the other way
    round when swapped, so the two inner nodes see mirrored wiring. The gates are contacted at
    both ends and joined by an M1 ring around the device.
    """

    def __init__(self, drawing, device, y, bar_half, clear, swapped=False):
        self.device, self.y, self.swapped = device, y, swapped
        self.half = device.finger / 2
        self.height, _ = device.drawn_size()
        drawing.place(device, transform=pya.DTrans(1, False, snap(self.half), snap(y)))
        # keep the combs clear of the bit lines where the finger allows, so that both sides couple alike
        self.comb = min(COMB_LENGTH, (device.finger - 0.6) / 2, max(0.3, self.half - clear))
        self.strips = [y + strip + 0.08 for strip in device.strips()]
        self.gates = [y + gate + device.l / 2 for gate in device.gates()]
        self.bar = self._gate(drawing, bar_half)

    def _gate(self, drawing, bar_half):
        half, device = self.half, self.device
        bottom = self.y - 0.85
        top = self.y + self.height + 0.85
        for sign in (-1, +1):
            left, right = span(sign, half + 0.18, half + 0.54)
            drawing.rect("GatPoly", left, self.gates[0] - device.l / 2 - 0.1, right, self.gates[-1] + device.l / 2 + 0.1)
            centre = sign * (half + 0.36)
            for gate in self.gates:
                drawing.rect("Cont", centre - 0.08, gate - 0.08, centre + 0.08, gate + 0.08)
            left, right = span(sign, half + 0.21, half + 0.81)
            drawing.rect("Metal1", left, bottom, right, top)
        drawing.rect("Metal1", -(half + 0.81), self.y + self.height + 0.25, half + 0.81, top)
        return drawing.rect("Metal1", -bar_half, bottom, bar_half, self.y - 0.25)

    def connect(self, drawing, sign, outer):
        """Via1 on this side's strips near their ends, under an M2 comb that reaches out to outer."""
        half = self.half
        strips = self.strips[1::2] if (sign < 0) != self.swapped else self.strips[0::2]
        left, right = span(sign, half - self.comb, half)
        for centre in strips:
            patch = drawing.rect("Metal1", left, centre - 0.105, right, centre + 0.105)
            drawing.cuts("Via1", patch, kit.RULES["Via.size"], VIA_SPACE,
                         kit.RULES["Via.in_metal_end"], kit.RULES["Via.in_metal"])
        left, right = span(sign, half - self.comb, outer)
        drawing.rect("Metal2", left, self.y + 0.04, right, self.y + self.height - 0.04)


def line_via(drawing, x, y1, y2):
    """Via2 between a bit line and the Metal2 under it, as wide as the line allows."""
    box = pya.DBox(x - BIT_WIDTH / 2, y1, x + BIT_WIDTH / 2, y2)
    size = kit.RULES["Via.size"]
    drawing.cuts("Via2", box, size, VIA_SPACE, (BIT_WIDTH - size) / 2, kit.RULES["Via.in_metal_end"])


def stack(drawing, x1, x2, y1, y2, plate):
    """Metal1 to Metal5 over a box, its Metal5 kept to the plate's height so that it merges with the plate."""
    for metal in kit.METALS[:4]:
        box = drawing.rect(metal, x1, y1, x2, y2)
    for metal in kit.METALS[:3]:
        drawing.via(metal, box)
    low, high = max(y1, plate[0]), min(y2, plate[1])
    if high - low < 0.5:
        raise ValueError(f"cap_bank: the switch at y = {y1:g} um reaches only {high - low:.2f} um of its plate")
    drawing.via("Metal4", drawing.rect("Metal5", x1, low, x2, high))


def draw(drawing, bank, subcell=None):
    """The bank as a column of units, each a row with its SP plate on the left mirrored into its SN plate on the right."""
    units = bank.units()
    bits = FINE_BITS + BAND_BITS
    if min(bank.fine_switch.finger, bank.band_switch.finger) < 1.2:
        raise ValueError("cap_bank: switch fingers under 1.2 um leave no room for the drain and source combs")
    if bank.bias.b:
        raise ValueError("cap_bank: the bias rppd must be straight")

    # set the columns as distances from the axis
    channel = (len(bits) - 1) / 2 * BIT_PITCH + BIT_WIDTH / 2
    widest = max(bank.fine_switch.finger, bank.band_switch.finger) / 2
    bar_half = max(widest + 0.81, channel + 0.1)
    stack_at = snap(max(widest + 1.21, channel + 0.6))
    plate_at = snap(stack_at + STACK_WIDTH)
    bus = min(bank.fine.w, bank.band.w)
    resistor_at = plate_at + 0.03
    resistor_end = resistor_at + bank.bias.l + 0.61
    plate_end = plate_at + 1.2 + max(bank.fine.w, bank.band.w)
    half_width = snap(max(resistor_end + 0.4, plate_end + 0.2))

    # put the longest bit line on the axis and alternate the shorter ones out from it
    highest = {unit.bit: index for index, unit in enumerate(units)}
    order = sorted(bits, key=lambda bit: -highest[bit])
    lines = {bit: snap((index + 1) // 2 * (1 if index % 2 else -1) * BIT_PITCH) for index, bit in enumerate(order)}

    # stack the rows from the bottom up, the first on the ring's lower side
    rows = []
    y = 0.0
    for unit in units:
        plate = unit.cap.l + 1.2
        height, _ = unit.switch.drawn_size()
        content = snap(max(plate + PLATE_GAP - RUNG, height + 3.2))
        if content / 2 > kit.RULES["latchup.tie_distance"] - 1.0:
            raise ValueError(f"cap_bank: a {content:g} um row leaves its switch too far from the rungs")
        rows.append((unit, y, snap(y + RUNG + content / 2)))
        y = snap(y + RUNG + content)
    landing_y = snap(y + 0.6)
    top_inner = snap(landing_y + LANDING + 0.4)

    tops = {}
    copies = {}
    for index, (unit, bottom, centre) in enumerate(rows):
        if index:
            rung(drawing, -half_width, half_width, bottom)

        # Swap the strips of every second copy of a bit, because an even finger count gives the
        # sources both outer strips and the lower strip lies next to the gate ring.
        copy = copies[unit.bit] = copies.get(unit.bit, -1) + 1
        switch = Switch(drawing, unit.switch, snap(centre - unit.switch.drawn_size()[0] / 2), bar_half, channel + 0.4,
                        swapped=copy % 2 == 1)

        # tap the gate ring from the unit's bit line
        line = lines[unit.bit]
        tap = drawing.rect("Metal2", line - 0.25, switch.bar.bottom, line + 0.25, switch.bar.top)
        drawing.via("Metal1", tap)
        line_via(drawing, line, tap.bottom, tap.top)
        tops[unit.bit] = max(tops.get(unit.bit, 0.0), tap.top)

        cap, bias = unit.cap, bank.bias
        plate = (snap(centre - cap.l / 2 - 0.6), snap(centre + cap.l / 2 + 0.6))
        resistor_y = snap(switch.y + 0.04)
        for sign in (-1, +1):
            # comb the strips and stack up to the plate
            switch.connect(drawing, sign, plate_at)
            left, right = span(sign, stack_at, plate_at)
            stack(drawing, left, right, switch.y + 0.04,
                  max(switch.y + switch.height - 0.04, resistor_y + bias.w + 0.07), plate)

            # place the capacitor with its bottom plate against the stack
            drawing.place(cap, side(sign, plate_at + 0.6, cap.w), centre - cap.l / 2)

            # lay the bias resistor under the plate, its inner head under the stack and its outer head tied down to the rung
            drawing.place(bias, transform=pya.DTrans(1, sign > 0, snap(sign * resistor_at), resistor_y))
            left, right = span(sign, resistor_at + bias.l + 0.13, resistor_at + bias.l + 0.43)
            drawing.rect("Metal1", left, bottom + 0.3, right, resistor_y + bias.w / 2 + 0.1)

    # run SP and SN on TopMetal1 over every plate, down to Metal3 and Metal4 at the top edge
    ports = {}
    outer_top = top_inner + Ring.width
    first, _, centre = rows[0]
    bus_y = snap(centre - first.cap.l / 2 - 0.03)
    for sign, net in ((-1, "SP"), (+1, "SN")):
        left, right = span(sign, plate_at + 0.57, plate_at + 0.63 + bus)
        drawing.rect("TopMetal1", left, bus_y, right, landing_y + LANDING)
        landing = drawing.rect("Metal5", left, landing_y, right, landing_y + LANDING)
        drawing.via("Metal5", landing)
        drawing.via("Metal4", landing)
        drawing.via("Metal3", landing)
        ports[net] = [(metal, drawing.rect(metal, left, landing_y, right, outer_top)) for metal in ("Metal3", "Metal4")]

    # fan the bit lines out on Metal2 to twice their pitch at the bottom edge
    for bit, x in lines.items():
        level = FAN_LEVELS[round(abs(x) / BIT_PITCH) // 2]
        foot = snap(FAN_OUT * x)
        drawing.rect("Metal3", x - BIT_WIDTH / 2, level - 0.2, x + BIT_WIDTH / 2, tops[bit])
        line_via(drawing, x, level - 0.15, level + 0.15)
        drawing.rect("Metal2", min(x - 0.135, foot - FOOT_WIDTH / 2), level - 0.15,
                     max(x + 0.135, foot + FOOT_WIDTH / 2), level + 0.15)
        pin = drawing.rect("Metal2", foot - FOOT_WIDTH / 2, 0.0, foot + FOOT_WIDTH / 2, level + 0.15)
        ports[bit] = [("Metal2", pin)]

    # close the guard ring and label the pins
    ring = Ring(drawing, -half_width, RUNG, half_width, top_inner)
    ports["VSS"] = [("Metal1", pya.DBox(-1.0, 0.0, 1.0, RUNG))]

    for net, shapes in ports.items():
        for metal, box in shapes:
            drawing.pin(net, metal, box)
    drawing.rect("prBoundary", ring.outer.left, ring.outer.bottom, ring.outer.right, ring.outer.top)
    return ring.outer
