"""Kit devices"""

import dataclasses
import math

from murqo.kits import ihp_sg13g2 as kit


class DeviceError(ValueError):
    """A size that the kit's PCells draw broken or that its models do not cover."""


def um(value):
    """A length in um as the PCells and netlists take it, such as '2u'."""
    return f"{round(value, 4):g}u"


def on_grid(value, step=kit.GRID):
    return abs(value / step - round(value / step)) < 1e-6


def _check_range(device, field, value, bounds, unit="um"):
    low, high = bounds
    if not isinstance(value, (int, float)) or isinstance(value, bool) or math.isnan(value):
        raise DeviceError(f"{device}: {field} = {value!r} is not a number")
    if not low <= value <= high:
        raise DeviceError(f"{device}: {field} = {value:g} {unit} lies outside {low:g} to {high:g} {unit}")


def _check_grid(device, field, value, step=kit.GRID):
    if not on_grid(value, step):
        raise DeviceError(f"{device}: {field} = {value:g} um is off the {step * 1000:g} nm grid")


@dataclasses.dataclass(frozen=True)
class Mos:
    """A MOSFET of the kit; w is the total width over all fingers."""

    name: str
    w: float
    l: float
    ng: int = 1

    def __post_init__(self):
        who = f"{self.model} {self.name}"
        if not isinstance(self.ng, int) or isinstance(self.ng, bool):
            raise DeviceError(f"{who}: ng = {self.ng!r} is not a whole number")
        _check_range(who, "ng", self.ng, kit.NMOS_FINGERS, unit="fingers")
        _check_range(who, "l", self.l, kit.NMOS_L)
        _check_grid(who, "l", self.l)
        _check_range(who, "w", self.w, (kit.NMOS_FINGER_W[0], kit.NMOS_FINGER_W[1] * kit.NMOS_FINGERS[1]))
        _check_range(who, "w / ng", self.finger, kit.NMOS_FINGER_W)
        _check_grid(who, "w / ng", self.finger)

        # Fingers under 0.3 um are drawn without contacts unless they lie on the 10 nm grid.
        if self.finger < kit.NMOS_CONTACTED_FINGER_W and not on_grid(self.finger, 0.01):
            raise DeviceError(f"{who}: w / ng = {self.finger:g} um is under 0.3 um and off the 10 nm grid, "
                              "which the PCell draws without contacts")

    @property
    def finger(self):
        return self.w / self.ng

    @property
    def gate_pitch(self):
        return self.l + 0.38

    def spice(self, instance, drain, gate, source, bulk):
        return f"X{instance} {drain} {gate} {source} {bulk} {self.model} w={um(self.w)} l={um(self.l)} ng={self.ng}"

    def pcell(self):
        return kit.PCELLS[self.model], {"w": um(self.w), "l": um(self.l), "ng": str(self.ng)}

    def drawn_size(self):
        """Width and height of the PCell's bounding box, poly ends included."""
        return round(0.30 + self.ng * self.gate_pitch, 4), round(self.finger + 0.36, 4)

    def strips(self):
        """x of the left edge of each source and drain strip, counted from the active's left edge."""
        return [round(0.07 + index * self.gate_pitch, 4) for index in range(self.ng + 1)]

    def gates(self):
        """x of the left edge of each poly finger."""
        return [round(0.34 + index * self.gate_pitch, 4) for index in range(self.ng)]


@dataclasses.dataclass(frozen=True)
class Nmos(Mos):
    """sg13_lv_nmos."""

    kind = "nmos"
    model = kit.NMOS_MODEL


@dataclasses.dataclass(frozen=True)
class Pmos(Mos):
    """sg13_lv_pmos, sized as the nmos; its bulk is the n-well."""

    kind = "pmos"
    model = kit.PMOS_MODEL


@dataclasses.dataclass(frozen=True)
class Rppd:
    """rppd poly resistor; l runs along the current, b is the number of bends."""

    name: str
    w: float
    l: float
    b: int = 0
    ps: float = 0.18
    kind = "rppd"

    def __post_init__(self):
        who = f"{kit.RPPD_MODEL} {self.name}"
        if not isinstance(self.b, int) or isinstance(self.b, bool):
            raise DeviceError(f"{who}: b = {self.b!r} is not a whole number")
        _check_range(who, "w", self.w, kit.RPPD_W)
        _check_range(who, "l", self.l, kit.RPPD_L)
        _check_range(who, "b", self.b, kit.RPPD_BENDS, unit="bends")
        _check_range(who, "ps", self.ps, kit.RPPD_PS)
        for field in ("w", "l", "ps"):
            _check_grid(who, field, getattr(self, field))
        if self.b and self.b % 2 == 0 and self.ps >= kit.RPPD_EVEN_BEND_PS:
            raise DeviceError(f"{who}: ps = {self.ps:g} um with an even b = {self.b} is drawn broken by the PCell")

    def resistance(self, corner="typ", temp=27.0):
        """Body and both heads, as the kit's model gives them."""
        length = (self.b + 1) * self.l + (2 / kit.RPPD_KAPPA * (self.w + kit.RPPD_WIDTH_GROWTH) + self.ps) * self.b
        body = kit.RPPD_SHEET[corner] * length / (self.w + kit.RPPD_WIDTH_GROWTH)
        heads = 2 * kit.RPPD_CONTACT / self.w
        return body * (1 + kit.RPPD_TC1 * (temp - 27.0)) + heads * (1 + kit.RPPD_CONTACT_TC1 * (temp - 27.0))

    def spice(self, instance, plus, minus, bulk):
        return f"X{instance} {plus} {minus} {bulk} {kit.RPPD_MODEL} w={um(self.w)} l={um(self.l)} b={self.b} ps={um(self.ps)}"

    def pcell(self):
        return kit.PCELLS[kit.RPPD_MODEL], {"w": um(self.w), "l": um(self.l), "b": str(self.b), "ps": um(self.ps)}

    def drawn_size(self):
        if self.b:
            raise DeviceError(f"{kit.RPPD_MODEL} {self.name}: the drawn size of a bent rppd is not modelled here")
        return round(self.w + 0.4, 4), round(self.l + 1.22, 4)


@dataclasses.dataclass(frozen=True)
class CapCmim:
    """cap_cmim MIM capacitor between Metal5 (minus) and TopMetal1 (plus)."""

    name: str
    w: float
    l: float
    kind = "cmim"

    def __post_init__(self):
        who = f"{kit.CMIM_MODEL} {self.name}"
        _check_range(who, "w", self.w, kit.CMIM_SIDE)
        _check_range(who, "l", self.l, kit.CMIM_SIDE)
        for field in ("w", "l"):
            _check_grid(who, field, getattr(self, field))
        if self.capacitance("wcs") > kit.CMIM_MAX_F:
            raise DeviceError(f"{who}: {self.w:g} x {self.l:g} um exceeds the PCell's 8 pF")

    def capacitance(self, corner="typ"):
        return kit.CMIM_AREA[corner] * self.w * self.l + kit.CMIM_PERIMETER * 2 * (self.w + self.l)

    def bottom_plate(self):
        """The Metal5 plate's capacitance to the substrate, which the cap_cmim model leaves out."""
        width, height = self.drawn_size()
        return kit.METAL5_SUBSTRATE_AREA * width * height + kit.METAL5_SUBSTRATE_PERIMETER * 2 * (width + height)

    def spice(self, instance, plus, minus):
        return f"X{instance} {plus} {minus} {kit.CMIM_MODEL} w={um(self.w)} l={um(self.l)}"

    def pcell(self):
        return kit.PCELLS[kit.CMIM_MODEL], {"w": um(self.w), "l": um(self.l)}

    def drawn_size(self):
        """The Metal5 plate, 0.6 um around the MIM."""
        return round(self.w + 1.2, 4), round(self.l + 1.2, 4)


KINDS = {cls.kind: cls for cls in (Nmos, Pmos, Rppd, CapCmim)}


def to_dict(device):
    return {"kind": device.kind, **dataclasses.asdict(device)}


def from_dict(record):
    record = dict(record)
    kind = record.pop("kind", None)
    if kind not in KINDS:
        raise DeviceError(f"{record.get('name', '?')}: unknown device kind {kind!r}")
    return KINDS[kind](**record)
