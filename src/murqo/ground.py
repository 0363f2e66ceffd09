"""The pieces of one net in an extracted netlist

``signoff``'s RC extraction names each piece of a net NET__BASE followed by n and a number for a node of the
resistor network or t and a number for a device terminal, and a piece that bears the net's own name is the net's
port. This counts the resistors that touch the net, its nodes of each kind, and its device terminals by the
device's pin. Run it on the netlists of a sign-off:

    python3 -m murqo.ground build/signoff/qrxo/netlists/*.spice
"""

import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

PIECE = re.compile(r"^(?P<net>.+?)__(?P<base>.+?)(?P<kind>[nt])(?P<number>\d+)$")
# pin names of the devices that the cells use, in the netlist's node order
PINS = {
    "sg13_lv_nmos": ("drain", "gate", "source", "body"),
    "rppd": ("end", "end", "body"),
    "cap_cmim": ("plate", "plate"),
}


class GroundError(RuntimeError):
    """A netlist that cannot be counted."""


@dataclass
class Pieces:
    cell: str
    net: str
    resistors: int = 0
    nodes: int = 0
    terminals: int = 0
    port: bool = False
    pins: Counter = field(default_factory=Counter)
    ends: Counter = field(default_factory=Counter)


def kind(node, net):
    """'port', 'node', 'terminal' or None for a node of another net."""
    if node == net:
        return "port"
    found = PIECE.match(node)
    if not found or found["net"] != net:
        return None
    return "node" if found["kind"] == "n" else "terminal"


def count(path, net="VSS"):
    """Pieces of the net in the one subcircuit of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise GroundError(f"no netlist at {path}")
    cell, ended, pieces = None, False, None
    terminals, seen = {}, set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if cell is not None:
                raise GroundError(f"{path}:{number}: a second subcircuit; count one extracted cell at a time")
            if len(words) < 2:
                raise GroundError(f"{path}:{number}: a .subckt without a name")
            cell, pieces = words[1], Pieces(words[1], net)
            pieces.port = net in words[2:]
            continue
        if head == ".ends":
            ended = True
            continue
        if cell is None or ended or head.startswith("."):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if head.startswith("r"):
            if len(nodes) < 3:
                raise GroundError(f"{path}:{number}: a resistor without two nodes and a value: {line}")
            kinds = [kind(node, net) for node in nodes[:2]]
            if any(kinds):
                pieces.resistors += 1
                pieces.ends[tuple(sorted(k or "other" for k in kinds))] += 1
                seen.update(node for node, k in zip(nodes[:2], kinds) if k)
        elif head.startswith(("x", "m")):
            if len(nodes) < 2:
                raise GroundError(f"{path}:{number}: a device without nodes and a model: {line}")
            model, pins = nodes[-1], nodes[:-1]
            names = PINS.get(model)
            if names is None or len(names) != len(pins):
                raise GroundError(f"{path}:{number}: a device that the count does not know: {model} with {len(pins)} nodes")
            for node, name in zip(pins, names):
                if kind(node, net) == "terminal":
                    terminals.setdefault(node, set()).add(f"{model} {name}")
        elif head.startswith("c"):
            continue
        else:
            raise GroundError(f"{path}:{number}: a line that the count does not read: {line}")
    if cell is None:
        raise GroundError(f"{path} holds no subcircuit")
    if not ended:
        raise GroundError(f"{path}: the subcircuit {cell} has no .ends")
    seen.update(terminals)
    pieces.nodes = sum(1 for node in seen if kind(node, net) == "node")
    pieces.terminals = sum(1 for node in seen if kind(node, net) == "terminal")
    pieces.pins = Counter(" and ".join(sorted(names)) for names in terminals.values())
    return pieces


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlists", nargs="+", help="extracted netlists, one subcircuit each")
    parser.add_argument("--net", default="VSS")
    arguments = parser.parse_args(argv)
    try:
        counted = [count(path, arguments.net) for path in arguments.netlists]
    except GroundError as error:
        print(f"murqo.ground: {error}", file=sys.stderr)
        return 1
    for pieces in counted:
        print(f"{pieces.cell}: {pieces.resistors} resistors of {pieces.net}, {pieces.nodes} nodes, "
              f"{pieces.terminals} device terminals")
        for pins, number in sorted(pieces.pins.items(), key=lambda item: -item[1]):
            print(f"  {number} terminal{'' if number == 1 else 's'} of {pins}")
        for ends, number in sorted(pieces.ends.items(), key=lambda item: -item[1]):
            print(f"  {number} resistor{'' if number == 1 else 's'} between a {ends[0]} and a {ends[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
