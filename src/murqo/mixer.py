"""Hand model and sizing of the quadrature mixer: the switches, their AC-coupled gates, the bias and the replica

The gate of each switch sees its LO phase through the divider Cc / (Cc + Cg + Cp) and sits at VLO,
which the diode-connected replica sets from ILO. The on- and off-resistance are those of the switch
at the two gate levels that the LO reaches, at a small drain-source voltage above the IF level.
"""

import csv
import dataclasses
import math
from pathlib import Path

from scipy import optimize

from murqo import band, characterise
from murqo.blocks import QuadMixer
from murqo.devices import CapCmim, DeviceError, Nmos, Rppd
from murqo.kits import ihp_sg13g2 as kit

SWING_TABLE = "specs/qrxo.swing.csv"
SWING_GENERATOR = "murqo swing-table"
SWING_FIELDS = ("corner", "vdd", "temp", "swing_mvpp")
# drain-source voltage at which the on- and off-resistance are read: the table's lowest
RESISTANCE_VDS = 0.05
SEED = 1
POPULATION = 12
GENERATIONS = 40
FINGERS = (2, 40)
SIDE_MIN_UM = 4.0
# replica current density, A per um of width, as its base-10 logarithm
DENSITY = (-8.0, -4.0)
UNSOLVED = 1e9


class MixerError(ValueError):
    """A swing table that is missing or garbled, or a mixer that the hand model cannot size."""


# the QRXO's output swing at each condition of the frequency row

def condition_key(corner):
    """(corner name, vdd, temp) of a grid point of the specification."""
    return corner.name.split("_")[0], round(corner.vdd, 4), round(corner.temp, 4)


def swing_rows(values_path):
    """{(corner, vdd, temp): swing in V} from the output_swing rows of a sign-off's spec/values.csv."""
    path = Path(values_path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MixerError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MixerError(f"{path}: cannot be read ({error})") from None
    rows = list(csv.reader(lines))
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise MixerError(f"{path}: the header must start with 'row,where,value'")
    found = {}
    for number, row in enumerate(rows[1:], start=2):
        if not row or row[0] != "output_swing":
            continue
        try:
            corner, *parts = row[1].split()
            named = dict(part.split("=") for part in parts)
            key = (corner, round(float(named["vdd"]), 4), round(float(named["temp"]), 4))
            value = float(row[2]) * 1e-3
        except (ValueError, KeyError, IndexError):
            raise MixerError(f"{path}: row {number} is not a condition and a swing in mV") from None
        if not math.isfinite(value) or value <= 0:
            raise MixerError(f"{path}: row {number}: the swing {row[2]!r} is not a positive number")
        if key in found:
            raise MixerError(f"{path}: row {number} repeats {row[1]}")
        found[key] = value
    if not found:
        raise MixerError(f"{path}: no output_swing row")
    return found


def write_swing_table(path, swings, source):
    with open(path, "w", newline="") as stream:
        stream.write(f"# written by {SWING_GENERATOR} from {source}: the qrxo's least differential peak-to-peak output "
                     "swing of I and Q at each condition of the frequency row, with bench capacitors standing in for "
                     "the mixer's gates; the mixer's sizing reads it\n")
        writer = csv.writer(stream)
        writer.writerow(SWING_FIELDS)
        for (corner, vdd, temp), value in sorted(swings.items()):
            writer.writerow([corner, f"{vdd:g}", f"{temp:g}", f"{value * 1e3:.1f}"])


def read_swing_table(path, grid):
    """{(corner, vdd, temp): swing in V} for every condition of the grid."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MixerError(f"{path}: no such file; run '{SWING_GENERATOR}' on a sign-off") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MixerError(f"{path}: cannot be read ({error})") from None
    rows = list(csv.reader(line for line in lines if line.strip() and not line.startswith("#")))
    if not rows or tuple(rows[0]) != SWING_FIELDS:
        raise MixerError(f"{path}: the header must be '{','.join(SWING_FIELDS)}'")
    found = {}
    for number, row in enumerate(rows[1:], start=2):
        try:
            if len(row) != len(SWING_FIELDS):
                raise ValueError
            key = (row[0], round(float(row[1]), 4), round(float(row[2]), 4))
            value = float(row[3]) * 1e-3
        except ValueError:
            raise MixerError(f"{path}: row {number} is not a corner, a supply, a temperature and a swing") from None
        if not math.isfinite(value) or value <= 0:
            raise MixerError(f"{path}: row {number}: the swing {row[3]!r} is not a positive number")
        if key in found:
            raise MixerError(f"{path}: row {number} repeats {row[0]}, {row[1]} V, {row[2]} C")
        found[key] = value
    missing = [condition_key(point) for point in grid if condition_key(point) not in found]
    if missing:
        corner, vdd, temp = missing[0]
        raise MixerError(f"{path}: no swing at {corner}, {vdd:g} V, {temp:g} C")
    return found


# the hand model

@dataclasses.dataclass(frozen=True)
class Gate:
    """The hand figures of one switch's gate at one condition."""

    condition: tuple
    coupling_f: float
    gate_f: float
    divider: float
    load_f: float
    swing_v: float
    vlo_v: float
    high_v: float
    low_v: float
    on_ohm: float
    off_ohm: float

    @property
    def ratio(self):
        return self.off_ohm / self.on_ohm

    def record(self):
        corner, vdd, temp = self.condition
        return {"corner": corner, "vdd": vdd, "temp": temp, "divider": self.divider, "load_ff": self.load_f * 1e15,
                "gate_mvpp": self.swing_v * 1e3, "vlo_v": self.vlo_v, "high_v": self.high_v, "low_v": self.low_v,
                "on_ohm": self.on_ohm, "off_ohm": self.off_ohm, "ratio": self.ratio}


class Model:
    """The hand model of one mixer over the conditions of the frequency row."""

    def __init__(self, spec, table, swings):
        self.spec, self.table, self.swings = spec, table, swings
        self.choices = spec.mixer
        self.grid = spec.grid("frequency")
        self.lo_hz = sum(spec.band) / 2 * 1e9

    def replica_level(self, point, replica, current):
        """VLO: the replica's gate-source voltage at the current, its drain on its gate."""
        level = 0.5
        for _ in range(6):
            vds = min(max(level, self.table.vds_grid[0]), self.table.vds_grid[-1])
            level = self.table.vgs(point.process, point.temp, replica.l, replica.w, current, vds, 0.0)
        return level

    def resistance(self, point, switch, gate_v):
        """Drain-source resistance of a switch at a gate level, its source at the IF level."""
        level = self.choices.if_level_v
        current = self.table.current(point.process, point.temp, switch.l, switch.w, gate_v - level, RESISTANCE_VDS, level)
        if not current > 0:
            raise MixerError(f"{switch.name} at {point.name}: no current at a gate of {gate_v:.3f} V")
        return RESISTANCE_VDS / current

    def divider(self, point, switch, coupling):
        """The coupling capacitor's share of the LO step on the gate, and the capacitance on each other side."""
        cc = coupling.capacitance(point.cap)
        cg = self.table.gate_capacitance(point.process, point.temp, switch.l, switch.w)
        other = cg + self.choices.gate_wiring_ff * 1e-15 + coupling.bottom_plate()
        return cc / (cc + other), cc, cg, other

    def gate(self, point, switch, coupling, replica, current):
        key = condition_key(point)
        divider, cc, cg, other = self.divider(point, switch, coupling)
        load = cc * other / (cc + other)
        swing = divider * self.swings[key] * self.choices.loaded_swing / 2
        vlo = self.replica_level(point, replica, current)
        high, low = vlo + swing / 2, vlo - swing / 2
        return Gate(key, cc, cg, divider, load, swing, vlo, high, low, self.resistance(point, switch, high),
                    self.resistance(point, switch, low))

    def gates(self, switch, coupling, replica, current):
        return [self.gate(point, switch, coupling, replica, current) for point in self.grid]

    def gate_capacitance(self, point, switch, coupling):
        """Everything on one gate: the coupling capacitor, the switch's gate and the wiring."""
        return (coupling.capacitance(point.cap) + coupling.bottom_plate() + self.choices.gate_wiring_ff * 1e-15
                + self.table.gate_capacitance(point.process, point.temp, switch.l, switch.w))


def bias_loss(resistance, capacitance, frequency):
    """The share of the gate's swing that the bias resistor takes at the LO frequency."""
    product = 2 * math.pi * frequency * resistance * capacitance
    return 1 - product / math.hypot(1.0, product)


# sizing

@dataclasses.dataclass(frozen=True)
class Sized:
    block: QuadMixer
    ilo_a: float
    figures: dict


def devices(choices, fingers, side, density):
    """The switch, its dummy, the coupling capacitor and the replica with its current."""
    finger, length = choices.finger_um, choices.l_um
    switch = Nmos("switch", round(fingers * finger, 4), length, fingers)
    dummy = Nmos("dummy", round(2 * finger, 4), length, 2)
    replica = Nmos("replica", round(choices.replica_fingers * finger, 4), length, choices.replica_fingers)
    side = round(float(side), 1)
    coupling = CapCmim("coupling", side, side)
    return switch, dummy, coupling, replica, float(density) * replica.w


def bias_resistor(spec, model, switch, coupling):
    """The longest straight rppd whose time constant with the gate stays within settle_ns at every condition of the
    frequency row, with the share of the swing that it takes at the LO frequency at the worst condition."""
    choices = spec.mixer
    width = choices.resistor_w_um

    def resistor(length):
        return Rppd("bias", width, round(round(length / kit.GRID) * kit.GRID, 3))

    def worst_tau(length):
        chosen = resistor(length)
        return max(chosen.resistance(point.res, point.temp) * model.gate_capacitance(point, switch, coupling)
                   for point in model.grid)

    limit = choices.settle_ns * 1e-9
    low, high = kit.RPPD_L[0], 200.0
    if worst_tau(low) > limit:
        raise MixerError(f"even a {low:g} um bias rppd exceeds the {choices.settle_ns:g} ns time constant")
    if worst_tau(high) <= limit:
        raise MixerError(f"a {high:g} um bias rppd still stays within the {choices.settle_ns:g} ns time constant")
    length = optimize.brentq(lambda value: worst_tau(value) - limit, low, high, xtol=1e-4)
    chosen = resistor(length)
    if worst_tau(chosen.l) > limit:
        chosen = resistor(chosen.l - kit.GRID)
    loss = max(bias_loss(chosen.resistance(point.res, point.temp), model.gate_capacitance(point, switch, coupling),
                         model.lo_hz) for point in model.grid)
    return chosen, worst_tau(chosen.l), loss


def size(spec, table, swings):
    """The mixer of the least on-resistance at its weakest condition whose ratio, with the guard, holds at every
    condition of the frequency row and whose load on each LO output stays within the QRXO's output load."""
    choices = spec.mixer
    model = Model(spec, table, swings)
    ratio_row = spec.row("switch_ratio")
    swing_row = spec.row("mixer_swing")
    need = ratio_row.low * choices.ratio_guard
    load_limit = spec.core.output_load_ff * 1e-15

    def evaluate(x):
        fingers = int(round(x[0]))
        try:
            switch, _, coupling, replica, current = devices(choices, fingers, x[1], 10 ** x[2])
            gates = model.gates(switch, coupling, replica, current)
        except (DeviceError, characterise.TableError, MixerError):
            return None
        return gates

    def cost(x):
        gates = evaluate(x)
        if gates is None:
            return UNSOLVED
        worst = max(gate.on_ohm for gate in gates)
        least = min(gate.ratio for gate in gates)
        load = max(gate.load_f for gate in gates)
        differential = min(2 * gate.swing_v for gate in gates)
        penalty = 0.0
        if least < need:
            penalty += 1e4 * (need - least) / need
        if load > load_limit:
            penalty += 1e4 * (load - load_limit) / load_limit
        if swing_row.low is not None and differential * 1e3 < swing_row.low:
            penalty += 1e4
        return worst + penalty * 100

    bounds = [FINGERS, (SIDE_MIN_UM, choices.coupling_max_um), DENSITY]
    result = optimize.differential_evolution(cost, bounds, integrality=[True, False, False], seed=SEED,
                                             popsize=POPULATION, maxiter=GENERATIONS, polish=False, tol=1e-6)
    gates = evaluate(result.x)
    if gates is None or cost(result.x) >= UNSOLVED:
        raise MixerError("no switch, coupling capacitor and replica current within the hand model's range")
    switch, dummy, coupling, replica, current = devices(choices, int(round(result.x[0])), result.x[1], 10 ** result.x[2])
    bias, tau, loss = bias_resistor(spec, model, switch, coupling)
    block = QuadMixer(switch=switch, dummy=dummy, coupling=coupling, bias=bias, replica=replica)

    misses = []
    least = min(gates, key=lambda gate: gate.ratio)
    if least.ratio < need:
        misses.append(f"switch ratio {least.ratio:.1f} at {least.condition} is under {need:g}, the row's "
                      f"{ratio_row.low:g} times the guard")
    heaviest = max(gates, key=lambda gate: gate.load_f)
    if heaviest.load_f > load_limit:
        misses.append(f"the load of {heaviest.load_f * 1e15:.1f} fF on each LO output exceeds the QRXO's "
                      f"{spec.core.output_load_ff:g} fF")
    if loss > choices.loss_max:
        misses.append(f"the bias resistor takes {loss * 100:.2f} % of the gate swing, over {choices.loss_max * 100:g} %")
    weakest = max(gates, key=lambda gate: gate.on_ohm)
    weakest_lo = min(swings, key=swings.get)
    figures = {
        "ilo_ua": current * 1e6,
        "lo_least_mvpp": swings[weakest_lo] * 1e3,
        "lo_loaded_mvpp": swings[weakest_lo] * choices.loaded_swing * 1e3,
        "lo_least_at": list(weakest_lo),
        "if_level_v": choices.if_level_v,
        "lo_ghz": model.lo_hz * 1e-9,
        "ratio_needed": need,
        "least_ratio": least.ratio,
        "least_ratio_at": list(least.condition),
        "worst_on_ohm": weakest.on_ohm,
        "worst_on_at": list(weakest.condition),
        "least_gate_mvpp": min(gate.swing_v for gate in gates) * 1e3,
        "largest_load_ff": heaviest.load_f * 1e15,
        "bias_ohm_typ": bias.resistance(),
        "bias_tau_ns": tau * 1e9,
        "bias_loss_pct": loss * 100,
        "gates": [gate.record() for gate in gates],
        "misses": misses,
    }
    return Sized(block, current, figures)


def as_load(spec, table, swings, sized, offset_v, points=None):
    """The sized mixer as the qrxo's load in the lag and band tables and the benches on lo_mixer: its sources, and VLO
    and the divider of the hand model at each point, by default every condition of the frequency row and every
    corner. VLO and the divider need no swing, so they are found at a listed crossing too, at its own models."""
    model = Model(spec, table, swings)
    block = sized.block
    levels = []
    for point in (*spec.grid("frequency"), *spec.corners) if points is None else points:
        divider = model.divider(point, block.switch, block.coupling)[0]
        levels.append((point.name, model.replica_level(point, block.replica, sized.ilo_a), divider))
    return band.MixerLoad(mixer=block, ilo_a=sized.ilo_a, if_level_v=spec.mixer.if_level_v, offset_v=offset_v,
                          levels=tuple(levels))


def swing_table(arguments):
    swings = swing_rows(arguments.values)
    write_swing_table(arguments.out, swings, arguments.source)
    print(f"murqo swing-table: wrote {arguments.out} with {len(swings)} conditions")
    return 0


def register(commands):
    parser = commands.add_parser("swing-table", help="write the qrxo's output swing at each condition from a sign-off")
    parser.add_argument("--values", default="build/signoff/qrxo/spec/values.csv",
                        help="the sign-off's table of values (default build/signoff/qrxo/spec/values.csv)")
    parser.add_argument("--source", required=True, help="words that name the sign-off run, written into the table")
    parser.add_argument("--out", default=SWING_TABLE, help=f"table to write (default {SWING_TABLE})")
