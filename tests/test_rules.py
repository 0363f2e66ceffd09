"""Own layout rule tests"""

import math
import re

import pytest
from scipy import integrate

from murqo import rules
from murqo.drawing import Drawing, Ring
from murqo.kits import ihp_sg13g2 as kit
from murqo.rules import RuleError

pya = rules.pya
GRID = kit.GRID
WIDTH = Ring.width


class Sketch:
    """A small cell drawn at test time and written to a GDS of the test's own."""

    def __init__(self, folder, name="sketch"):
        self.path = folder / f"{name}.gds"
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = kit.DBU
        self.cell = self.layout.create_cell(name)
        self.drawing = Drawing(self.layout, self.cell)

    def rect(self, layer, *box):
        if layer in kit.RULE_LAYERS:
            index = self.layout.layer(*kit.RULE_LAYERS[layer])
            self.cell.shapes(index).insert(pya.DBox(*box))
        else:
            self.drawing.rect(layer, *box)

    def label(self, net, metal, x, y):
        self.drawing.pin(net, metal, pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))

    def gate(self, x, y, length=0.13, width=1.0):
        """One finger whose gate (GatPoly over Activ) is the box from x, y; its Activ runs 0.3 um out to the left
        only, and its GatPoly 0.18 um out above and below."""
        self.rect("Activ", x - 0.3, y, x + length, y + width)
        self.rect("GatPoly", x, y - 0.18, x + length, y + width + 0.18)

    def tie(self, *box):
        self.rect("Activ", *box)
        self.rect("pSD", box[0] - 0.03, box[1] - 0.03, box[2] + 0.03, box[3] + 0.03)

    def nplus(self, *box):
        self.rect("Activ", *box)

    def ring(self, x1, y1, x2, y2, gap=None, bare=None):
        """A ptap ring on Metal1 around the box, contacted every 0.36 um along its sides' centre lines.

        gap (x from, x to) cuts the lower side's diffusion and Metal1; bare (x from, x to) leaves the lower side's
        contacts out between those x, each contact's edge on the bound."""
        sides = [(x1 - WIDTH, y1 - WIDTH, x2 + WIDTH, y1), (x1 - WIDTH, y2, x2 + WIDTH, y2 + WIDTH),
                 (x1 - WIDTH, y1, x1, y2), (x2, y1, x2 + WIDTH, y2)]
        lower = sides[0]
        if gap:
            sides[0:1] = [(lower[0], lower[1], gap[0], lower[3]), (gap[1], lower[1], lower[2], lower[3])]
        for side in sides:
            self.tie(*side)
            self.rect("Metal1", *side)
        for x in self._steps(x1 - WIDTH, x2 + WIDTH, bare):
            for y in (y1 - WIDTH / 2, y2 + WIDTH / 2):
                self.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        for y in self._steps(y1, y2):
            for x in (x1 - WIDTH / 2, x2 + WIDTH / 2):
                self.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    @staticmethod
    def _steps(start, end, bare=None):
        centres = []
        centre = start + 0.2
        while centre + 0.2 <= end + 1e-9:
            centres.append(round(centre, 3))
            centre += 0.36
        if bare:
            centres = [c for c in centres if c + 0.08 <= bare[0] + 1e-9 or c - 0.08 >= bare[1] - 1e-9]
            centres += [bare[0] - 0.08, bare[1] + 0.08]
        return centres

    def write(self):
        self.layout.write(str(self.path))
        return rules.Cell(self.path, self.name)


def figures(capsys, *argv):
    status = rules.main(list(argv))
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    found = dict(re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE))
    return {name: float(value) for name, value in found.items()}


def open_count(cell):
    outside, closed, passed = rules.open_devices(cell)
    print(f"{cell.name}: {closed} rings, {outside.count()} outside, passed over {passed}")
    return outside.count()


# the guard ring

def test_closed_ring_holds_its_devices(tmp_path):
    sketch = Sketch(tmp_path)
    sketch.ring(0, 0, 10, 10)
    sketch.label("VSS", "Metal1", 5, -WIDTH / 2)
    for x in (2, 4, 6):
        sketch.gate(x, 4)
    assert open_count(sketch.write()) == 0


def test_product_ring_holds_its_devices(tmp_path):
    sketch = Sketch(tmp_path)
    Ring(sketch.drawing, 0, 0, 10, 8)
    sketch.label("VSS", "Metal1", 5, -WIDTH / 2)
    sketch.gate(3, 3)
    assert open_count(sketch.write()) == 0


def test_gap_of_one_grid_step_opens_the_ring(tmp_path):
    sketch = Sketch(tmp_path)
    sketch.ring(0, 0, 10, 10, gap=(5, 5 + GRID))
    sketch.label("VSS", "Metal1", 2, -WIDTH / 2)
    sketch.gate(2, 4)
    sketch.gate(6, 4)
    assert open_count(sketch.write()) == 2


def test_device_one_grid_step_inside_the_hole(tmp_path):
    sketch = Sketch(tmp_path)
    sketch.ring(0, 0, 10, 10)
    sketch.label("VSS", "Metal1", 5, -WIDTH / 2)
    sketch.gate(10 - GRID - 0.13, 4)
    assert open_count(sketch.write()) == 0


def test_device_one_grid_step_into_the_ring(tmp_path):
    sketch = Sketch(tmp_path)
    sketch.ring(0, 0, 10, 10)
    sketch.label("VSS", "Metal1", 5, -WIDTH / 2)
    sketch.gate(10 + GRID - 0.13, 4)
    assert open_count(sketch.write()) == 1


def test_device_one_grid_step_outside_the_ring(tmp_path):
    sketch = Sketch(tmp_path)
    sketch.ring(0, 0, 10, 10)
    sketch.label("VSS", "Metal1", 5, -WIDTH / 2)
    sketch.gate(10 + WIDTH + GRID + 0.3, 4)
    assert open_count(sketch.write()) == 1


@pytest.mark.parametrize("order", [("in", "out"), ("out", "in")])
def test_two_devices_in_both_orders(tmp_path, order):
    sketch = Sketch(tmp_path)
    sketch.ring(0, 0, 10, 10)
    sketch.label("VSS", "Metal1", 5, -WIDTH / 2)
    places = {"in": (4, 4), "out": (14, 4)}
    for name in order:
        sketch.gate(*places[name])
    cell = sketch.write()
    outside, _, _ = rules.open_devices(cell)
    assert outside.count() == 1
    assert outside.bbox().left == round(14 / kit.DBU)


def test_ring_on_another_net(tmp_path):
    sketch = Sketch(tmp_path)
    sketch.ring(0, 0, 10, 10)
    sketch.label("VDD", "Metal1", 5, -WIDTH / 2)
    sketch.rect("Metal1", 20, 0, 22, 2)
    sketch.label("VSS", "Metal1", 21, 1)
    sketch.gate(4, 4)
    cell = sketch.write()
    _, _, passed = rules.open_devices(cell)
    assert open_count(cell) == 1
    assert any("not joined to VSS" in reason for reason in passed)


def test_cell_without_vss_port(tmp_path):
    sketch = Sketch(tmp_path)
    sketch.ring(0, 0, 10, 10)
    sketch.gate(4, 4)
    assert open_count(sketch.write()) == 1


def test_ring_joined_through_a_via(tmp_path):
    sketch = Sketch(tmp_path)
    sketch.ring(0, 0, 10, 10)
    strap = (4, -WIDTH, 6, -WIDTH + 0.5)
    sketch.rect("Metal2", 4, -6, 6, -WIDTH + 0.5)
    sketch.drawing.via("Metal1", pya.DBox(*strap))
    sketch.label("VSS", "Metal2", 5, -5)
    sketch.gate(4, 4)
    assert open_count(sketch.write()) == 0


def test_ring_whose_strap_has_no_via(tmp_path):
    sketch = Sketch(tmp_path)
    sketch.ring(0, 0, 10, 10)
    sketch.rect("Metal2", 4, -6, 6, -WIDTH + 0.5)
    sketch.label("VSS", "Metal2", 5, -5)
    sketch.gate(4, 4)
    assert open_count(sketch.write()) == 1


# A stretch of the ring without contacts is bare once its middle lies over the reach from both ends' contacts.
@pytest.mark.parametrize("stretch, expected", [(2 * rules.CONTACT_REACH - 2 * GRID, 0),
                                               (2 * rules.CONTACT_REACH + 2 * GRID, 1)])
def test_contacts_along_the_ring(tmp_path, stretch, expected):
    sketch = Sketch(tmp_path)
    sketch.ring(0, 0, 10, 10, bare=(4, 4 + stretch))
    sketch.label("VSS", "Metal1", 1, -WIDTH / 2)
    sketch.gate(4, 4)
    assert open_count(sketch.write()) == expected


def test_label_on_no_metal_fails(tmp_path):
    sketch = Sketch(tmp_path)
    sketch.ring(0, 0, 10, 10)
    sketch.cell.shapes(sketch.layout.layer(*kit.LAYERS["Metal1.label"])).insert(pya.DText("VSS", pya.DTrans(pya.DVector(30, 30))))
    with pytest.raises(RuleError, match="lies on no Metal1"):
        rules.open_devices(sketch.write())


# every part of LU.b

def far_area(cell):
    area = rules.far_nplus(cell).area() * cell.dbu ** 2
    print(f"{cell.name}: far N+ {area:.6g} um2")
    return area


def test_strip_across_the_line_that_the_kit_passes(tmp_path):
    sketch = Sketch(tmp_path)
    sketch.tie(0, 0, 1, 10)
    sketch.nplus(16, 4, 46, 5)
    cell = sketch.write()

    # the kit's LU.b grows the ties in forty steps of 0.5 um with octagonal corners (mode 1) and flags only N+ that
    # touches none of them, and this strip touches them
    grown = rules.ties(cell)
    for _ in range(40):
        grown = grown.sized(cell.um(0.5), 1)
    assert rules.nplus(cell).not_interacting(grown).is_empty()
    assert far_area(cell) == pytest.approx((46 - 21) * 1, abs=1e-6)


@pytest.mark.parametrize("end, expected", [(21 - GRID, 0.0), (21 + GRID, GRID * 1.0)])
def test_strip_ends_at_the_line(tmp_path, end, expected):
    sketch = Sketch(tmp_path)
    sketch.tie(0, 0, 1, 10)
    sketch.nplus(6, 4, end, 5)
    assert far_area(sketch.write()) == pytest.approx(expected, abs=1e-9)


def test_far_area_off_the_axes_against_the_circle(tmp_path):
    sketch = Sketch(tmp_path)
    sketch.tie(0, 0, 1, 1)
    sketch.nplus(12, 15, 22, 25)

    # every point of the box lies up and to the right of the tie, so its distance is the one to the corner (1, 1)
    def near(x):
        reach = 1 + math.sqrt(max(20 ** 2 - (x - 1) ** 2, 0.0))
        return min(max(reach - 15, 0.0), 10)
    inside, _ = integrate.quad(near, 12, 22, limit=200)
    assert far_area(sketch.write()) == pytest.approx(100 - inside, abs=0.02)


@pytest.mark.parametrize("near_side", ["left", "right"])
def test_strip_between_two_ties(tmp_path, near_side):
    sketch = Sketch(tmp_path)
    ties = {"left": (0, 0, 1, 10), "right": (60, 0, 61, 10)}
    sketch.tie(*ties["left"])
    sketch.tie(*ties["right"])
    # the strip's near end lies 4 um from one tie and its far end 25 um from the other, so 14 um of it is far
    if near_side == "left":
        sketch.nplus(5, 4, 35, 5)
    else:
        sketch.nplus(26, 4, 56, 5)
    assert far_area(sketch.write()) == pytest.approx(14.0, abs=1e-6)


def test_tie_in_nwell_is_no_tie(tmp_path):
    sketch = Sketch(tmp_path)
    sketch.tie(0, 0, 1, 10)
    sketch.rect("NWell", -1, -1, 2, 11)
    sketch.nplus(6, 4, 10, 5)
    assert far_area(sketch.write()) == pytest.approx(4.0, abs=1e-9)


def test_pplus_is_not_counted(tmp_path):
    sketch = Sketch(tmp_path)
    sketch.tie(0, 0, 1, 10)
    sketch.tie(30, 4, 40, 5)
    assert far_area(sketch.write()) == 0


# the command

def test_command_prints_both_figures(tmp_path, capsys):
    gds = two_gates(tmp_path, 4, 40)
    found = figures(capsys, "--cell", "cell", "--gds", str(gds), "--ring")
    assert found["open_devices"] == 1
    assert found["far_nplus_um2"] == pytest.approx(1.0 * 0.43, abs=1e-6)


def test_command_prints_only_latchup_without_ring(tmp_path, capsys):
    sketch = Sketch(tmp_path, "cell")
    sketch.tie(0, 0, 1, 10)
    sketch.nplus(3, 4, 5, 5)
    sketch.write()
    assert figures(capsys, "--cell", "cell", "--gds", str(sketch.path)) == {"far_nplus_um2": 0.0}


def test_missing_gds_fails(tmp_path, capsys):
    assert rules.main(["--cell", "cell", "--gds", str(tmp_path / "cell.gds"), "--ring"]) == 1
    captured = capsys.readouterr()
    assert "no GDS at" in captured.err
    assert "open_devices" not in captured.out and "far_nplus_um2" not in captured.out


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "cell.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled stream, not a GDS" * 4)
    assert rules.main(["--cell", "cell", "--gds", str(path), "--ring"]) == 1
    captured = capsys.readouterr()
    assert "no readable GDS" in captured.err
    assert "far_nplus_um2" not in captured.out


def test_other_top_cell_fails(tmp_path, capsys):
    sketch = Sketch(tmp_path, "cell")
    sketch.tie(0, 0, 1, 1)
    sketch.write()
    assert rules.main(["--cell", "qrxo", "--gds", str(sketch.path)]) == 1
    assert "has no top cell qrxo" in capsys.readouterr().err


# the GDS against the extracted netlist

def extracted(folder, cards, cell="cell", ends=True):
    path = folder / "cells.spice"
    lines = ["* cell, extracted by Magic", f".subckt {cell} A B VSS", *cards]
    path.write_text("\n".join(lines + ([".ends"] if ends else [])) + "\n")
    return path


def two_gates(tmp_path, first=3, second=6):
    """A ring from 0 to 10 um tied to VSS, and a gate at each x, at y = 4 um."""
    sketch = Sketch(tmp_path, "cell")
    sketch.ring(0, 0, 10, 10)
    sketch.label("VSS", "Metal1", 5, -WIDTH / 2)
    sketch.gate(first, 4)
    sketch.gate(second, 4)
    sketch.write()
    return sketch.path


MOS = "X{0} A B A VSS sg13_lv_nmos w=1u l=0.13u"


def test_netlist_with_the_gates_of_the_gds(tmp_path, capsys):
    gds = two_gates(tmp_path)
    netlist = extracted(tmp_path, [MOS.format(0), "X1 A B VSS", "+ sg13_lv_nmos w=1u l=0.13u", "R0 A B 10"])
    found = figures(capsys, "--cell", "cell", "--gds", str(gds), "--ring", "--netlist", str(netlist))
    assert found["open_devices"] == 0


@pytest.mark.parametrize("count", [1, 3])
def test_netlist_with_other_gates_fails(tmp_path, capsys, count):
    gds = two_gates(tmp_path)
    netlist = extracted(tmp_path, [MOS.format(index) for index in range(count)])
    assert rules.main(["--cell", "cell", "--gds", str(gds), "--ring", "--netlist", str(netlist)]) == 1
    captured = capsys.readouterr()
    assert f"holds 2 transistors and {netlist} {count}" in captured.err
    assert "open_devices" not in captured.out


@pytest.mark.parametrize("case, message", [("missing", "no netlist at"), ("other", "holds no subcircuit cell"),
                                           ("open", "has no .ends")])
def test_missing_or_garbled_netlist_fails(tmp_path, capsys, case, message):
    gds = two_gates(tmp_path)
    cards = [MOS.format(0), MOS.format(1)]
    netlist = {"missing": lambda: tmp_path / "cells.spice",
               "other": lambda: extracted(tmp_path, cards, cell="qrxo"),
               "open": lambda: extracted(tmp_path, cards, ends=False)}[case]()
    assert rules.main(["--cell", "cell", "--gds", str(gds), "--netlist", str(netlist)]) == 1
    assert message in capsys.readouterr().err
