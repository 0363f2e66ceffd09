"""Hand equations and first sizing of the relaxation core"""

import dataclasses
import math

from scipy import optimize

from murqo import characterise
from murqo.blocks import RelaxationCore
from murqo.devices import CapCmim, DeviceError, Nmos, Rppd
from murqo.kits import ihp_sg13g2 as kit

TABLE = "build/characterisation/sg13_lv_nmos.json"


class SizingError(ValueError):
    """A specification that the hand equations can't meet with the choices given."""


# hand equations, in SI units

def frequency(i0, r, c, dvgs):
    """Relaxation frequency, with dVgs the drop of the on device's Vgs from 2 I0 to the switching point."""
    swing = 2 * i0 * r - dvgs
    if swing <= 0:
        return 0.0
    return i0 / (4 * c * swing)


def startup_need(cd, c):
    """The gm R that the pair needs to start, with Cd on each drain and C between the sources."""
    share = cd / (2 * c)
    return math.inf if share >= 1 else 1 / (1 - share)


def swing(i0, r, coupling_share, edge_loss):
    """Differential peak-to-peak at the drains."""
    return 4 * i0 * r * (1 - coupling_share) * (1 - edge_loss)


def headroom(vdd, i0, r, vgs_off, knee):
    """Tail Vds above its knee at the lowest source voltage, with vgs_off the off device's Vgs as the ramp turns."""
    return vdd - 2 * i0 * r - vgs_off - knee


def supply_current(i0, reference, tails=4, branch=0.0):
    return tails * i0 + reference + branch


# operating points from the characterisation table

@dataclasses.dataclass(frozen=True)
class Switching:
    """The pair at the moment the off device takes over."""

    current_on: float
    current_off: float
    source_on: float
    source_off: float
    dvgs: float

    @property
    def cap_voltage(self):
        return self.source_on - self.source_off


class Core:
    """Hand figures of one sized core at one corner and condition."""

    def __init__(self, table, core, corner, i0, extra_drain=0.0):
        self.table, self.core, self.corner, self.i0 = table, core, corner, i0
        self.r = core.load.resistance(corner.res, corner.temp)
        self.extra_drain = extra_drain

    def _switch(self, method, *arguments):
        device = self.core.switch
        return getattr(self.table, method)(self.corner.process, self.corner.temp, device.l, device.w, *arguments)

    @staticmethod
    def _clip(value, low, high):
        return min(max(value, low), high)

    def switching(self):
        """The pair as the off device reaches the on device's share: I0 each, with the drains still at full swing.

        Against ngspice runs of the core with mirror tails over the four corners, this point gave the
        voltage on the timing capacitor within 30 %, where the point of unity loop gain was four times low.
        """
        vdd, r, i0 = self.corner.vdd, self.r, self.i0
        low_gate = vdd - 2 * i0 * r
        on, off = vdd - 0.6, low_gate - 0.5
        for _ in range(30):
            vds_on = self._clip(low_gate - on, 0.05, 1.32)
            vds_off = self._clip(vdd - off, 0.05, 1.32)
            on = vdd - self._switch("vgs", 2 * i0, vds_on, self._clip(on, 0, 0.6))
            off = low_gate - self._switch("vgs", i0, vds_off, self._clip(off, 0, 0.6))
        dvgs = (vdd - on) - (low_gate - off)
        return Switching(2 * i0, i0, on, off, dvgs)

    def source_capacitance(self):
        """Junction and overlap capacitance on each timing node, taken as the drain figures of the devices there."""
        process, temp = self.corner.process, self.corner.temp
        total = 0.0
        for device in (self.core.switch, self.core.coupling, self.core.tail):
            total += self.table.drain_capacitance(process, temp, device.l, device.w, on=True)
        return total

    def drain_capacitance(self):
        """Everything on one output: the pair's drains, the other switch's gate, and the load outside the core.

        The drains move in opposite senses, so each switch's gate-drain capacitance, which joins
        them, counts twice. The drain and gate figures of the table hold it once each.
        """
        process, temp = self.corner.process, self.corner.temp
        switch, coupling = self.core.switch, self.core.coupling
        total = self.table.drain_capacitance(process, temp, switch.l, switch.w, on=True)
        total += self.table.drain_capacitance(process, temp, coupling.l, coupling.w, on=True)
        total += self.table.gate_capacitance(process, temp, switch.l, switch.w)
        total += 2 * self.table.gate_drain_capacitance(process, temp, switch.l, switch.w)
        return total + self.extra_drain

    def effective_capacitance(self, timing):
        return timing + self.source_capacitance() / 2

    def frequency(self, timing):
        point = self.switching()
        return frequency(self.i0, self.r, self.effective_capacitance(timing), point.dvgs)

    def timing_for(self, target):
        """Timing capacitance between the sources that gives the target frequency."""
        point = self.switching()
        return self.i0 / (4 * target * point.cap_voltage) - self.source_capacitance() / 2

    def startup_margin(self, timing):
        vdd, r, i0 = self.corner.vdd, self.r, self.i0
        source = vdd - 0.7
        for _ in range(30):
            vds = self._clip(vdd - r * i0 - source, 0.05, 1.32)
            source = vdd - r * i0 - self._switch("vgs", i0, vds, self._clip(source, 0, 0.6))
        gm = self._switch("gm", i0, vds, self._clip(source, 0, 0.6))
        need = startup_need(self.drain_capacitance(), self.effective_capacitance(timing))
        return gm * r / need

    def lowest_source(self):
        """Source voltage of the off device where the pair's loop gain reaches 1 and the ramp turns.

        The off device regenerates long before it carries I0: with the on device at 2 I0, the
        loop gain gm_on gm_off R^2 reaches 1 at a small fraction of I0. Taking the off device
        at I0 put the lowest source several hundred mV too deep against ngspice.
        """
        vdd, r, i0 = self.corner.vdd, self.r, self.i0
        point = self.switching()
        low_gate = vdd - 2 * i0 * r
        vds_on = self._clip(low_gate - point.source_on, 0.05, 1.32)
        gm_on = self._switch("gm", 2 * i0, vds_on, self._clip(point.source_on, 0, 0.6))

        def settled(current):
            source = low_gate - 0.4
            for _ in range(8):
                vds = self._clip(vdd - source, 0.05, 1.32)
                source = low_gate - self._switch("vgs", current, vds, self._clip(source, 0, 0.6))
            return source, self._switch("gm", current, vds, self._clip(source, 0, 0.6))

        low, high = i0 * 1e-3, i0
        for _ in range(24):
            middle = (low * high) ** 0.5
            if gm_on * settled(middle)[1] * r * r >= 1:
                high = middle
            else:
                low = middle
        return settled(high)[0]

    def headroom(self):
        """Knee of the tail below the lowest source voltage."""
        vdd, r, i0, tail = self.corner.vdd, self.r, self.i0, self.core.tail
        knee = self.table.vdsat(self.corner.process, self.corner.temp, tail.l, tail.w, i0)
        return headroom(vdd, i0, r, vdd - 2 * i0 * r - self.lowest_source(), knee)


def diode_voltage(table, corner, diode, reference):
    """Gate voltage of the mirror's diode carrying the reference."""
    vgs = 0.6
    for _ in range(30):
        vgs = table.vgs(corner.process, corner.temp, diode.l, diode.w, reference, Core._clip(vgs, 0.05, 1.32))
    return vgs


def ramp_current(table, core, diode, corner, reference, extra_drain=0.0, points=11):
    """Mean current of the real mirror tail while its drain ramps from the lowest source voltage to the on side's.

    Against ngspice at tt this gave the core's current within 1 %, where the mirror ratio times the
    reference read 9 % high, and 22 % high at ss, 1.08 V and -40 C. The current and the source
    voltages depend on each other, and plain iteration swings between two states where the tail
    leaves saturation, so the current is solved by false position.
    """
    gate = diode_voltage(table, corner, diode, reference)
    tail = core.tail

    def excess(i0):
        model = Core(table, core, corner, i0, extra_drain)
        low, high = model.lowest_source(), model.switching().source_on
        steps = [Core._clip(low + (high - low) * index / (points - 1), 0.05, 1.32) for index in range(points)]
        currents = [table.current(corner.process, corner.temp, tail.l, tail.w, gate, vds) for vds in steps]
        return sum(currents) / points - i0

    ideal = reference * core.tail.w / diode.w
    # bracket: the highest current that the switch can still be solved for
    low, low_excess = 0.3 * ideal, excess(0.3 * ideal)
    for factor in (1.5, 1.25, 1.1, 1.0):
        high = factor * ideal
        try:
            high_excess = excess(high)
            break
        except characterise.TableError:
            if factor == 1.0:
                raise
    if low_excess < 0 or high_excess > 0:
        raise SizingError(f"the mirror current at {corner.name} lies outside {low * 1e3:.3g} to {high * 1e3:.3g} mA")
    side = 0
    for _ in range(30):
        middle = (low * high_excess - high * low_excess) / (high_excess - low_excess)
        middle_excess = excess(middle)
        if abs(middle_excess) < 1e-3 * ideal:
            return middle
        if middle_excess > 0:
            low, low_excess = middle, middle_excess
            if side == +1:
                high_excess /= 2
            side = +1
        else:
            high, high_excess = middle, middle_excess
            if side == -1:
                low_excess /= 2
            side = -1
    raise SizingError(f"the mirror current at {corner.name} did not settle")


# first sizing

SEED = 1
POPULATION = 6
GENERATIONS = 10
UNSOLVED = 2.0


@dataclasses.dataclass(frozen=True)
class Sizing:
    core: RelaxationCore
    diode: Nmos
    reference: float
    i0: float
    timing: float
    figures: dict
    searched: list


def _fingers(width, finger):
    """An even number of fingers of the given width that reaches the width."""
    return max(2, 2 * math.ceil(width / finger / 2 - 1e-9))


def _load(resistance, width):
    """An rppd of the given width whose resistance at typ and 27 C is the target."""
    heads = 2 * kit.RPPD_CONTACT / width
    length = (resistance - heads) * (width + kit.RPPD_WIDTH_GROWTH) / kit.RPPD_SHEET["typ"]
    length = round(round(length / 0.01) * 0.01, 3)
    try:
        return Rppd("load", width, length)
    except DeviceError as error:
        raise SizingError(f"a load of {resistance:.1f} ohm at w = {width:g} um: {error}") from None


def timing_capacitor(capacitance):
    """Each half of the timing capacitor, square, on a 0.1 um grid."""
    half = capacitance / 2
    side = (-4 * kit.CMIM_PERIMETER + math.sqrt(16 * kit.CMIM_PERIMETER ** 2 + 4 * kit.CMIM_AREA["typ"] * half)) \
        / (2 * kit.CMIM_AREA["typ"])
    side = round(side, 1)
    return CapCmim("timing", side, side)


@dataclasses.dataclass(frozen=True)
class Mirror:
    """Tail, first load and extreme conditions of one mirror ratio."""

    ratio: int
    tail: Nmos
    load: Rppd
    slowest: object
    fastest: object


@dataclasses.dataclass(frozen=True)
class Point:
    """A solved pair of switch fingers and mirror ratio."""

    fingers: int
    ratio: int
    startup: float
    headroom: float
    core: RelaxationCore
    capacitance: float
    extra_drain: float
    current: float

    def entry(self):
        return {"switch_fingers": self.fingers, "mirror_ratio": self.ratio, "startup_margin": self.startup,
                "headroom_mv": self.headroom * 1e3}


def mirror_ratios(targets, largest=kit.NMOS_FINGERS[1]):
    """Even mirror ratios of a one-finger diode whose ideal 4 I0 + IBIAS stays within the current target."""
    current, reference = targets.current_ma, targets.reference_ua
    if not (math.isfinite(current) and math.isfinite(reference) and current > 0 and reference > 0):
        raise SizingError(f"a current target of {current!r} mA and a reference of {reference!r} uA leave no mirror ratio")
    room = (current * 1e3 - reference) / (4 * reference)
    highest = min(2 * math.floor(room / 2 + 1e-9), largest - largest % 2)
    if highest < 2:
        raise SizingError(f"the reference of {reference:g} uA leaves no mirror ratio for {current:g} mA "
                          f"(a ratio of 2 needs {9 * reference * 1e-3:g} mA)")
    return list(range(2, highest + 1, 2))


class Search:
    """Hand figures of the core over switch fingers and mirror ratios, each point solved once."""

    def __init__(self, spec, table):
        self.spec, self.table = spec, table
        self.targets, self.choices = spec.targets, spec.core
        self.reference = spec.targets.reference_ua * 1e-6
        self.ratios = mirror_ratios(spec.targets)
        self.fingers = list(range(2, kit.NMOS_FINGERS[1] + 1, 2))
        self.diode = Nmos("diode", self.choices.tail_finger_um, self.choices.tail_l_um, 1)
        self.coupling_share = self.choices.coupling_ratio / (1 + self.choices.coupling_ratio)
        self.typical = spec.corner("tt")
        self.startup_corner = spec.corner("fast_hot")
        self.headroom_corner = spec.corner("slow").at(temp=-40)
        self.mirrors, self.points, self.failures = {}, {}, []

    def real(self, corner, core, extra_drain=0.0):
        """Hand model of a core at a corner, its tails carrying the real mirror's current."""
        current = ramp_current(self.table, core, self.diode, corner, self.reference, extra_drain)
        return Core(self.table, core, corner, current, extra_drain)

    def load_for(self, current, share=None):
        """The load that gives the swing target at a tail current, with the coupling's share of the pair's width."""
        choices = self.choices
        share = self.coupling_share if share is None else share
        resistance = self.targets.swing_mvpp * 1e-3 / (4 * current * (1 - share) * (1 - choices.edge_loss))
        return _load(resistance, choices.load_w_um)

    def mirror(self, ratio):
        """The mirror of a ratio, or None where the load or the table rules the ratio out."""
        if ratio not in self.mirrors:
            choices = self.choices
            try:
                # take the first load from the ideal mirror and rank the conditions at a middle switch width
                tail = Nmos("tail", round(ratio * choices.tail_finger_um, 3), choices.tail_l_um, ratio)
                load = self.load_for(ratio * self.reference)
                slowest, fastest = _extremes(self.spec, self.real, _core(choices, 32, tail, load))
                self.mirrors[ratio] = Mirror(ratio, tail, load, slowest, fastest)
            except (characterise.TableError, DeviceError, SizingError) as error:
                self.failures.append(f"mirror ratio {ratio}: {error}")
                self.mirrors[ratio] = None
        return self.mirrors[ratio]

    def point(self, fingers, ratio, coupling=None):
        """The solved point, or None where the hand equations, the table or the kit rule it out.

        Without a coupling device the coupling is the specification's first ratio of the switch.
        """
        key = (fingers, ratio) if coupling is None else (fingers, ratio, coupling)
        if key not in self.points:
            self.points[key] = self._solve(fingers, ratio, coupling)
        return self.points[key]

    def _solve(self, fingers, ratio, coupling=None):
        mirror = self.mirror(ratio)
        if mirror is None:
            return None
        choices, corner = self.choices, self.startup_corner
        try:
            # size the load again from the real mirror's typical current
            first = _core(choices, fingers, mirror.tail, mirror.load, coupling)
            current = self.real(self.typical, first).i0
            coupling_share = None if coupling is None else share(first)
            core = _core(choices, fingers, mirror.tail, self.load_for(current, coupling_share), coupling)
            coupling = core.coupling
            extra_drain = choices.output_load_ff * 1e-15 \
                + self.table.gate_capacitance(corner.process, corner.temp, coupling.l, coupling.w)

            # find the smallest timing capacitance at the slowest condition and the top of the band
            high = self.spec.band[1] * 1e9
            timing = self.real(mirror.slowest, core, extra_drain).timing_for(high) / _cap_factor(mirror.slowest)
            if timing <= 0:
                return None
            drawn = timing_capacitor(timing)
            capacitance = 2 * drawn.capacitance("typ")

            startup = self.real(corner, core, extra_drain).startup_margin(capacitance * _cap_factor(corner))
            room = self.real(self.headroom_corner, core, extra_drain).headroom()
        except (characterise.TableError, DeviceError, SizingError):
            return None
        return Point(fingers, ratio, startup, room, dataclasses.replace(core, timing=drawn), capacitance, extra_drain,
                     current)

    def solved(self):
        """The points of the first search, at the specification's first coupling ratio."""
        return sorted((point for key, point in self.points.items() if point is not None and len(key) == 2),
                      key=lambda point: (point.ratio, point.fingers))


def _cost(targets, point):
    """An unsolved point costs more than any solved one, and solved points cost in the order that choose ranks them."""
    if point is None:
        return UNSOLVED
    entry = point.entry()
    margin = max(entry["startup_margin"], 0.0)
    return (0.0 if meets(targets, entry) else 1.0) - margin / (1 + margin)


def optimise(search):
    """Differential evolution over half the switch fingers and half the mirror ratio, then a walk over the neighbours.

    Both variables are whole numbers of pairs, so every point tried is drawable. Each mirror ratio has its own best switch at the edge of the solved points, and a plain walk
    from one ratio's best stalls on the unsolved switch widths at the next ratio. The walk
    therefore steps the ratio at the same switch fingers per tail finger.
    """

    def cost(pair):
        return _cost(search.targets, search.point(*pair))

    bounds = [(search.fingers[0] // 2, search.fingers[-1] // 2), (search.ratios[0] // 2, search.ratios[-1] // 2)]
    result = optimize.differential_evolution(lambda halves: cost((2 * round(halves[0]), 2 * round(halves[1]))),
                                             bounds, integrality=[True, True], seed=SEED, popsize=POPULATION,
                                             maxiter=GENERATIONS, polish=False)

    # walk to a better neighbour until there is none
    here = (2 * round(result.x[0]), 2 * round(result.x[1]))
    for _ in range(len(search.fingers) + len(search.ratios)):
        fingers, ratio = here
        around = []
        for turn in (-2, 0, 2):
            if ratio + turn in search.ratios:
                middle = 2 * round(fingers * (ratio + turn) / ratio / 2)
                around += [(middle + step, ratio + turn) for step in (-2, 0, 2) if middle + step in search.fingers]
        best = min(around, key=cost)
        if cost(best) >= cost(here):
            break
        here = best


# coupling width from the quadrature budget

COUPLING_STEP = 0.5
COUPLING_POPULATION = 8
COUPLING_GENERATIONS = 12
# A mismatch class binds the coupling where its term reaches this share of the budget's sigma.
BINDING_SHARE = 0.2


def coupling_device(choices, width):
    """The coupling device of at least the width: the fewest even fingers no wider than the switch's, on the grid."""
    if not (math.isfinite(width) and width > 0):
        raise SizingError(f"a coupling width of {width!r} um")

    # count in grid steps, so that rounding never takes a finger past the switch's
    steps = math.ceil(round(width / kit.GRID, 6))
    widest = math.floor(round(choices.switch_finger_um / kit.GRID, 6))
    fingers = 2
    while math.ceil(steps / fingers) > widest:
        fingers += 2
    return Nmos("coupling", round(fingers * math.ceil(steps / fingers) * kit.GRID, 4), choices.switch_l_um, fingers)


def share(core):
    """The coupling devices' share of the pair's width, which takes that share of the swing."""
    return core.coupling.w / (core.coupling.w + core.switch.w)


def passive_terms(budget, core, width):
    """The quadrature error from the loads' and the timing capacitor's mismatch between the cores, in degrees.

    A core's frequency follows the mean of its two loads and of its two timing halves, so the
    difference between the cores has the sigma of one device. The table's skew reading gives the
    error of a 1 % difference; a 1 % capacitance difference moves the frequency as much.
    """
    per_percent = abs(budget.skew_at(width))
    load = kit.RPPD_MISMATCH / math.sqrt(core.load.w * core.load.l)
    timing = kit.CMIM_MISMATCH / math.sqrt(core.timing.w * core.timing.l)
    return per_percent * load, per_percent * timing


def couple(search, point, budget, limit):
    """The coupling width of the best start-up whose quadrature bound stays within the limit, by differential evolution
    over the width in steps, then a walk to better neighbours.

    The switch and the mirror stay as the first search chose them at the first coupling ratio; the
    load is sized again for the swing at the coupling's share, and the timing capacitor for the band.
    Where no width holds the bound, the width of the least bound is taken and the miss is named.
    """
    choices, targets = search.choices, search.targets
    low = math.ceil(budget.span[0] / COUPLING_STEP - 1e-9)
    high = math.floor(budget.span[1] / COUPLING_STEP + 1e-9)
    if high <= low:
        raise SizingError(f"the coupling table's live span {budget.span[0]:g} to {budget.span[1]:g} um holds no step")
    devices = {steps: coupling_device(choices, steps * COUPLING_STEP) for steps in range(low, high + 1)}
    devices = {steps: device for steps, device in devices.items() if device.w <= budget.span[1] + 1e-9}

    def bound(steps):
        return budget.worst(devices[steps].w).bound_deg

    def cost(steps):
        return _cost(targets, search.point(point.fingers, point.ratio, devices[steps]))

    steps_range = (min(devices), max(devices))
    feasible = [steps for steps in devices if bound(steps) <= limit]
    misses = []
    if feasible:
        result = optimize.differential_evolution(
            lambda x: cost(int(round(x[0]))), [steps_range], integrality=[True], seed=SEED,
            popsize=COUPLING_POPULATION, maxiter=COUPLING_GENERATIONS, polish=False,
            constraints=optimize.NonlinearConstraint(lambda x: bound(int(round(x[0]))), -math.inf, limit))
        here = int(round(result.x[0]))
        if here not in feasible or cost(here) >= UNSOLVED:
            here = min(feasible, key=lambda steps: (cost(steps), steps))
        for _ in range(len(devices)):
            around = [steps for steps in (here - 1, here + 1) if steps in feasible]
            if not around:
                break
            best = min(around, key=lambda steps: (cost(steps), steps))
            if cost(best) >= cost(here):
                break
            here = best
    else:
        solved = [steps for steps in devices if cost(steps) < UNSOLVED]
        if not solved:
            raise SizingError(f"no coupling width from {devices[steps_range[0]].w:g} to {devices[steps_range[1]].w:g} um "
                              f"leaves the core solved")
        here = min(solved, key=lambda steps: (bound(steps), steps))
        misses.append(f"quadrature bound {bound(here):.2f} degrees at its least, {devices[here].w:g} um, exceeds the "
                      f"limit of {limit:g}")
    chosen = search.point(point.fingers, point.ratio, devices[here])
    if chosen is None:
        raise SizingError(f"the coupling of {devices[here].w:g} um leaves the core unsolved")
    prediction = budget.worst(devices[here].w)
    load_term, timing_term = passive_terms(budget, chosen.core, devices[here].w)
    first = point.core.coupling.w
    figures = {"w_um": devices[here].w, "ng": devices[here].ng, "first_w_um": first,
               "first_bound_deg": budget.worst(first).bound_deg if budget.span[0] <= first <= budget.span[1] else None,
               "bound_deg": prediction.bound_deg, "limit_deg": limit, "worst_corner": prediction.corner,
               "mean_deg": prediction.mean_deg, "sigma_deg": prediction.sigma_deg, "layout_deg": prediction.layout_deg,
               "guard": budget.guard, "startup_margin": chosen.startup, "headroom_mv": chosen.headroom * 1e3,
               "load_term_deg": load_term, "timing_term_deg": timing_term, "widths_solved": len(
                   [key for key in search.points if len(key) == 3])}
    for name, term in (("load", load_term), ("timing capacitor", timing_term)):
        if term >= BINDING_SHARE * prediction.sigma_deg:
            misses.append(f"the {name}'s mismatch gives {term:.2f} of the {prediction.sigma_deg:.2f} degree sigma at "
                          f"the chosen coupling, and its size is not set from the budget")
    return chosen, figures, misses


def first_search(spec, table):
    """The switch and mirror of the best point at the specification's first coupling ratio, with the points searched
    and the targets missed."""
    search = Search(spec, table)
    optimise(search)
    points = search.solved()
    if not points:
        reasons = "".join(f"; {failure}" for failure in search.failures[:2])
        raise SizingError(f"no switch width and mirror ratio gives a positive timing capacitance within the table{reasons}")

    searched = [point.entry() for point in points]
    chosen, misses = choose(spec.targets, searched, search.startup_corner.name, search.headroom_corner.name)
    return search, points[searched.index(chosen)], searched, misses


def size_core(spec, table, budget=None):
    """The core from the hand equations, and with a quadrature budget the coupling width from it too."""
    targets, choices = spec.targets, spec.core
    search, point, searched, misses = first_search(spec, table)
    coupled = None
    if budget is not None:
        row = spec.row("quadrature")
        limit = min(value for value in (row.high, -row.low if row.low is not None else None) if value is not None)
        budget.check(point.core, search.diode, search.reference, spec)
        point, coupled, coupling_misses = couple(search, point, budget, limit)
        misses = missed(targets, point.entry(), search.startup_corner.name, search.headroom_corner.name) \
            + coupling_misses
    mirror, core = search.mirror(point.ratio), point.core

    # find the largest timing capacitance at the fastest condition and the bottom of the band
    low = spec.band[0] * 1e9
    try:
        largest = search.real(mirror.fastest, core, point.extra_drain).timing_for(low) / _cap_factor(mirror.fastest)
    except characterise.TableError as error:
        raise SizingError(f"the chosen core at {mirror.fastest.name}: {error}") from None

    i0 = point.ratio * search.reference
    resistance = core.load.resistance()
    figures = {
        "i0_ma": i0 * 1e3,
        "i0_typical_ma": point.current * 1e3,
        "mirror_ratio": point.ratio,
        "switch_fingers": point.fingers,
        "load_ohm": resistance,
        "swing_mvpp": swing(point.current, resistance, share(core), choices.edge_loss) * 1e3,
        "current_ma": supply_current(point.current, search.reference) * 1e3,
        "startup_margin": point.startup,
        "startup_corner": search.startup_corner.name,
        "headroom_mv": point.headroom * 1e3,
        "headroom_corner": search.headroom_corner.name,
        "slowest": mirror.slowest.name,
        "fastest": mirror.fastest.name,
        "timing_min_ff": point.capacitance * 1e15,
        "timing_max_ff": largest * 1e15,
        "timing_range": largest / point.capacitance,
        "misses": misses,
        "coupling": coupled,
        "points_tried": len(search.points),
        "searched": [dict(entry, startup_margin=round(entry["startup_margin"], 3), headroom_mv=round(entry["headroom_mv"], 1))
                     for entry in searched],
    }
    return Sizing(core, search.diode, search.reference, i0, point.capacitance, figures, searched)


def meets(targets, entry):
    return entry["startup_margin"] >= targets.startup_margin and entry["headroom_mv"] >= targets.headroom_v * 1e3


def choose(targets, searched, startup_corner="fast_hot", headroom_corner="slow"):
    """The point of best start-up among those that meet both targets, else among all, with the targets it misses.

    Equal margins go to the smaller switch, then to the smaller mirror ratio.
    """
    meeting = [entry for entry in searched if meets(targets, entry)]
    chosen = max(meeting or searched,
                 key=lambda entry: (entry["startup_margin"], -entry["switch_fingers"], -entry["mirror_ratio"]))
    return chosen, missed(targets, chosen, startup_corner, headroom_corner)


def missed(targets, chosen, startup_corner, headroom_corner):
    """The targets that a point's entry misses, in words."""
    misses = []
    if chosen["startup_margin"] < targets.startup_margin:
        misses.append(f"start-up margin {chosen['startup_margin']:.2f} at {startup_corner} is under the target of "
                      f"{targets.startup_margin:g}")
    if chosen["headroom_mv"] < targets.headroom_v * 1e3:
        misses.append(f"headroom {chosen['headroom_mv']:.0f} mV at {headroom_corner} is under the target of "
                      f"{targets.headroom_v * 1e3:g} mV")
    return misses


def _core(choices, fingers, tail, load, coupling=None):
    finger = choices.switch_finger_um
    switch = Nmos("switch", round(fingers * finger, 3), choices.switch_l_um, fingers)
    if coupling is None:
        coupling_fingers = _fingers(fingers * finger * choices.coupling_ratio, finger)
        coupling = Nmos("coupling", round(coupling_fingers * finger, 3), choices.switch_l_um, coupling_fingers)
    dummy = Nmos("dummy", round(2 * finger, 3), choices.switch_l_um, 2)
    placeholder = CapCmim("timing", 10.0, 10.0)
    return RelaxationCore(switch=switch, coupling=coupling, tail=tail, dummy=dummy, load=load, timing=placeholder)


def _cap_factor(corner):
    return kit.CMIM_AREA[corner.cap] / kit.CMIM_AREA["typ"]


def _extremes(spec, real, core):
    """The slowest and fastest conditions of the frequency grid, by hand, at a middle switch width."""
    reference = 1e-12
    ranked = []
    for point in spec.grid("frequency"):
        ranked.append((real(point, core).frequency(reference * _cap_factor(point)), point))
    ranked.sort(key=lambda item: item[0])
    return ranked[0][1], ranked[-1][1]


def load_table(path=TABLE):
    return characterise.ensure(path)
