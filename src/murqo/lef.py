"""LEF abstracts of drawn cells"""

from pathlib import Path

import pya

from murqo.kits import ihp_sg13g2 as kit

POWER = {"VDD": "POWER", "VSS": "GROUND"}


def _um(value):
    # add 0.0 to turn a negative zero into 0
    return f"{value + 0.0:.3f}".rstrip("0").rstrip(".")


def _rect(box):
    return f"RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;"


def pins(cell):
    """{net: [(metal, DBox)]} from the labelled pin shapes of the top cell."""
    layout = cell.layout()
    found = {}
    for metal in kit.METALS:
        pin_layer = layout.find_layer(*kit.LAYERS[f"{metal}.pin"])
        label_layer = layout.find_layer(*kit.LAYERS[f"{metal}.label"])
        if pin_layer is None or label_layer is None:
            continue
        texts = [shape.dtext for shape in cell.shapes(label_layer).each() if shape.is_text()]
        for shape in cell.shapes(pin_layer).each():
            box = shape.dbbox()
            names = {text.string for text in texts if box.contains(text.trans.disp.to_p())}
            if len(names) != 1:
                raise ValueError(f"{cell.name}: the {metal} pin at {box} holds the labels {sorted(names)}")
            found.setdefault(names.pop(), []).append((metal, box))
    return found


def abstract(cell, ports):
    layout = cell.layout()
    boundary = layout.find_layer(*kit.LAYERS["prBoundary"])
    outline = cell.dbbox_per_layer(boundary) if boundary is not None else cell.dbbox()
    if outline.empty():
        outline = cell.dbbox()
    found = pins(cell)
    missing = [port for port in ports if port not in found]
    if missing:
        raise ValueError(f"{cell.name}: no pin shape for the ports {missing}")
    unknown = sorted(set(found) - set(ports))
    if unknown:
        raise ValueError(f"{cell.name}: pin shapes for nets that are not ports: {unknown}")

    origin = pya.DVector(-outline.left, -outline.bottom)
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
             f"MACRO {cell.name}",
             "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell.name} {_um(origin.x)} {_um(origin.y)} ;",
             f"  SIZE {_um(outline.width())} BY {_um(outline.height())} ;",
             "  SYMMETRY X Y ;"]
    for port in ports:
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", f"    USE {POWER.get(port, 'SIGNAL')} ;", "    PORT"]
        for metal, box in found[port]:
            lines += [f"      LAYER {metal} ;", f"        {_rect(box.moved(origin))}"]
        lines += ["    END", f"  END {port}"]

    # obstructions: every metal that no pin shape covers
    lines.append("  OBS")
    for metal in kit.METALS:
        drawn = layout.find_layer(*kit.LAYERS[metal])
        if drawn is None:
            continue
        region = pya.Region(cell.begin_shapes_rec(drawn)).merged()
        taken = pya.Region([box.to_itype(layout.dbu) for net in found.values() for layer, box in net if layer == metal])
        rest = (region - taken).merged()
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {metal} ;")
        for polygon in rest.each():
            for box in pya.Region(polygon).decompose_trapezoids_to_region().each():
                lines.append(f"      {_rect(box.bbox().to_dtype(layout.dbu).moved(origin))}")
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(cell, ports, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(abstract(cell, ports))
