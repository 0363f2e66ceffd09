"""Layout of the relaxation core"""

import pya

from murqo.drawing import GATE_PAD, GATE_PAD_HEIGHT, LINE_WIDTH, Mos, Ring, side, snap
from murqo.kits import ihp_sg13g2 as kit

SPINE_FOOT = 2.0


def draw(drawing, core, subcell=None):
    """The relaxation core, its left half mirrored about x = 0 into the right half."""
    switch, coupling, tail, dummy, load, timing = (core.switch, core.coupling, core.tail, core.dummy, core.load, core.timing)
    centre_gap, gap = 1.0, 0.8
    switch_width, _ = switch.drawn_size()
    coupling_width, _ = coupling.drawn_size()
    tail_width, _ = tail.drawn_size()
    dummy_width, _ = dummy.drawn_size()
    load_width = load.w
    cap = timing.w

    # columns, as distances from the axis
    switch_at = centre_gap
    coupling_at = switch_at + switch_width + gap
    dummy_at = coupling_at + coupling_width + gap
    row_end = dummy_at + dummy_width
    tail_at = centre_gap
    gate_stack_at = switch_at + min(2.0, switch_width / 4)
    drain_strap_at = switch_at + max(switch_width * 0.65, 4.0)
    spine_at = snap(max(tail_at + tail_width + 1.5, cap / 2 + 0.6 + 2.4, coupling_at + 0.8))
    half_width = max(row_end, spine_at + 1.5, drain_strap_at + load_width / 2) + 1.2

    # rows, from the bottom up
    cap_pitch = cap + 2.0
    lower_cap_y = 1.0 + 0.6
    upper_cap_y = lower_cap_y + cap_pitch
    tail_y = upper_cap_y + cap + 0.6 + 2.4
    switch_y = tail_y + tail.finger + 1.6
    gate_y = switch_y + switch.finger + 0.36
    line_a_y = gate_y + GATE_PAD_HEIGHT + 1.0
    line_b_y = line_a_y + LINE_WIDTH + 0.7
    load_y = line_b_y + LINE_WIDTH + 1.1
    rail_y = load_y + load.l + 0.43
    top_y = rail_y + 1.8

    nets = {-1: dict(drain="OP", gate="ON", source="SP", couple="CP"),
            +1: dict(drain="ON", gate="OP", source="SN", couple="CN")}
    ports = {}
    strips = {}

    for sign in (-1, +1):
        net = nets[sign]

        def at(distance, width=0.0):
            return side(sign, distance, width)

        # switching row
        main = Mos(drawing, switch, at(switch_at, switch_width), switch_y, gate_side=+1)

        # Top-align shorter coupling fingers with the switch's, so the coupling gate and its stack stay level with
        # the switch's gate, above the drain bar. Aligned at the foot, the stack's Metal2 landed on the drain bar.
        couple_y = switch_y + max(0.0, switch.finger - coupling.finger)
        couple = Mos(drawing, coupling, at(coupling_at, coupling_width), couple_y, gate_side=+1)
        spare = Mos(drawing, dummy, at(dummy_at, dummy_width), switch_y, gate_side=-1)
        lower, upper = main.halves()
        inner, outer = sorted((main.x, main.x + main.width, couple.x, couple.x + couple.width))[0::3]
        for device in (main, couple):
            device.bar(drawing, device.source_strips, *lower)
            device.bar(drawing, device.drain_strips, *upper)
        source_bar = drawing.rect("Metal2", inner, lower[0], outer, lower[1])
        drain_bar = drawing.rect("Metal2", inner, upper[0], outer, upper[1])

        # dummy tied to VSS below its fingers and out to the ring
        ring_inner = -half_width if sign < 0 else half_width
        spare_tie = drawing.rect("Metal1", spare.x, switch_y - 0.51, spare.x + spare.width, switch_y + 0.01)
        for strip in dummy.strips():
            drawing.rect("Metal1", spare.x + strip, switch_y - 0.51, spare.x + strip + 0.16, switch_y + 0.5)
        drawing.rect("Metal1", spare_tie.left if sign > 0 else ring_inner, switch_y - 0.51,
                     ring_inner if sign > 0 else spare_tie.right, switch_y - 0.21)

        # tail row
        sink = Mos(drawing, tail, at(tail_at, tail_width), tail_y, gate_side=-1)
        tail_lower, tail_upper = sink.halves()
        reach = spine_at + 0.8
        ground = sorted((at(tail_at), at(half_width + Ring.width)))
        sink.bar(drawing, sink.source_strips, *tail_lower, *ground)
        sink.bar(drawing, sink.drain_strips, *tail_upper, *sorted((at(tail_at), at(reach))))
        tie = sorted((at(half_width), at(half_width + Ring.width)))
        drawing.via("Metal1", pya.DBox(tie[0], tail_lower[0], tie[1], tail_lower[1]))
        strips[sign] = sink

        # source straps between the rows
        count = max(2, int(tail_width // 1.6))
        for index in range(count):
            distance = tail_at + 0.3 + index * (tail_width - 0.9) / (count - 1)
            x = at(distance, 0.6)
            strap = drawing.rect("Metal3", x, tail_upper[0], x + 0.6, lower[1])
            drawing.via("Metal2", pya.DBox(x, tail_upper[0], x + 0.6, tail_upper[1]))
            drawing.via("Metal2", pya.DBox(x, lower[0], x + 0.6, lower[1]))

        # spine from the switching sources down to both capacitors
        x = at(spine_at - 0.5, 1.0)
        spine = drawing.rect("Metal3", x, lower_cap_y + cap / 2 - 1.5, x + 1.0, lower[1])

        # A large timing capacitor pushes the spine past the end of the source bar, so Metal2 is drawn under
        # each landing to keep the via's end enclosure.
        for y1, y2 in (lower, tail_upper):
            drawing.via("Metal2", drawing.rect("Metal2", x, y1, x + 1.0, y2))

        # extend the spine down to the bottom edge, where the bank below lands
        x = at(spine_at - SPINE_FOOT / 2, SPINE_FOOT)
        drawing.rect("Metal3", x, -Ring.width, x + SPINE_FOOT, spine.bottom + 1.0)
        ports[net["source"]] = ("Metal3", pya.DBox(x, -Ring.width, x + SPINE_FOOT, -Ring.width + 1.0))

        # drain strap up to the load
        x = at(drain_strap_at - 0.4, 0.8)
        drawing.rect("Metal3", x, upper[0], x + 0.8, load_y - 0.13)
        drawing.via("Metal2", pya.DBox(x, upper[0], x + 0.8, upper[1]))
        drawing.place(load, at(drain_strap_at - load_width / 2, load_width), load_y)
        # land on the load's lower head across its whole width, for several cuts on each level
        head = (load_y - 0.43, load_y - 0.13)
        head_x = at(drain_strap_at - load_width / 2 + 0.1, load_width - 0.2)
        drawing.stack("Metal1", "Metal3", head_x, head[0], head_x + load_width - 0.2, head[1])

        # supply rail over the upper heads
        top_head = (load_y + load.l + 0.13, load_y + load.l + 0.43)
        left = at(drain_strap_at - load_width / 2, load_width)
        drawing.rect("Metal2", left + 0.02, top_head[0], left + load_width - 0.02, rail_y + 0.8)
        drawing.via("Metal1", pya.DBox(left + 0.1, top_head[0], left + load_width - 0.1, top_head[1]))

        # Lead the switch's gate up through a pad of several cuts on each level, because a single
        # cut of each via in this path put 35 ohm in series with the gates and slowed the core by 14 %.
        x = at(gate_stack_at - GATE_PAD / 2, GATE_PAD)
        drawing.stack("Metal1", "Metal3", x, main.gate.bottom, x + GATE_PAD, main.gate.bottom + GATE_PAD_HEIGHT)
        line_y = line_b_y if sign < 0 else line_a_y
        drawing.rect("Metal3", x, main.gate.bottom, x + GATE_PAD, line_y + LINE_WIDTH)

        # raise the coupling gate to Metal5 for the other core's wire
        gate = couple.gate
        ports[net["couple"]] = ("Metal5", drawing.stack("Metal1", "Metal5", gate.left, gate.bottom, gate.right,
                                                        gate.bottom + GATE_PAD_HEIGHT))

    # crossing lines, each drain's pin on the stretch where both lines run
    shared = gate_stack_at + GATE_PAD / 2
    for sign, line_y in ((-1, line_a_y), (+1, line_b_y)):
        start = side(sign, drain_strap_at - GATE_PAD / 2, GATE_PAD)
        strap = drawing.rect("Metal3", start, line_y, start + GATE_PAD, line_y + LINE_WIDTH)
        end = side(-sign, gate_stack_at - GATE_PAD / 2, GATE_PAD)
        stack = pya.DBox(end, line_y, end + GATE_PAD, line_y + LINE_WIDTH)
        drawing.rect("Metal4", min(strap.left, stack.left), line_y, max(strap.right, stack.right), line_y + LINE_WIDTH)
        drawing.via("Metal3", strap)
        drawing.via("Metal3", stack)
        ports[nets[sign]["drain"]] = ("Metal4", pya.DBox(-shared, line_y, shared, line_y + LINE_WIDTH))

    # tail gates joined across the axis
    left, right = strips[-1], strips[+1]
    bias = drawing.rect("Metal1", left.gate.left, left.gate.bottom, right.gate.right, left.gate.top)
    edge = half_width + Ring.width

    # bring the tail gates out to both side edges on Metal2
    drawing.via("Metal1", bias)
    ports["NB"] = ("Metal2", drawing.rect("Metal2", -edge, bias.bottom, edge, bias.top))

    # supply rail, from edge to edge so that a neighbour joins it
    ports["VDD"] = ("Metal2", drawing.rect("Metal2", -edge, rail_y, edge, rail_y + 0.8))

    # timing capacitors, plates crossed
    draw_capacitor(drawing, timing, upper_cap_y, top_side=-1, spine_at=spine_at)
    draw_capacitor(drawing, timing, lower_cap_y, top_side=+1, spine_at=spine_at)

    # guard ring
    ring = Ring(drawing, -half_width, 0.0, half_width, top_y)
    ports["VSS"] = ("Metal1", pya.DBox(-1.0, -Ring.width, 1.0, 0.0))

    for net, (metal, box) in ports.items():
        drawing.pin(net, metal, box)
    drawing.rect("prBoundary", ring.outer.left, ring.outer.bottom, ring.outer.right, ring.outer.top)
    return ring.outer


def draw_capacitor(drawing, timing, y, top_side, spine_at):
    """One half of the timing capacitor, centred on the axis, its top plate led out on one side and its bottom plate on the other."""
    cap = timing.w
    x = -cap / 2
    drawing.place(timing, x, y)
    middle = y + timing.l / 2

    # top plate out to the spine on its side
    pad = 2.2
    near = spine_at - pad / 2
    plate_edge = cap / 2 - 0.55
    outer = (near, near + pad) if top_side > 0 else (-near - pad, -near)
    tm_x = sorted((top_side * (plate_edge - 0.5), outer[1] if top_side > 0 else outer[0]))
    drawing.rect("TopMetal1", tm_x[0], middle - pad / 2, tm_x[1], middle + pad / 2)
    landing = drawing.rect("Metal5", outer[0], middle - pad / 2, outer[1], middle + pad / 2)
    drawing.via("Metal5", landing)
    drawing.stack("Metal3", "Metal5", outer[0] + 0.6, middle - 0.5, outer[1] - 0.6, middle + 0.5)

    # bottom plate out to the other spine
    bottom_side = -top_side
    plate = cap / 2 + 0.6
    far = (plate, spine_at + 0.5) if bottom_side > 0 else (-spine_at - 0.5, -plate)
    drawing.rect("Metal5", far[0], middle - 0.5, far[1], middle + 0.5)
    spot = (spine_at - 0.5, spine_at + 0.5) if bottom_side > 0 else (-spine_at - 0.5, -spine_at + 0.5)
    drawing.stack("Metal3", "Metal5", spot[0], middle - 0.5, spot[1], middle + 0.5)
