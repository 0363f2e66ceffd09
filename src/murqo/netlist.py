"""SPICE netlists of blocks"""

from pathlib import Path


def subcircuit(block, generator="murqo.netlist"):
    lines = [f"* {block.cell}, written by {generator} from the sized block; do not edit",
             f".subckt {block.cell} {' '.join(block.ports)}"]
    lines += [instance.spice() for instance in block.instances()]
    lines += [f".ends {block.cell}", ""]
    return "\n".join(lines)


def write(block, folder):
    path = Path(folder, f"{block.cell}.spice")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(subcircuit(block))
    return path
