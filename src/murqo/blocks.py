"""Blocks"""

import dataclasses
import json

from murqo import devices
from murqo.devices import CapCmim, Nmos, Pmos, Rppd
from murqo.kits import ihp_sg13g2 as kit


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
class Subcell:
    """An instance of another block's cell, its nets in the order of that cell's ports."""

    name: str
    block: object
    nets: tuple

    def spice(self):
        return f"X{self.name} {' '.join(self.nets)} {self.block.cell}"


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


FINE_BITS = ("B0", "B1", "B2")
BAND_BITS = ("K0", "K1")


@dataclasses.dataclass(frozen=True)
class Unit:
    """One switched unit of the bank: a cap_cmim from each timing node to an inner plate, and a switch between them."""

    name: str
    bit: str
    cap: CapCmim
    switch: Nmos

    @property
    def plates(self):
        return f"{self.name}_p", f"{self.name}_n"

    def capacitance(self, corner="typ", on=True):
        """Between SP and SN: the two cap_cmim in series, each behind the switch's junction when it is off."""
        plate = self.cap.capacitance(corner)
        if on:
            return plate / 2
        junction = kit.NMOS_JUNCTION_F_PER_UM * self.switch.w
        return plate * junction / (plate + junction) / 2


@dataclasses.dataclass(frozen=True)
class CapBank:
    """3-bit binary bank (B0 to B2) and 2-bit band select (K0, K1) of switched cap_cmim pairs.

    Bit B<i> switches 2**i fine units and K<i> switches 2**i band units, each a repeated
    unit cell. The inner plates are held at VSS through rppd, so an open switch leaves no
    floating node.
    """

    fine: CapCmim
    fine_switch: Nmos
    band: CapCmim
    band_switch: Nmos
    bias: Rppd
    cell = "cap_bank"
    ports = ("SP", "SN") + FINE_BITS + BAND_BITS + ("VSS",)

    def __post_init__(self):
        expected = {"fine": CapCmim, "fine_switch": Nmos, "band": CapCmim, "band_switch": Nmos, "bias": Rppd}
        for field, kind in expected.items():
            if not isinstance(getattr(self, field), kind):
                raise BlockError(f"{self.cell}: {field} must be a {kind.__name__}")

    def units(self):
        found = []
        for bits, prefix, cap, switch in ((FINE_BITS, "f", self.fine, self.fine_switch),
                                          (BAND_BITS, "k", self.band, self.band_switch)):
            for index, bit in enumerate(bits):
                for copy in range(2 ** index):
                    found.append(Unit(f"{prefix}{index}{'abcd'[copy]}", bit, cap, switch))
        return found

    def instances(self):
        found = []
        for unit in self.units():
            plus, minus = unit.plates
            found += [
                Instance(f"C{plus}", unit.cap, ("SP", plus)),
                Instance(f"C{minus}", unit.cap, ("SN", minus)),
                Instance(f"M{unit.name}", unit.switch, (plus, unit.bit, minus, "VSS")),
                Instance(f"R{plus}", self.bias, (plus, "VSS", "VSS")),
                Instance(f"R{minus}", self.bias, (minus, "VSS", "VSS")),
            ]
        return found

    def capacitance(self, code, corner="typ"):
        """Capacitance between SP and SN at a code (band, fine), by the hand model of each unit."""
        bits = code_bits(code)
        return sum(unit.capacitance(corner, on=bool(bits[unit.bit])) for unit in self.units())

    def codes(self):
        """The 32 codes (band, fine), ordered by rising capacitance at typ; a tie goes to the lower band."""
        every = [(band, fine) for band in range(2 ** len(BAND_BITS)) for fine in range(2 ** len(FINE_BITS))]
        return sorted(every, key=lambda code: (round(self.capacitance(code), 21), code))

    def code_at(self, place):
        """The code (band, fine) at a place in the order of rising capacitance."""
        if isinstance(place, bool) or not isinstance(place, int) or not 0 <= place < 32:
            raise BlockError(f"{self.cell}: place {place!r} is not a whole number from 0 to 31")
        return self.codes()[place]

    def bits_at(self, place):
        """{bit: 0 or 1} of the code at a place in that order."""
        return code_bits(self.code_at(place))


def code_bits(code):
    """{bit: 0 or 1} of a code (band, fine)."""
    try:
        band, fine = code
    except (TypeError, ValueError):
        raise BlockError(f"code {code!r} is not a pair (band, fine)") from None
    for name, value, count in (("band", band, len(BAND_BITS)), ("fine", fine, len(FINE_BITS))):
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 2 ** count:
            raise BlockError(f"code {code!r}: {name} {value!r} is not a whole number from 0 to {2 ** count - 1}")
    bits = {bit: (fine >> index) & 1 for index, bit in enumerate(FINE_BITS)}
    bits.update({bit: (band >> index) & 1 for index, bit in enumerate(BAND_BITS)})
    return bits


@dataclasses.dataclass(frozen=True)
class Qrxo:
    """Shunt-coupled QRXO: two relaxation cores, a bank on each core's timing nodes, and the bias mirror's diode.

    The I core's coupling gates take the Q outputs, and the Q core's take the I outputs crossed,
    each through a lag rppd that forms a low-pass with the gate and sets the sense of rotation.
    The inner timing nodes ISP, ISN, QSP and QSN are named so that benches can set and probe them.
    """

    core: RelaxationCore
    bank: CapBank
    diode: Nmos
    lag: Rppd
    cell = "qrxo"
    ports = ("VDD", "VSS", "IBIAS", "IP", "IN", "QP", "QN") + FINE_BITS + BAND_BITS
    timing_nodes = ("ISP", "ISN", "QSP", "QSN")
    # output driving each coupling gate, and the gate's net
    lags = (("LI1", "QP", "IGP"), ("LI2", "QN", "IGN"), ("LQ1", "IN", "QGP"), ("LQ2", "IP", "QGN"))

    def __post_init__(self):
        expected = {"core": RelaxationCore, "bank": CapBank, "diode": Nmos, "lag": Rppd}
        for field, kind in expected.items():
            if not isinstance(getattr(self, field), kind):
                raise BlockError(f"{self.cell}: {field} must be a {kind.__name__}")

    def instances(self):
        codes = FINE_BITS + BAND_BITS
        return [
            Subcell("I", self.core, ("VDD", "VSS", "IP", "IN", "IGP", "IGN", "ISP", "ISN", "IBIAS")),
            Subcell("Q", self.core, ("VDD", "VSS", "QP", "QN", "QGP", "QGN", "QSP", "QSN", "IBIAS")),
            Subcell("BI", self.bank, ("ISP", "ISN") + codes + ("VSS",)),
            Subcell("BQ", self.bank, ("QSP", "QSN") + codes + ("VSS",)),
            Instance("MB", self.diode, ("IBIAS", "IBIAS", "VSS", "VSS")),
        ] + [Instance(f"R{name}", self.lag, (output, gate, "VSS")) for name, output, gate in self.lags]

    def subcells(self):
        """Each block that the cell instantiates, once."""
        return [self.core, self.bank]


MIXER_PHASES = (("IP", "LOIP", "GIP", "IFIP"), ("IN", "LOIN", "GIN", "IFIN"),
                 ("QP", "LOQP", "GQP", "IFQP"), ("QN", "LOQN", "GQN", "IFQN"))


@dataclasses.dataclass(frozen=True)
class QuadMixer:
    """Four-switch passive quadrature mixer with AC-coupled gates biased from a replica switch.

    Each sg13_lv_nmos switch joins RF to one IF port. Its gate takes one LO phase through a cap_cmim,
    whose Metal5 plate lies on the gate side, and is held at VLO through an rppd. VLO is the ILO
    port: a diode-connected replica of the switches' fingers, fed from ILO, so that the gate level
    follows the switches' threshold. Two dummies end each row of switches.
    """

    switch: Nmos
    dummy: Nmos
    coupling: CapCmim
    bias: Rppd
    replica: Nmos
    cell = "qmixer"
    ports = ("RF", "IFIP", "IFIN", "IFQP", "IFQN", "LOIP", "LOIN", "LOQP", "LOQN", "ILO", "VSS")
    gates = tuple(gate for _, _, gate, _ in MIXER_PHASES)

    def __post_init__(self):
        expected = {"switch": Nmos, "dummy": Nmos, "coupling": CapCmim, "bias": Rppd, "replica": Nmos}
        for field, kind in expected.items():
            if not isinstance(getattr(self, field), kind):
                raise BlockError(f"{self.cell}: {field} must be a {kind.__name__}")
        for field in ("dummy", "replica"):
            device = getattr(self, field)
            if device.l != self.switch.l or device.finger != self.switch.finger:
                raise BlockError(f"{self.cell}: the {field} must have the switch's l and finger width")

    def instances(self):
        found = []
        for phase, lo_port, gate, if_port in MIXER_PHASES:
            found += [Instance(f"M{phase}", self.switch, ("RF", gate, if_port, "VSS")),
                      Instance(f"C{phase}", self.coupling, (lo_port, gate)),
                      Instance(f"R{phase}", self.bias, (gate, "ILO", "VSS"))]
        found.append(Instance("MR", self.replica, ("ILO", "ILO", "VSS", "VSS")))
        found += [Instance(f"MD{index}", self.dummy, ("VSS", "VSS", "VSS", "VSS")) for index in range(1, 5)]
        return found


@dataclasses.dataclass(frozen=True)
class LoBuffer:
    """AC-coupled, self-biased inverter that drives one LO port of the mixer from one qrxo output.

    The input capacitor takes the output's swing to the inverter's gates, and the feedback rppd
    holds them at the inverter's own trip point.
    """

    input: CapCmim
    feedback: Rppd
    nmos: Nmos
    pmos: Pmos
    cell = "lo_buffer"
    ports = ("IN", "OUT", "VDD", "VSS")

    def __post_init__(self):
        expected = {"input": CapCmim, "feedback": Rppd, "nmos": Nmos, "pmos": Pmos}
        for field, kind in expected.items():
            if not isinstance(getattr(self, field), kind):
                raise BlockError(f"{self.cell}: {field} must be a {kind.__name__}")

    def instances(self):
        return [Instance("C", self.input, ("IN", "X")),
                Instance("R", self.feedback, ("OUT", "X", "VSS")),
                Instance("MN", self.nmos, ("OUT", "X", "VSS", "VSS")),
                Instance("MP", self.pmos, ("OUT", "X", "VDD", "VDD"))]


@dataclasses.dataclass(frozen=True)
class LoMixer:
    """The qrxo above the quadrature mixer, its outputs driving the mixer's LO ports.

    IP, IN, QP and QN stay ports so that benches can probe the outputs, and the mixer's LO ports join them inside.
    """

    qrxo: Qrxo
    mixer: QuadMixer
    cell = "lo_mixer"
    ports = Qrxo.ports + tuple(port for port in QuadMixer.ports
                               if port not in Qrxo.ports and not port.startswith("LO"))

    def __post_init__(self):
        expected = {"qrxo": Qrxo, "mixer": QuadMixer}
        for field, kind in expected.items():
            if not isinstance(getattr(self, field), kind):
                raise BlockError(f"{self.cell}: {field} must be a {kind.__name__}")

    def instances(self):
        lo = {lo_port: output for output, lo_port, _, _ in MIXER_PHASES}
        return [Subcell("QRXO", self.qrxo, self.qrxo.ports),
                Subcell("MIXER", self.mixer, tuple(lo.get(port, port) for port in self.mixer.ports))]

    def subcells(self):
        """Each block that the cell instantiates, with those inside them, once."""
        return self.qrxo.subcells() + [self.qrxo, self.mixer]


BLOCKS = {kind.cell: kind for kind in (RelaxationCore, CapBank, Qrxo, QuadMixer, LoBuffer, LoMixer)}


def _is_block(value):
    return any(isinstance(value, kind) for kind in BLOCKS.values())


def to_record(block):
    record = {"cell": block.cell}
    for field in dataclasses.fields(block):
        value = getattr(block, field.name)
        record[field.name] = to_record(value) if _is_block(value) else devices.to_dict(value)
    return record


def from_record(record):
    if not isinstance(record, dict) or not isinstance(record.get("cell"), str) or record["cell"] not in BLOCKS:
        raise BlockError(f"no block for cell {record.get('cell') if isinstance(record, dict) else record!r}")
    kind = BLOCKS[record["cell"]]
    names = {field.name for field in dataclasses.fields(kind)}
    given = set(record) - {"cell"}
    if given != names:
        missing, unknown = sorted(names - given), sorted(given - names)
        raise BlockError(f"{record['cell']}: record lacks {missing} or has unknown {unknown}")
    values = {}
    try:
        for name in names:
            entry = record[name]
            if isinstance(entry, dict) and "cell" in entry:
                values[name] = from_record(entry)
            elif isinstance(entry, dict):
                values[name] = devices.from_dict({"name": name, **entry})
            else:
                raise BlockError(f"{record['cell']}: {name} is not a table")
        return kind(**values)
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
