"""Design specifications"""

import dataclasses
import math
import tomllib
from pathlib import Path

from murqo.kits import ihp_sg13g2 as kit

KITS = {kit.NAME: kit}
PROCESSES = ("tt", "ss", "ff")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")


class SpecError(ValueError):
    """A specification that is missing, garbled, or has a key that is missing, unknown or out of range."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def at(self, vdd=None, temp=None):
        """The same models at another supply or temperature."""
        vdd = self.vdd if vdd is None else vdd
        temp = self.temp if temp is None else temp
        return dataclasses.replace(self, name=f"{self.name}_{vdd:g}V_{temp:g}C", vdd=vdd, temp=temp)


@dataclasses.dataclass(frozen=True)
class Row:
    """One row of the locked specification."""

    name: str
    figure: str
    low: float | None
    high: float | None
    corners: tuple
    vdd: tuple
    temp: tuple
    stretch: bool


@dataclasses.dataclass(frozen=True)
class Targets:
    current_ma: float
    swing_mvpp: float
    startup_margin: float
    headroom_v: float
    reference_ua: float


@dataclasses.dataclass(frozen=True)
class CoreChoices:
    switch_l_um: float
    switch_finger_um: float
    coupling_ratio: float
    tail_l_um: float
    tail_finger_um: float
    load_w_um: float
    output_load_ff: float
    edge_loss: float


@dataclasses.dataclass(frozen=True)
class BankChoices:
    unit_l_um: float
    fine_switch_um: float
    unit_finger_um: float
    bias_w_um: float
    bias_l_um: float


@dataclasses.dataclass(frozen=True)
class PlanChoices:
    guard: float


@dataclasses.dataclass(frozen=True)
class LagChoices:
    w_um: float
    margin: float


@dataclasses.dataclass(frozen=True)
class CouplingChoices:
    sigma_guard: float


@dataclasses.dataclass(frozen=True)
class MixerChoices:
    l_um: float
    finger_um: float
    replica_fingers: int
    if_level_v: float
    gate_wiring_ff: float
    loaded_swing: float
    coupling_max_um: float
    ratio_guard: float
    resistor_w_um: float
    loss_max: float
    settle_ns: float


@dataclasses.dataclass(frozen=True)
class Specification:
    path: str
    kit: str
    corners: tuple
    rows: tuple
    targets: Targets
    core: CoreChoices
    bank: BankChoices
    plan: PlanChoices
    lag: LagChoices
    coupling: CouplingChoices
    mixer: MixerChoices
    crossings: tuple = ()

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"{self.path}: no corner {name!r}")

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise SpecError(f"{self.path}: no row {name!r}")

    def grid(self, name):
        """Every corner and condition at which a row must hold."""
        row = self.row(name)
        points = []
        for corner_name in row.corners:
            corner = self.corner(corner_name)
            for vdd in row.vdd or (corner.vdd,):
                for temp in row.temp or (corner.temp,):
                    points.append(corner.at(vdd, temp))
        return points

    def crossing_grid(self):
        """Every listed crossing at every supply and temperature of the frequency row."""
        row = self.row("frequency")
        return [crossing.at(vdd, temp) for crossing in self.crossings for vdd in row.vdd for temp in row.temp]

    @property
    def band(self):
        row = self.row("frequency")
        return row.low, row.high


# key: (type, low, high); bounds are inclusive
TARGETS = {
    "current_ma": (float, 1.0, 100.0),
    "swing_mvpp": (float, 50.0, 2000.0),
    "startup_margin": (float, 1.0, 5.0),
    "headroom_v": (float, 0.0, 0.5),
    "reference_ua": (float, 10.0, 2000.0),
}
CORE = {
    "switch_l_um": (float, *kit.NMOS_L),
    "switch_finger_um": (float, *kit.NMOS_FINGER_W),
    "coupling_ratio": (float, 0.01, 1.0),
    "tail_l_um": (float, *kit.NMOS_L),
    "tail_finger_um": (float, *kit.NMOS_FINGER_W),
    "load_w_um": (float, kit.RPPD_W[0], 100.0),
    "output_load_ff": (float, 0.0, 1000.0),
    "edge_loss": (float, 0.0, 0.5),
}
BANK = {
    "unit_l_um": (float, *kit.NMOS_L),
    "fine_switch_um": (float, kit.NMOS_FINGER_W[0], 100.0),
    "unit_finger_um": (float, *kit.NMOS_FINGER_W),
    "bias_w_um": (float, kit.RPPD_W[0], 10.0),
    "bias_l_um": (float, kit.RPPD_L[0], 200.0),
}
PLAN = {
    "guard": (float, 0.0, 0.015),
}
LAG = {
    "w_um": (float, kit.RPPD_W[0], 10.0),
    "margin": (float, 1.0, 4.0),
}
COUPLING = {
    "sigma_guard": (float, 1.0, 2.0),
}
MIXER = {
    "l_um": (float, *kit.NMOS_L),
    "finger_um": (float, *kit.NMOS_FINGER_W),
    "replica_fingers": (int, 1, 20),
    "if_level_v": (float, 0.0, 0.6),
    "gate_wiring_ff": (float, 0.0, 100.0),
    "loaded_swing": (float, 0.5, 1.0),
    "coupling_max_um": (float, kit.CMIM_SIDE[0], 100.0),
    "ratio_guard": (float, 1.0, 3.0),
    "resistor_w_um": (float, kit.RPPD_W[0], 10.0),
    "loss_max": (float, 0.001, 0.1),
    "settle_ns": (float, 0.1, 10.0),
}
TOP = {"kit", "limits", "targets", "core", "bank", "plan", "lag", "coupling", "mixer", "crossing"}
CROSSING = ("name", "process", "res", "cap")


def _read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise SpecError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not TOML ({error})") from None


def _table(path, data, section, keys):
    if section not in data:
        raise SpecError(f"{path}: missing section [{section}]")
    table = data[section]
    if not isinstance(table, dict):
        raise SpecError(f"{path}: {section} must be a table")
    missing = sorted(set(keys) - set(table))
    if missing:
        raise SpecError(f"{path}: [{section}] lacks the key {missing[0]}")
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise SpecError(f"{path}: [{section}] has the unknown key {unknown[0]}")
    values = {}
    for key, (kind, low, high) in keys.items():
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpecError(f"{path}: {section}.{key} = {value!r} is not a number")
        if kind is int and not isinstance(value, int):
            raise SpecError(f"{path}: {section}.{key} = {value!r} is not a whole number")
        if not low <= value <= high:
            raise SpecError(f"{path}: {section}.{key} = {value:g} lies outside {low:g} to {high:g}")
        values[key] = kind(value)
    return values


def _corners(path, data):
    found = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise SpecError(f"{path}: a [[corner]] lacks or garbles {error}") from None
        if corner.process not in PROCESSES:
            raise SpecError(f"{path}: corner {corner.name} has the process {corner.process!r}, not one of {PROCESSES}")
        for part in ("res", "cap"):
            if getattr(corner, part) not in PASSIVE_CORNERS:
                raise SpecError(f"{path}: corner {corner.name} has {part} = {getattr(corner, part)!r}, not one of {PASSIVE_CORNERS}")
        found.append(corner)
    if not found:
        raise SpecError(f"{path}: no [[corner]]")
    return tuple(found)


def _crossings(path, data, corners):
    """The crossings of transistor and passive corners that the project lists; each must differ in its passives from
    every corner of the same transistors, since a crossing is a pairing that no corner holds."""
    entries = data["crossing"]
    if not isinstance(entries, list) or not entries:
        raise SpecError(f"{path}: crossing must be one or more [[crossing]] tables")
    found = []
    for entry in entries:
        if not isinstance(entry, dict) or sorted(entry) != sorted(CROSSING) or \
                not all(isinstance(entry[key], str) for key in CROSSING):
            raise SpecError(f"{path}: a [[crossing]] must hold exactly the words {', '.join(CROSSING)}")
        crossing = Corner(entry["name"], entry["process"], 1.2, 27.0, entry["res"], entry["cap"])
        if crossing.process not in PROCESSES or crossing.res not in PASSIVE_CORNERS or crossing.cap not in PASSIVE_CORNERS:
            raise SpecError(f"{path}: crossing {crossing.name} has a process or passive corner that the kit lacks")
        same = [corner.name for corner in corners if (corner.process, corner.res, corner.cap) ==
                (crossing.process, crossing.res, crossing.cap)]
        if same:
            raise SpecError(f"{path}: crossing {crossing.name} has the models of the corner {same[0]}")
        if crossing.name in [corner.name for corner in corners] + [other.name for other in found]:
            raise SpecError(f"{path}: crossing {crossing.name} repeats a name")
        found.append(crossing)
    return tuple(found)


def _listed(value):
    if value is None:
        return ()
    return tuple(float(item) for item in (value if isinstance(value, list) else [value]))


def _rows(path, data, corners):
    rows = []
    names = [corner.name for corner in corners]
    for entry in data.get("spec", []):
        try:
            at = entry.get("at", {})
            row = Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                      tuple(entry.get("corners", names)), _listed(at.get("vdd")), _listed(at.get("temp")),
                      bool(entry.get("stretch", False)))
        except (KeyError, TypeError, ValueError) as error:
            raise SpecError(f"{path}: a [[spec]] lacks or garbles {error}") from None
        unknown = [name for name in row.corners if name not in names]
        if unknown:
            raise SpecError(f"{path}: row {row.name} names the unknown corner {unknown[0]}")
        rows.append(row)
    return tuple(rows)


def load(path):
    """The specification at path, with the corners and rows of the limits file that it names."""
    path = Path(path)
    data = _read_toml(path)
    missing = sorted(TOP - set(data))
    if missing:
        raise SpecError(f"{path}: lacks the key {missing[0]}")
    unknown = sorted(set(data) - TOP)
    if unknown:
        raise SpecError(f"{path}: has the unknown key {unknown[0]}")
    if data["kit"] not in KITS:
        raise SpecError(f"{path}: kit = {data['kit']!r} is not a kit that Murqo draws to ({', '.join(KITS)})")

    limits_path = path.parent / data["limits"]
    limits = _read_toml(limits_path)
    if limits.get("kit") != data["kit"]:
        raise SpecError(f"{limits_path}: kit {limits.get('kit')!r} differs from {data['kit']!r} of {path}")
    corners = _corners(limits_path, limits)
    rows = _rows(limits_path, limits, corners)
    for needed in ("frequency", "mixer_swing", "core_current", "switch_ratio"):
        if needed not in [row.name for row in rows]:
            raise SpecError(f"{limits_path}: no row {needed}")

    targets = Targets(**_table(path, data, "targets", TARGETS))
    core = CoreChoices(**_table(path, data, "core", CORE))
    bank = BankChoices(**_table(path, data, "bank", BANK))
    plan = PlanChoices(**_table(path, data, "plan", PLAN))
    lag = LagChoices(**_table(path, data, "lag", LAG))
    coupling = CouplingChoices(**_table(path, data, "coupling", COUPLING))
    mixer = MixerChoices(**_table(path, data, "mixer", MIXER))
    crossings = _crossings(path, data, corners)
    spec = Specification(str(path), data["kit"], corners, rows, targets, core, bank, plan, lag, coupling, mixer,
                         crossings)

    # targets against the locked limits
    current = spec.row("core_current")
    if current.high is not None and targets.current_ma > current.high:
        raise SpecError(f"{path}: targets.current_ma = {targets.current_ma:g} exceeds the limit of {current.high:g} mA")
    swing = spec.row("mixer_swing")
    if swing.low is not None and targets.swing_mvpp < swing.low:
        raise SpecError(f"{path}: targets.swing_mvpp = {targets.swing_mvpp:g} is under the limit of {swing.low:g} mV")
    low, high = spec.band
    if low is None or high is None or not 0 < low < high:
        raise SpecError(f"{limits_path}: the frequency row needs 0 < min < max")
    return spec
