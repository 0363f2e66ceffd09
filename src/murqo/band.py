"""Band plan of the QRXO: fixed timing capacitor and bank units"""

import concurrent.futures
import csv
import dataclasses
import hashlib
import json
import math
import re
from pathlib import Path

import numpy as np
from scipy import interpolate, optimize

from murqo import blocks, measure, netlist, ngspice
from murqo.blocks import CapBank
from murqo.devices import CapCmim, DeviceError, Nmos, Rppd
from murqo.kits import ihp_sg13g2 as kit
from murqo.sizing import SizingError, timing_capacitor

GENERATOR = "murqo band-table"
TABLE = "specs/qrxo.band.csv"
CALIBRATION = "specs/qrxo.calibration.csv"
CALIBRATION_RANGE = (0.8, 1.6)
SIDES = (8.0, 11.0, 12.0, 13.0, 14.0, 17.0, 20.0, 23.0, 26.0, 29.0, 32.0, 35.0, 38.0, 41.0, 44.0)
STOP_NS = 8.0
PLACES = 32
BAND_RATIO = (5.0, 5.95)
# Steps within this share of the band must be narrower than the guarded band.
NEAR = 0.05
# Keep the widest step a little inside the guarded band, because the sides are rounded afterwards.
STEP_SHARE = 0.99

# Start each run settled in the intended sense, I leading Q by a quarter period: the I outputs
# just after their switching edge, the Q outputs low, and the timing nodes where a settled run
# at tt, 1.2 V and 27 C had them.
START = {"ip": "{vdd-0.1}", "in": "{vdd-0.5}", "qp": "{vdd-0.48}", "qn": "{vdd-0.07}",
         "isp": "0.37", "isn": "0.37", "qsp": "0.43", "qsn": "0.25"}


class PlanError(ValueError):
    """A frequency table or band plan that is missing, garbled, stale or out of its range."""


# bank from the choices

def size_bank(spec, fine_side, band_side):
    """The cap_bank at the given unit sides, its switches scaled with each unit's capacitance."""
    choices = spec.bank
    fine = CapCmim("fine", fine_side, fine_side)
    band = CapCmim("band", band_side, band_side)
    ratio = band.capacitance() / fine.capacitance()
    finger = choices.unit_finger_um
    fine_fingers = max(1, round(choices.fine_switch_um / finger))
    band_fingers = max(1, round(fine_fingers * ratio))
    try:
        return CapBank(fine=fine,
                       fine_switch=Nmos("fine_switch", round(fine_fingers * finger, 3), choices.unit_l_um, fine_fingers),
                       band=band,
                       band_switch=Nmos("band_switch", round(band_fingers * finger, 3), choices.unit_l_um, band_fingers),
                       bias=Rppd("bias", choices.bias_w_um, choices.bias_l_um))
    except DeviceError as error:
        raise SizingError(f"cap_bank: {error}") from None


# frequency table of the coupled cores

# the load on the four outputs

def drop(value):
    """The drop below vdd of a start's output, from a number or a start such as '{vdd-0.1}'."""
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return float(value)
    found = re.fullmatch(r"\{vdd-([0-9.]+)\}", str(value))
    if not found:
        raise PlanError(f"the start {value!r} is not a drop below vdd")
    return float(found.group(1))


@dataclasses.dataclass(frozen=True)
class MixerLoad:
    """The schematic qmixer on the four outputs, as lo_mixer joins them, with RF and the IF ports held at the IF
    level and ILO fed from VDD by sources of the bench.

    levels holds (condition, VLO, divider) of the mixer's hand model at each condition that a table or bench runs,
    and offset_v the outputs' mean drop below VDD, I0 R: each gate starts at VLO plus the divided step of its output
    from that mean, which is where its settled waveform passes.
    """

    mixer: blocks.QuadMixer
    ilo_a: float
    if_level_v: float
    offset_v: float
    levels: tuple

    def level(self, name):
        """VLO and the divider at a condition; one that the load does not hold fails."""
        for condition, vlo, divider in self.levels:
            if condition == name:
                return vlo, divider
        raise PlanError(f"the mixer load holds no gate levels at {name}")

    def gate_starts(self, name, start):
        """{gate: start in V} for a start of the outputs at a condition."""
        vlo, divider = self.level(name)
        return {gate: vlo + divider * (self.offset_v - drop(start[phase.lower()]))
                for phase, _, gate, _ in blocks.MIXER_PHASES}

    def sources(self):
        """The bench's sources that hold RF and the IF ports and feed the replica from VDD."""
        return [f"vrf rf 0 {self.if_level_v:g}",
                *(f"v{port.lower()} {port.lower()} 0 {self.if_level_v:g}" for *_, port in blocks.MIXER_PHASES),
                f"iilo vdd ilo {self.ilo_a:.6g}"]

    def record(self):
        return {"mixer": blocks.to_record(self.mixer), "ilo_a": self.ilo_a, "if_level_v": self.if_level_v,
                "offset_v": round(self.offset_v, 6),
                "levels": {name: [round(vlo, 6), round(divider, 6)] for name, vlo, divider in self.levels}}


def load_record(load):
    """The load as the tables' stamps and the plan hold it: a capacitance in F, or the mixer's record."""
    return load.record() if isinstance(load, MixerLoad) else load


def load_lines(load, name, start):
    """The deck's load on ip, in, qp and qn, and the .ic values of the mixer's gates at a condition."""
    if isinstance(load, MixerLoad):
        lines = [netlist.subcircuit(load.mixer), *load.sources(),
                 "xmix rf ifip ifin ifqp ifqn ip in qp qn ilo 0 qmixer"]
        gates = [f"v(xmix.{gate.lower()})={value:.6f}" for gate, value in load.gate_starts(name, start).items()]
        return lines, gates
    # bench capacitors standing in for the mixer's gate load
    return [f"cmixer_{net} {net} 0 {load:.6g}" for net in ("ip", "in", "qp", "qn")], []


def stamp(core, diode, reference, load, lag, **more):
    """A digest of everything the table depends on but the timing capacitor."""
    record = blocks.to_record(core)
    record.pop("timing")
    text = json.dumps({"core": record, "diode": dataclasses.asdict(diode), "reference": reference,
                       "load": load_record(load), "lag": dataclasses.asdict(lag) if lag else None, "stop_ns": STOP_NS,
                       "start": START, **more}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def coupled_deck(core, diode, reference, load, lag, start=None, stop_ns=STOP_NS, name=None):
    """Two coupled cores without banks, the timing capacitor of each core from the deck's own netlist.

    With a lag rppd, each coupling gate is driven through it as in the qrxo; without one, directly. The load is a
    capacitance on each output or the schematic mixer, whose gates start at the condition's levels.
    """
    lines = [netlist.subcircuit(core),
             f".param ibias_run={reference:.6g}",
             "vdd vdd 0 {vdd}",
             "iref vdd ibias {ibias_run}",
             diode.spice("mb", "ibias", "ibias", "0", "0")]
    if lag:
        lines += [lag.spice(f"r{name.lower()}", output.lower(), gate.lower(), "0") for name, output, gate in blocks.Qrxo.lags]
        lines += ["xi vdd 0 ip in igp ign isp isn ibias rxo_core",
                  "xq vdd 0 qp qn qgp qgn qsp qsn ibias rxo_core"]
    else:
        lines += ["xi vdd 0 ip in qp qn isp isn ibias rxo_core",
                  "xq vdd 0 qp qn in ip qsp qsn ibias rxo_core"]
    start = start or START
    loaded, gates = load_lines(load, name, start)
    lines += loaded
    lines += [".ic " + " ".join([*(f"v({net})={value}" for net, value in start.items()), *gates]),
              f".tran 5p {stop_ns:g}n",
              ".control",
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata i.txt v(ip)-v(in)",
              "wrdata q.txt v(qp)-v(qn)",
              ".endc"]
    return "\n".join(lines)


def run_coupled(corner, core, diode, reference, load, lag, folder, start=None):
    """Frequency of the coupled cores in one run, 0 where they are dead, decaying or in the other sense."""
    ngspice.simulate(corner, coupled_deck(core, diode, reference, load, lag, start, name=corner.name), folder,
                     name="coupled")
    times, values = measure.read_waveform(Path(folder, "i.txt"))
    result = measure.oscillation(times, values)
    if not result.alive:
        return 0.0
    quadrature = measure.read_waveform(Path(folder, "q.txt"))
    return result.f_ghz if measure.i_leads_q(times, values, *quadrature) else 0.0


@dataclasses.dataclass(frozen=True)
class FrequencyTable:
    """Frequency of the coupled schematic cores against the timing capacitance, at each condition."""

    stamp: str
    sides: tuple
    frequencies: dict
    curves: dict = dataclasses.field(default_factory=dict, compare=False, repr=False)

    def capacitances(self, condition):
        """The timing capacitance between SP and SN of each side, at the condition's cap corner."""
        corner = condition.cap
        return np.array([2 * CapCmim("timing", side, side).capacitance(corner) for side in self.sides])

    def curve(self, condition):
        """The period against the timing capacitance at a condition, through its settled runs, and its range."""
        key = (condition.name, condition.cap)
        if key not in self.curves:
            if condition.name not in self.frequencies:
                raise PlanError(f"the frequency table has no condition {condition.name}")
            frequencies = np.array(self.frequencies[condition.name])
            capacitances = self.capacitances(condition)
            alive = frequencies > 0
            if alive.sum() < 3:
                raise PlanError(f"{condition.name}: fewer than three settled runs in the frequency table")
            if np.any(np.diff(np.flatnonzero(alive)) != 1):
                raise PlanError(f"{condition.name}: a dead run lies between settled ones in the frequency table")
            periods = 1e-9 / frequencies[alive]
            if np.any(np.diff(periods) <= 0):
                raise PlanError(f"{condition.name}: the period does not rise with the timing capacitance")
            self.curves[key] = (interpolate.PchipInterpolator(capacitances[alive], periods),
                                capacitances[alive][0], capacitances[alive][-1])
        return self.curves[key]

    def period(self, condition, capacitance, strict=True):
        """Period in s at each timing capacitance in F, between the table's points; NaN outside them unless strict."""
        function, low, high = self.curve(condition)
        capacitance = np.asarray(capacitance, dtype=float)
        outside = (capacitance < low) | (capacitance > high)
        if not strict:
            return np.where(outside, np.nan, function(np.clip(capacitance, low, high)))
        if np.any(outside):
            value = float(capacitance[outside].flat[0])
            raise PlanError(f"{condition.name}: {value * 1e15:.0f} fF lies outside the table's "
                            f"{low * 1e15:.0f} to {high * 1e15:.0f} fF")
        return function(capacitance)

    def write(self, path, points):
        with open(path, "w", newline="") as stream:
            stream.write(f"# written by {GENERATOR}: frequency in GHz of the coupled schematic cores without banks, "
                         "against the side in um of each timing cap_cmim half; 0 where dead, decaying or in the "
                         "other sense\n")
            stream.write(f"# stamp {self.stamp}\n")
            writer = csv.writer(stream)
            writer.writerow(["condition"] + [f"{side:g}" for side in self.sides])
            for point in points:
                writer.writerow([point.name] + [f"{value:.5g}" for value in self.frequencies[point.name]])


def read_stamped(path, first, target, error):
    """The stamp and CSV rows of a table that a make target writes, its header starting with the first column."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise error(f"{path}: no such file; run 'make {target}'") from None
    except (OSError, UnicodeDecodeError) as reason:
        raise error(f"{path}: cannot be read ({reason})") from None
    stamps = [line.split()[2] for line in lines if line.startswith("# stamp ") and len(line.split()) == 3]
    rows = list(csv.reader(line for line in lines if not line.startswith("#")))
    if len(stamps) != 1 or not rows or rows[0][:1] != [first]:
        raise error(f"{path}: not a table of murqo {target}")
    return stamps[0], rows


def read_table(path):
    path = Path(path)
    stamp_found, rows = read_stamped(path, "condition", "band-table", PlanError)
    try:
        sides = tuple(float(value) for value in rows[0][1:])
        frequencies = {}
        for number, row in enumerate(rows[1:], start=2):
            if len(row) != len(sides) + 1:
                raise PlanError(f"{path}: row {number} has {len(row)} fields, not {len(sides) + 1}")
            values = [float(value) for value in row[1:]]
            if not all(math.isfinite(value) and value >= 0 for value in values):
                raise PlanError(f"{path}: row {number} holds a value that is not a frequency")
            frequencies[row[0]] = values
    except ValueError as error:
        raise PlanError(f"{path}: {error}") from None
    if len(sides) < 3 or list(sides) != sorted(set(sides)):
        raise PlanError(f"{path}: the sides {sides} are not three or more rising values")
    return FrequencyTable(stamp_found, sides, frequencies)


def make_table(spec, core, diode, reference, load, lag, folder, jobs=2, sides=SIDES, log=print):
    points = spec.grid("frequency")
    runs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for point in points:
            for side in sides:
                sized = dataclasses.replace(core, timing=CapCmim("timing", side, side))
                run_folder = Path(folder, f"{point.name}_{side:g}")
                runs[point.name, side] = pool.submit(run_coupled, point, sized, diode, reference, load, lag, run_folder)
        frequencies = {}
        for point in points:
            frequencies[point.name] = [runs[point.name, side].result() for side in sides]
            log(f"band table: {point.name} " + " ".join(f"{value:.3f}" for value in frequencies[point.name]))
    return FrequencyTable(stamp(core, diode, reference, load, lag), tuple(sides), frequencies), points


# plan

@dataclasses.dataclass(frozen=True)
class Plan:
    """Predicted frequency of every code at every condition for one bank and fixed timing capacitor."""

    bank: CapBank
    timing: CapCmim
    calibration: dict
    guard: float
    band: tuple
    conditions: tuple
    predicted: dict

    @property
    def guarded(self):
        low, high = self.band
        return low * (1 + self.guard), high * (1 - self.guard)

    def best(self, name):
        """Place whose prediction lies nearest the band's centre on a log scale."""
        centre = math.sqrt(self.band[0] * self.band[1])
        values = self.predicted[name]
        known = [place for place in range(len(values)) if not math.isnan(values[place])]
        return min(known, key=lambda place: abs(math.log(values[place] / centre)))

    def steps(self, name):
        """Relative frequency step from each place to the next, of the steps near the band."""
        return near_steps(self.predicted[name], self.band)

    def check(self):
        """Misses of the plan: a condition with no code inside the guarded band, and steps too wide for it."""
        low, high = self.guarded
        allowed = high / low - 1
        misses = []
        for name in self.conditions:
            values = [value for value in self.predicted[name] if not math.isnan(value)]
            if any(later >= earlier for earlier, later in zip(values, values[1:])):
                misses.append(f"{name}: the predicted frequency does not fall along the code order")
            inside = [value for value in values if low <= value <= high]
            if not inside:
                nearest = min(values, key=lambda value: min(abs(value - low), abs(value - high)))
                misses.append(f"{name}: no code lies within {low:.4f} to {high:.4f} GHz; the nearest is {nearest:.4f} GHz")
            widest = max(self.steps(name), default=0.0)
            if widest >= allowed:
                misses.append(f"{name}: the widest step of {widest * 100:.2f} % is not narrower than the guarded band "
                              f"of {allowed * 100:.2f} %")
        return misses

    def figures(self):
        low, high = self.guarded
        return {
            "timing_side_um": self.timing.w,
            "fine_side_um": self.bank.fine.w,
            "band_side_um": self.bank.band.w,
            "calibration_low": min(self.calibration.values()),
            "calibration_high": max(self.calibration.values()),
            "guard": self.guard,
            "widest_step_pct": 100 * max(max(self.steps(name), default=0.0) for name in self.conditions),
            "top_margin_pct": 100 * min(np.nanmax(self.predicted[name]) / high - 1 for name in self.conditions),
            "bottom_margin_pct": 100 * min(1 - np.nanmin(self.predicted[name]) / low for name in self.conditions),
        }

    def record(self, reference, load, points, stand_in=None, crossings=()):
        """What the benches need: the code order, the prediction at each condition, the content of each condition and
        of each listed crossing, by which a bench finds its code, and the bench's sources.

        With the mixer as the load, load_f is the stand-in capacitance that the studies of the qrxo alone put on each
        output, and mixer the sources and gate levels of the benches on lo_mixer."""
        return {
            "generator": "murqo size",
            "band_ghz": list(self.band),
            "calibration": self.calibration,
            "guard": self.guard,
            "reference_a": reference,
            "load_f": stand_in if isinstance(load, MixerLoad) else load,
            "mixer": load.record() if isinstance(load, MixerLoad) else None,
            "codes": [list(code) for code in self.bank.codes()],
            "bits": [self.bank.bits_at(place) for place in range(PLACES)],
            "predicted_ghz": {name: [None if math.isnan(value) else round(value, 5) for value in self.predicted[name]]
                              for name in self.conditions},
            "start": START,
            "conditions": {point.name: content(point) for point in points if point.name in self.conditions},
            "crossings": {point.name: content(point) for point in crossings},
        }


def content(point):
    """The models, supply and temperature of a condition, by which a bench matches a sign-off corner to it."""
    return {"process": point.process, "res": point.res, "cap": point.cap, "vdd": point.vdd, "temp": point.temp}


def near_steps(values, band):
    """Relative step from each place to the next, for the steps that end within NEAR of the band.

    A step far from the band can never straddle it, however wrong the prediction, so only these
    have to be narrower than the guarded band.
    """
    low, high = band
    known = [value for value in values if not math.isnan(value)]
    return [earlier / later - 1 for earlier, later in zip(known, known[1:])
            if earlier >= low * (1 - NEAR) and later <= high * (1 + NEAR)]


def predict(table, points, bank, timing, calibration):
    """Frequency in GHz of every place of the code order at every condition, each period scaled by its calibration.

    A code whose capacitance lies outside the table's settled runs at a condition, where the cores
    did not start or settled in the other sense, is predicted as NaN and is never chosen there.
    """
    codes = bank.codes()
    corners = {point.cap for point in points}
    totals = {corner: 2 * timing.capacitance(corner) + np.array([bank.capacitance(code, corner) for code in codes])
              for corner in corners}
    predicted = {}
    for point in points:
        if point.name not in calibration:
            raise PlanError(f"the calibration has no condition {point.name}")
        periods = table.period(point, totals[point.cap], strict=False)
        predicted[point.name] = [float(value) for value in 1e-9 / (calibration[point.name] * periods)]
        if all(math.isnan(value) for value in predicted[point.name]):
            raise PlanError(f"{point.name}: every code lies outside the frequency table")
    return predicted


def plan(spec, table, points, bank, timing, calibration):
    band = spec.band
    predicted = predict(table, points, bank, timing, calibration)
    names = tuple(point.name for point in points)
    return Plan(bank, timing, {name: calibration[name] for name in names}, spec.plan.guard, band, names, predicted)


def optimise(spec, table, points, calibration, seed=1, iterations=40):
    """Fixed timing capacitor and unit sides that give the widest coverage of the band with every step in it.

    The score is the least margin by which the slowest condition's first code lies above the guarded
    band and the fastest condition's last code below it, so that a shift of every frequency by up to
    that margin still leaves a code in band. Steps wider than the guarded band and band units larger
    than six fine steps, which would leave no overlap of one fine step between bands, are penalised,
    and so are band units under five fine steps, which would waste range on overlap.
    """
    low, high = spec.band
    guarded_low, guarded_high = low * (1 + spec.plan.guard), high * (1 - spec.plan.guard)
    allowed = guarded_high / guarded_low - 1

    def score(variables):
        fixed, fine_side, band_side = variables
        if band_side <= fine_side:
            return 10.0
        try:
            bank = size_bank(spec, round(fine_side, 1), round(band_side, 1))
            timing = timing_capacitor(fixed * 1e-15)
            predicted = predict(table, points, bank, timing, calibration)
        except (PlanError, SizingError, DeviceError):
            return 10.0
        top = min(np.nanmax(values) / guarded_high - 1 for values in predicted.values())
        bottom = min(1 - np.nanmin(values) / guarded_low for values in predicted.values())
        widest = max(max(near_steps(values, (low, high)), default=0.0) for values in predicted.values())
        fine_step = bank.capacitance((0, 1)) - bank.capacitance((0, 0))
        band_step = bank.capacitance((1, 0)) - bank.capacitance((0, 0))
        ratio = band_step / fine_step
        penalty = 1000 * max(0.0, widest - STEP_SHARE * allowed) + 10 * max(0.0, ratio - BAND_RATIO[1], BAND_RATIO[0] - ratio) / 6
        return -min(top, bottom) + penalty

    bounds = [(200.0, 1500.0), (kit.CMIM_SIDE[0] + 1, 20.0), (kit.CMIM_SIDE[0] + 1, 45.0)]
    result = optimize.differential_evolution(score, bounds, seed=seed, maxiter=iterations, popsize=12, tol=1e-6,
                                             polish=False, updating="immediate", workers=1)
    fixed, fine_side, band_side = result.x
    bank = size_bank(spec, round(fine_side, 1), round(band_side, 1))
    return plan(spec, table, points, bank, timing_capacitor(fixed * 1e-15), calibration), result


def size(spec, table, core, diode, reference, load, lag, calibration):
    """The band plan for a sized core, from a frequency table made with that core and a calibration of each condition."""
    expected = stamp(core, diode, reference, load, lag)
    if table.stamp != expected:
        raise PlanError(f"the frequency table was made for another core or bench ({table.stamp}, "
                        f"now {expected}); run 'make band-table'")
    points = spec.grid("frequency")
    result, _ = optimise(spec, table, points, calibration)
    misses = result.check()
    if misses:
        raise PlanError("the band plan misses: " + "; ".join(misses))
    return result


def startup_margin(spec, table, core, diode, reference, corner, capacitance):
    """Hand start-up margin of the core at a corner on a timing capacitance, with the mixer load and the other
    core's coupling gate on each drain."""
    from murqo import sizing

    extra = spec.core.output_load_ff * 1e-15 + table.gate_capacitance(corner.process, corner.temp, core.coupling.l,
                                                                       core.coupling.w)
    i0 = sizing.ramp_current(table, core, diode, corner, reference, extra)
    return sizing.Core(table, core, corner, i0, extra).startup_margin(capacitance)


# calibration against the extracted qrxo

def read_calibration(path):
    """{condition: ratio of the extracted period to the frequency table's} from a calibration file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise PlanError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlanError(f"{path}: cannot be read ({error})") from None
    rows = list(csv.reader(line for line in lines if line.strip() and not line.startswith("#")))
    if not rows or rows[0] != ["condition", "period_ratio"]:
        raise PlanError(f"{path}: the header must be 'condition,period_ratio'")
    calibration = {}
    for number, row in enumerate(rows[1:], start=2):
        try:
            name, value = row
            value = float(value)
        except ValueError:
            raise PlanError(f"{path}: row {number} is not a condition and a number") from None
        if not (math.isfinite(value) and CALIBRATION_RANGE[0] <= value <= CALIBRATION_RANGE[1]):
            raise PlanError(f"{path}: row {number}: {value!r} lies outside {CALIBRATION_RANGE[0]:g} to {CALIBRATION_RANGE[1]:g}")
        if name in calibration:
            raise PlanError(f"{path}: row {number} repeats {name}")
        calibration[name] = value
    return calibration


def recalibrate(calibration, runs):
    """The calibration that would have predicted exactly the plan_error that each lo run of a sign-off printed.

    runs is the lo bench's folder of a sign-off run, with a folder for each condition, such as
    slow_temp_-40_vdd_1.08, holding its command.log.
    """
    runs = Path(runs)
    if not runs.is_dir():
        raise PlanError(f"{runs}: no such folder; run 'make signoff' first")
    updated = dict(calibration)
    seen = set()
    for folder in sorted(runs.iterdir()):
        match = re.fullmatch(r"(\w+?)_temp_(-?[\d.]+)_vdd_([\d.]+)", folder.name)
        if not folder.is_dir() or not match:
            continue
        corner, temp, vdd = match.group(1), float(match.group(2)), float(match.group(3))
        name = f"{corner}_{vdd:g}V_{temp:g}C"
        log = folder / "command.log"
        if not log.is_file():
            raise PlanError(f"{folder}: no command.log")
        printed = re.findall(r"(?m)^plan_error_pct = (\S+)\s*$", log.read_text(errors="replace"))
        if not printed:
            continue
        try:
            error = float(printed[-1])
        except ValueError:
            raise PlanError(f"{log}: the plan_error is not a number") from None
        if name not in calibration:
            raise PlanError(f"{log}: {name} has no calibration to correct")
        if error <= -100:
            raise PlanError(f"{log}: the run at {name} was dead, so it calibrates nothing")
        updated[name] = calibration[name] / (1 + error / 100)
        seen.add(name)
    if not seen:
        raise PlanError(f"{runs}: no run printed a plan_error")
    return updated, seen


def write_calibration(path, calibration, source):
    with open(path, "w", newline="") as stream:
        stream.write(f"# written by murqo calibrate: ratio of the extracted qrxo's period to the frequency table's "
                     f"at each condition, from {source}\n")
        writer = csv.writer(stream)
        writer.writerow(["condition", "period_ratio"])
        for name, value in calibration.items():
            writer.writerow([name, f"{value:.5f}"])
