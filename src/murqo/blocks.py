"""Blocks"""

import dataclasses
import json

from murqo import devices
from murqo.devices import CapCmim, Nmos, Rppd


class BlockError(ValueError):
    """A block whose devices or record do not fit together."""


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    device: object
    nets: tuple

    def spice(self):
        return self.device.spice(self.name, *self.nets)


@dataclasses.dataclass(frozen=True)
class RelaxationCore:
    """Cross-coupled sg13_lv_nmos pair with rppd loads, a floating timing capacitor and mirror tails.

    The coupling devices sit in parallel with the pair and take their gates from the other core.
    The timing capacitor is split into two halves with their plates crossed, so that both
    timing nodes see the same plate parasitics.
    """

    switch: Nmos
    coupling: Nmos
    tail: Nmos
    dummy: Nmos
    load: Rppd
    timing: CapCmim
    cell = "rxo_core"
    ports = ("VDD", "VSS", "OP", "ON", "CP", "CN", "SP", "SN", "NB")

    def __post_init__(self):
        expected = {"switch": Nmos, "coupling": Nmos, "tail": Nmos, "dummy": Nmos, "load": Rppd, "timing": CapCmim}
        for field, kind in expected.items():
            if not isinstance(getattr(self, field), kind):
                raise BlockError(f"{self.cell}: {field} must be a {kind.__name__}")
        if self.dummy.l != self.switch.l or self.dummy.finger != self.switch.finger:
            raise BlockError(f"{self.cell}: the dummy must have the switch's l and finger width")

    def instances(self):
        return [
            Instance("M1", self.switch, ("OP", "ON", "SP", "VSS")),
            Instance("M2", self.switch, ("ON", "OP", "SN", "VSS")),
            Instance("MC1", self.coupling, ("OP", "CP", "SP", "VSS")),
            Instance("MC2", self.coupling, ("ON", "CN", "SN", "VSS")),
            Instance("MT1", self.tail, ("SP", "NB", "VSS", "VSS")),
            Instance("MT2", self.tail, ("SN", "NB", "VSS", "VSS")),
            Instance("MD1", self.dummy, ("VSS", "VSS", "VSS", "VSS")),
            Instance("MD2", self.dummy, ("VSS", "VSS", "VSS", "VSS")),
            Instance("R1", self.load, ("VDD", "OP", "VSS")),
            Instance("R2", self.load, ("VDD", "ON", "VSS")),
            Instance("C1", self.timing, ("SP", "SN")),
            Instance("C2", self.timing, ("SN", "SP")),
        ]

    def timing_capacitance(self, corner="typ"):
        """The drawn capacitance between SP and SN, both halves."""
        return 2 * self.timing.capacitance(corner)


BLOCKS = {RelaxationCore.cell: RelaxationCore}


def to_record(block):
    return {"cell": block.cell, **{field.name: devices.to_dict(getattr(block, field.name))
                                   for field in dataclasses.fields(block)}}


def from_record(record):
    if not isinstance(record, dict) or not isinstance(record.get("cell"), str) or record["cell"] not in BLOCKS:
        raise BlockError(f"no block for cell {record.get('cell') if isinstance(record, dict) else record!r}")
    kind = BLOCKS[record["cell"]]
    names = {field.name for field in dataclasses.fields(kind)}
    given = set(record) - {"cell"}
    if given != names:
        missing, unknown = sorted(names - given), sorted(given - names)
        raise BlockError(f"{record['cell']}: record lacks {missing} or has unknown {unknown}")
    try:
        return kind(**{name: devices.from_dict({"name": name, **record[name]}) for name in names})
    except TypeError as error:
        raise BlockError(f"{record['cell']}: {error}") from None


def write(block, path):
    with open(path, "w") as stream:
        json.dump(to_record(block), stream, indent=2)
        stream.write("\n")


def read(path):
    with open(path) as stream:
        try:
            record = json.load(stream)
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise BlockError(f"{path}: {error}") from None
    return from_record(record)
